# ammolite-clock

ammolite-clock is the fabric clock of a network-on-chip switch on SKY130 (sky130A). It multiplies a 100 MHz
reference by N = 8 or 10 and drives a 0.5 pF clock spine at 800 MHz or 1.0 GHz from 1.8 V ±5 % over
-40 to 125 °C. A three-stage current-starved ring is injection-locked once per reference cycle, which resets
the ring's accumulated jitter. A frequency-tracking loop (divider, PFD, charge pump and passive filter) keeps
the ring's free-running frequency at N·fref, so that the injection corrects noise and not a frequency error.
A switched-capacitor band search first places the ring in one of 64 narrow bands, which keeps the fine gain low.

```
 ref ─► injpulse ──inj──────────────►┐
          │ refd                      ▼
          ▼                  ┌─────── ring ◄── band[5:0]
   fb ─► pfd ─► cp ─► lpf ─► vctrl    │ out
          ▲      ▲ preset             ├─► outbuf ─► clk_out (0.5 pF spine)
          │      │                    ├─► div2 ─► div45 ─► fb      (N = 8 / 10)
   bias ──┴─► every analog block      └─► pre32 ─► pre_clk ─► logic
```

Every analog block is a hand-written SPICE subcircuit of kit devices (`cells/`), simulated with junction
areas and estimated wire loads. The ring is drawn in Magic by `layout/ring.tcl`, and every bench that holds it
simulates its capacitance-only extraction (`make extracted`: Magic's extraction through signoff, with its
parallel fingers merged into arrayed devices). The top subcircuit `ammolite` (`top/ammolite.spice`) joins the
blocks and is included by the loop decks. The behavioural views of the blocks (`behavioural/`) close the same loop for
development and for the corner runs.

## Results

The figures below come from one whole `signoff run signoff/ammolite.toml` of commit 5538441, the CI run of
that commit on 2026-12-21 in a fresh clone with an empty HOME: 61 minutes and 22,280 s of CPU on 8 cores (another
30-minute bench run shared the machine), the three planted faults caught, verdict SIGNOFF OPEN with every failing
row listed in `signoff/pending`. `signoff run signoff/ring.toml` in the same CI ended SIGNOFF PASS. The ring is
its capacitance-only extraction in every bench that holds it, and the other blocks are their schematics (junction
areas and estimated wire loads); the model is fitted to them at the same corner. The worst value over the corners
(tt_27c_1v80, ss_125c_1v71, ff_m40c_1v89) and samples of a row is given. `doc/datasheet.md` has every row of the
run beside its figure on the schematic ring (CI run of commit 05ec211), and `signoff/pending` every row that is
not met or not built yet, with its reason.

| row | limit | worst figure | run | status |
|---|---|---|---|---|
| band_800_inside | at least 0 % | 2.547 % at ss_125c_1v71 | extracted ring, ring bench | met |
| band_800_overlap | at least 3 % | 5.833 % at ss_125c_1v71 | extracted ring, ring bench | met |
| band_1000_inside | at least 0 % | 1.492 % at ss_125c_1v71 | extracted ring, ring bench | met |
| band_1000_overlap | at least 3 % | 5.336 % at ss_125c_1v71 | extracted ring, ring bench | met |
| band_1000_overlap_mismatch | at least 3 % | 8.502 % at tt_27c_1v80 sample 6 | extracted ring, ring bench | met |
| band_800_overlap_mismatch | at least 3 % | 10.33 % at tt_27c_1v80 sample 8 | extracted ring, ring bench | met |
| lock_settle_typical | at least 10, at most 10 | 10 at tt_27c_1v80 | extracted ring in the whole transistor loop, settle bench | met |
| lock_corners | at least 10, at most 10 | 10 at tt_27c_1v80 | extracted ring in the transistor loop, corner bench | met |
| correction_sign_corners | at least 1 | 1 at tt_27c_1v80 | extracted ring in the transistor loop, corner bench | met |
| spur_settle_typical | at most -30 dBc | -42.04 dBc at tt_27c_1v80 | extracted ring in the whole transistor loop, settle bench | met |
| spur_corners | at most -30 dBc | -32.89 dBc at ss_125c_1v71 | extracted ring in the transistor loop, corner bench | met |
| spur_mismatch | at most -30 dBc | -31.86 dBc at tt_27c_1v80 sample 2 | extracted ring in the transistor loop, corner bench | met |
| power_typical | at most 12 mW | there is no [[bench]] named power yet | extracted ring in the transistor loop and synthesised logic | open |
| jitter_typical | at most 8 ps | no value: the model bench prints no jitter estimate yet | model fitted to the extracted ring | open |
| lock_time | at most 400 us | 271.5 us at ss_125c_1v71 | model fitted to the extracted ring | met |
| phase_margin | at least 50 deg | 39.64 deg at ff_m40c_1v89 | model fitted to the extracted ring | open |
| tracking_bandwidth | at most 1 MHz | 1.526 MHz at ff_m40c_1v89 | model fitted to the extracted ring | open |
| monitor_detect | at most 3 windows | 2.051 windows at tt_27c_1v80 | model fitted to the extracted ring | met |
| monitor_false_flags | at most 0 | 0 at tt_27c_1v80 | model fitted to the extracted ring | met |
| model_agreement | at most 20 % | 6.356 % at ff_m40c_1v89 | model and transistor loop with the extracted ring | met |
| logic_bench | at most 0 | 0 at tt_27c_1v80 | RTL with model | met |
| logic_end_codes | at least 2 | 2 at tt_27c_1v80 | RTL with model | met |
| logic_no_band | at least 1 | 3 at tt_27c_1v80 | RTL with model | met |
| logic_reset | at most 0 | 0 at tt_27c_1v80 | RTL in Icarus | met |
| flow_setup | at least 0 ns | there is no [[bench]] named flow yet | logic flow | open |
| flow_hold | at least 0 ns | there is no [[bench]] named flow yet | logic flow | open |
| flow_corners | at least 2 | there is no [[bench]] named flow yet | logic flow | open |
| flow_derate | at least 5 % | there is no [[bench]] named flow yet | logic flow | open |
| flow_route | at most 0 | there is no [[bench]] named flow yet | logic flow | open |
| flow_antenna | at most 0 | there is no [[bench]] named flow yet | logic flow | open |

The project's own rows hold the architecture's block budgets at every corner. On the extracted ring the
transistor loop counts 10 cycles in every read cycle at every corner, in every sample and at N = 8, with a
correction of the right sign and the spur at -31.9 dBc or better, read from ten cycles at 5 ps time points. The
injection's width, slope and power hold but for beta at N = 8 at ff_m40c_1v89 (0.528). The model follows the
drawn ring's tuning curve through nine points in every measured band and agrees with the transistor loop within
3.9 to 6.4 %. Read at the gain of every 0.1 V step of the fine range, the tracking loop misses its margin at the
bottom of the range and its bandwidth at the top at ff_m40c_1v89 (39.6 degrees, 1.53 MHz), because the drawn
ring's gain runs from about 30 to 640 MHz/V over the range (doc/notes/ring-tuning-knee.md); at the lock vctrl the
margin is 63.4 to 65.7 degrees. Also open are the ring's fine range at ss_125c_1v71 (6.4 %), the 1.0 GHz band
with 0.3 C0 more at ss_125c_1v71, the pump's offset under mismatch and the drift row of review case S1 (-17.6 %).
The ring's tuning branch, bank and current are rebuilt next, and those rows with them.

The corner bench closes the whole transistor loop at each corner, in five mismatch samples at typical, and at
N = 8 at typical. Each run finds its own balance point by short closed-loop runs at 5 ps time points started in
lock (the net pump charge read from the filter), and the run that meets the tolerance gives the figures of its
last ten reference cycles: the output count of each, the sign of the injection's correction and the spur from
the clk_out edges. doc/blocks/loop.md has every run's figures, and the datasheet compares the spur with the FM
estimate and with the correction's own estimate. The model (ammolite/model.py) is fitted at each corner from
short block runs and closes the loop with the RTL through cocotb for lock time and the monitor, and the agree
bench compares it with the transistor loop on a 50 ps step with injection on and a 1 ns step with injection off
(doc/blocks/model.md). The logic bench runs 31 cases of the RTL against the model fitted at typical, four of
them with the target between two bands that both read inside the search window (doc/blocks/logic.md).

![agreement at tt](doc/figures/agree_tt.png)

The responses of the agree run at tt_27c_1v80 (`signoff sim` of commit 07fdfab, whose cells are those of commit
fc694c5 with the drawn ring's extraction), drawn by `scripts/plot_agree.py`, each as a percentage of its own peak.

![settle run](doc/figures/settle_tt.png)

The settle bench holds every block as transistors through a 100 ps reference step until the correction is
steady (rows lock_settle_typical and spur_settle_typical). The plot comes from a development run of it on
the cells of commit 7b1432f at tt_27c_1v80, with band 16 given and the waveforms kept, drawn by
`scripts/plot_settle.py`.

Outside the named corners the IP does not hold. `make crossings` ran each block's bench and the model at ss
devices cold, ff devices hot at 1.71 V, and the passives against the transistors (doc/crossings.md). With ss
devices at -40 C the bias block's ring current falls to 13.8 uA and no band reaches 1.0 GHz. With ss devices
at 125 C and low resistors the PFD's reset overtakes its lag chain and the pump moves no charge. These and the
other misses there are open rows.

## The drawn ring

![ring layout](doc/figures/ring_layout.png)

The ring is drawn by `layout/ring.tcl` (188 um x 212 um, doc/blocks/ring-layout.md) from the kit's device
generators in Magic, one row a ring node with its bank, stage and tap, and a row of band bit drivers and the
starving bias. In the CI run of commit 9b8b400 `signoff run signoff/ring.toml` ended SIGNOFF PASS: DRC in
Magic's full rules and the kit's KLayout deck, LVS against `cells/ring.spice`, extraction, the row
drawn_span (27.4, 6.8 and 12.6 % at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89) and the half-size MIM unit
fault. Its extraction carries about 108 fF of wiring on each ring node against the first schematic's 8 fF
estimate, so the ring was re-centred on it: 2.5 times the starving current, inverters twice as wide, MIM units
of 2 um x 4 um and no fixed node MIM (doc/notes/ring-recentre.md). The node, about 240 fF at tt, is four times
what the first injection switch was sized for, so the switch and its dummies are now three 2 um devices on
every node, and the pulse generator's replica stages and bank are the ring's at a quarter scale, which holds
the pulse at 0.30 to 0.33 of the period for 163 uW at tt (doc/notes/injpulse-drawn-ring-strength.md,
injpulse-drawn-ring-power.md). The price of the re-centring is 4.1 mW in the ring at tt against its 3.0 mW
budget, which is listed in `signoff/pending`.

![tuning curves](doc/figures/tuning_extracted.png)

Tuning curves of the bands next to each target on the extracted ring at the three corners, from the ring
bench in the CI run of commit 9b8b400, drawn by `scripts/plot_tuning.py`. The fine range (0.5 to 1.3 V) is
14.1 % at tt, 6.4 % at ss_125c_1v71 and 23.4 % at ff_m40c_1v89, and the gain rises steeply above about 1.0 V
(doc/notes/ring-tuning-knee.md), because the tuning nfets carry almost no current below their threshold.

## Sign-off

The project needs the `signoff` command, which is installed on the design machines and in CI. It runs
every bench of `signoff/ammolite.toml` at the typical, slow and fast corners and holds each figure to the
specification's locked limits (`signoff/ammolite.limits.toml`, copied unchanged). `signoff/ring.toml` holds
the drawn ring alone to its DRC (Magic's full rules and the kit's KLayout deck), its LVS against
`cells/ring.spice` and its locked row drawn_span (`signoff/ring.limits.toml`). The last line of a run
is its verdict, and only SIGNOFF PASS is signed off. Every limit not met yet, and every part of the
specification not built yet, is listed with its reason in `signoff/pending`, which CI prints.

## Use

Set-up, then the typical settling run of the whole transistor loop:

```
make setup
make settle
```

`make test` is the test command that CI runs (`.ci/run`): the Python tests, then `signoff run` on every
configuration in `signoff/`, then the list of open items. One bench runs at one corner with
`make bench BENCH=ring CORNER=ss_125c_1v71`. Longer runs outside CI are make targets, each recorded in doc/:

| target | run | recorded in |
|---|---|---|
| crossings | each block's bench and the model at four crossings of process, supply, temperature and passives | doc/crossings.md |
| pump-crossings | pfdcp and bias at the named corners and the crossings, then the linear loop estimate | doc/crossings.md |
| corner-skew | the corner run with refd skewed late by +10 and +20 ps (review case R1) | doc/notes/loop-refd-skew.md |
| corner-start | the corner run started 10 mV either side of its start (review case R3) | doc/blocks/loop.md |
| settle-slow | the settle bench at ss_125c_1v71 | doc/blocks/loop.md |
| ff-operating-point | operating points of the loop decks' parts at ff_m40c_1v89 | doc/notes/loop-ff-operating-point.md |
| datasheet | doc/datasheet.md from a signoff run's report.json | doc/datasheet.md |
| layout | build/layout/ring.gds from layout/ring.tcl (part of `make test`) | doc/blocks/ring-layout.md |
| extracted | build/extracted/ring_merged.spice, the netlist that the benches simulate (part of `make test`) | doc/blocks/ring-layout.md |
| figures-layout | doc/figures/ring_layout.png from the built GDS, KLayout in batch mode | doc/blocks/ring-layout.md |
| flow | the logic through the stock OpenROAD flow into build/flow, timed at each Liberty corner (also the flow bench) | doc/blocks/logic-flow.md |
| figures-flow | doc/figures/flow_layout.png from the flow's routed GDS | doc/blocks/logic-flow.md |
| spine-wire | Magic's extraction of the clock spine's wire at nominal, high and low capacitance | doc/blocks/outbuf.md |
| figures-jitter | doc/figures/phase_noise.png from the model bench's jitter record | doc/blocks/jitter.md |
| jitter-check | the free-running extracted ring with seeded noise sources against the kicked sensitivity | doc/blocks/jitter.md |

| path | contents |
|---|---|
| cells/ | one subcircuit a block |
| layout/ | the ring's Magic script and the spine wire's |
| flow/ | the logic's OpenROAD configuration, constraints and per-corner timing script |
| top/ | the top subcircuit |
| rtl/ | the control logic, SystemVerilog |
| behavioural/ | behavioural views of the blocks |
| benches/ | ngspice decks and command benches; benches/logic holds the cocotb bench |
| ammolite/ | the model and its fits, loop decks, balance search and edge-time measurements |
| scripts/ | sweeps, the linear loop estimate, plots and the datasheet |
| tests/ | pytest cases, planted faults |
| doc/ | block notes, design failures, design review, crossings, datasheet |
| signoff/ | sign-off configuration, locked limits, open items |

## CPU time

A machine of this project may have two cores, and CI must end within 120 minutes on it, so the summed CPU of
CI, planted faults included, is held to about 14,000 s. `.ci/run` prints the wall and CPU time of `make test`.
The table gives each bench's budget by run count beside the CPU of each run in the CI run named above (one
ngspice thread, eight runs sharing the machine, as the bench printed it or the elapsed time of a plain deck);
`doc/datasheet.md` lists every run.

| bench | runs in CI | budget a run (s) | budget (s) | measured a run (s) | measured (s) |
|---|---|---|---|---|---|
| ring | tt, ss, ff; 8 mismatch samples at tt | 130; 75 | 990 | 148, 149, 170; 73 to 82 | 1,081 |
| prc | tt, ss, ff | 220 | 660 | 198, 211, 236 | 645 |
| injpulse | tt, ss, ff | 110 | 330 | 117, 104, 115 | 336 |
| drift | tt | 320 | 320 | 313 | 313 |
| bias, outbuf | tt, ss, ff each | 1 | 6 | about 1 (elapsed) | 6 |
| dividers | tt, ss, ff | 100 | 300 | 101, 92, 81 | 274 |
| pfdcp | tt, ss, ff; 8 mismatch samples at tt | 80 | 880 | 75 to 104 (elapsed) | about 950 |
| settle | tt | 700 | 700 | 1,631 | 1,631 |
| corner | tt at N = 10 and N = 8, ss, ff; 5 mismatch samples at tt | 430 | 3,870 | 1,196 and 1,296 at tt, 1,120, 1,022; samples 661 to 1,265 | 9,496 |
| model | tt, ss, ff | 400 | 1,200 | 556, 546, 583 | 1,685 |
| agree | tt, ss, ff | 500 | 1,500 | 1,239, 1,065, 1,126 | 3,430 |
| logic | tt | 500 | 500 | 643 | 643 |
| reset | tt | 1 | 1 | under 1 | 1 |
| fault: band bit 4 (ring bench) | tt, ss, ff | 130 | 390 | 117, 109, 153 | 379 |
| fault: filter resistor (model bench) | tt | 400 | 400 | 492 | 492 |
| fault: search direction (logic bench) | tt | 500 | 500 | 676 | 676 |
| signoff/ring.toml | drawn at tt, ss, ff; DRC, LVS, extraction, one fault | 200 | 200 | drawn 36, 36, 40; the rest not printed | |
| pytest, layout, extraction | once | 60 | 60 | not printed | |
| power | tt | 480 | 480 | not in that run |  |
| flow (not built yet) | once | 600 | 600 |  |  |
| total | | | 13,887 | | 22,280 (printed by .ci/run) |

The budgets sum to 13,887 s, and the CI run took 22,280 s (22,082 s user and 198 s system) and 61 minutes.
The loop benches are over their budgets because every balance run of the corner and settle benches now steps at
5 ps, 200 time points a cycle, which the spur needs and which the earlier runs lacked (doc/notes/loop-read-step.md):
a 5 ps cycle of the whole loop costs 14 to 25 s against 5 s at 20 ps. The cuts made are the balance run that
meets the tolerance giving the figures (no final run repeating its cycles), runs that stop once they have shown
what the search needs, the start from the ring's nine-point tuning curve, the agree bench's fits of N = 10 alone
and the filter fault aimed at a row held at typical (doc/notes/loop-cpu-budget.md). The CPU of a run also grows
with the load on the machine: the corner run at ff_m40c_1v89 took 443 s with two runs on the machine (commit
9da1b8c, every figure the same as in CI) against 1,022 s in CI with eight, and the model bench at tt_27c_1v80
325 s against 556 s. A two-core machine will therefore likely need less than the CI figure, but no CI has been
run on two cores. The overrun is listed in `signoff/pending`.

