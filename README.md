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

The figures below come from one whole `signoff run signoff/ammolite.toml` of commit 2572715, the CI run of
that commit on 2026-12-20 in a fresh clone with an empty HOME: 89 minutes on 8 cores, verdict SIGNOFF OPEN
with every miss listed, and the three planted faults caught. Every figure is from the schematic netlists
(junction areas and estimated wire loads, no layout) or from the model fitted to them at the same corner, and
the table names which. The worst value over the corners (tt_27c_1v80, ss_125c_1v71, ff_m40c_1v89) and samples
of a row is given. `doc/datasheet.md` has every row of the run, and `signoff/pending` every row that is not
met or not built yet, with its reason.

| row | limit | worst figure | run | status |
|---|---|---|---|---|
| band_800_inside | at least 0 % | 2.582 % at ss_125c_1v71 | schematic, ring bench | met |
| band_800_overlap | at least 3 % | 4.55987 % at ss_125c_1v71 | schematic, ring bench | met |
| band_1000_inside | at least 0 % | 2.321 % at ss_125c_1v71 | schematic, ring bench | met |
| band_1000_overlap | at least 3 % | 3.716 % at ss_125c_1v71 | schematic, ring bench | met |
| band_1000_overlap_mismatch | at least 3 % | 6.3941 % at tt_27c_1v80 | schematic, ring bench | met |
| band_800_overlap_mismatch | at least 3 % | -10.0151 % at tt_27c_1v80 sample 5 | schematic, ring bench | open |
| lock_settle_typical | at least 10, at most 10 | 10 at tt_27c_1v80 | schematic, whole transistor loop, settle bench | met |
| lock_corners | at least 10, at most 10 | 10 at tt_27c_1v80 | schematic, transistor loop, corner bench | met |
| correction_sign_corners | at least 1 | 1 at tt_27c_1v80 | schematic, transistor loop, corner bench | met |
| spur_settle_typical | at most -30 dBc | -41.279 dBc at tt_27c_1v80 | schematic, whole transistor loop, settle bench | met |
| spur_corners | at most -30 dBc | -40.8194 dBc at ss_125c_1v71 | schematic, transistor loop, corner bench | met |
| spur_mismatch | at most -30 dBc | -30.446 dBc at tt_27c_1v80 | schematic, transistor loop, corner bench | met |
| power_typical | at most 12 mW | there is no [[bench]] named power yet | schematic, transistor loop and synthesised logic | open |
| jitter_typical | at most 8 ps | no value: the model prints no jitter yet | model | open |
| lock_time | at most 400 us | 220.3 us at ss_125c_1v71 | model | met |
| phase_margin | at least 50 deg | 58.1713 deg at ff_m40c_1v89 | model | met |
| tracking_bandwidth | at most 1 MHz | 0.455086 MHz at ff_m40c_1v89 | model | met |
| monitor_detect | at most 3 windows | 2.05469 windows at tt_27c_1v80 | model | met |
| monitor_false_flags | at most 0 | 0 at tt_27c_1v80 | model | met |
| model_agreement | at most 20 % | 12.0612 % at ff_m40c_1v89 | model and transistor loop | met |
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

The project's own rows hold the architecture's block budgets at every corner. All are met except the
pump's offset under mismatch (cp_offset_mismatch, -22.7 to +15.7 ps in 8 samples against 5 ps) and the ring's
fine range and gain (6.5 % at ss_125c_1v71, 192 MHz/V at ff_m40c_1v89). The injection pulse width lies at 0.267
to 0.324 of the period and beta at 0.375 to 0.435 over the three corners and both N. At N = 8 the corner run at
tt_27c_1v80 counted 8 cycles in every read cycle with a correction of the right sign and a spur of -43.2 dBc.

The corner bench closes the whole transistor loop at each corner, in five mismatch samples at typical, and at
N = 8 at typical. Each run finds its own balance point by short closed-loop runs started in lock (the net pump
charge read from the filter), then reads ten reference cycles: the output count of each, the sign of the
injection's correction and the spur from the clk_out edges. doc/blocks/loop.md has every run's figures. The
model (ammolite/model.py) is fitted at each corner from short block runs and closes the loop with the RTL
through cocotb for lock time and the monitor, and the agree bench compares it with the transistor loop on a
50 ps step with injection on and a 1 ns step with injection off (doc/blocks/model.md). The logic bench runs 27
cases of the RTL against the model fitted at typical (doc/blocks/logic.md).

![agreement at tt](doc/figures/agree_tt.png)

The responses of the agree run at tt_27c_1v80 (bench of commit 4a37747, cells of commit 4888dcb), drawn by
`scripts/plot_agree.py`, each as a percentage of its own peak.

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
starving bias. It passes DRC in Magic's full rules and the kit's KLayout deck and matches its schematic in
LVS (signoff/ring.toml). Its extraction carries about 105 fF of wiring on each ring node against the first
schematic's 8 fF estimate, so the ring was re-centred on it: 2.5 times the starving current, inverters twice as
wide, MIM units of 2 um x 4 um and no fixed node MIM (doc/notes/ring-recentre.md). The drawn ring alone covers
both targets with 23.9, 10.2 and 8.2 % of margin at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89 (drawn bench,
runs recentre4 of commit 3e0c75f). The price is 4.07 mW in the ring at tt against the 3.0 mW budget, and a
node four times heavier than the injection switch was sized for, which weakens the injection (beta about 0.2)
and opens the injection, spur and agreement rows listed in `signoff/pending`.

![tuning curves](doc/figures/tuning_extracted.png)

Tuning curves of the bands next to each target on the extracted ring at the three corners, from the ring
bench in the CI run of commit 7314239, drawn by `scripts/plot_tuning.py`. The fine range is 11.0 % at tt but
4.8 % at ss_125c_1v71 and 19.7 % at ff_m40c_1v89, where the tuning current's split between the starving
lines no longer cancels the corners' spread.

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
| corner-skew | the corner run with refd skewed late by +10 and +20 ps (review case R1) | doc/blocks/loop.md |
| corner-start | the corner run started 10 mV either side of its start (review case R3) | doc/blocks/loop.md |
| settle-slow | the settle bench at ss_125c_1v71 | doc/blocks/loop.md |
| ff-operating-point | operating points of the loop decks' parts at ff_m40c_1v89 | doc/notes/loop-ff-operating-point.md |
| datasheet | doc/datasheet.md from a signoff run's report.json | doc/datasheet.md |
| layout | build/layout/ring.gds from layout/ring.tcl (part of `make test`) | doc/blocks/ring-layout.md |
| extracted | build/extracted/ring_merged.spice, the netlist that the benches simulate (part of `make test`) | doc/blocks/ring-layout.md |
| figures-layout | doc/figures/ring_layout.png from the built GDS, KLayout in batch mode | doc/blocks/ring-layout.md |

| path | contents |
|---|---|
| cells/ | one subcircuit a block |
| layout/ | the ring's Magic script |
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

CPU time of each bench run in the CI run named above, one ngspice thread, with eight runs sharing the
processor; `doc/datasheet.md` lists every run. CI took 89 minutes on 8 cores, over its aim of 60: 66 minutes
for the benches and 23 for the three planted faults, of which the filter-resistor fault reruns the model bench
at the three corners. The corner and agree benches are over their planned CPU and are listed in
`signoff/pending`.

| bench | runs in CI | CPU of one run (s) |
|---|---|---|
| corner | tt (both N), ss, ff; 5 mismatch samples at tt | 2532, 872, 1161; samples 952 to 2019 |
| agree | tt, ss, ff | 2121, 2288, 2086 |
| settle | tt | 1003 |
| model | tt, ss, ff | 684, 637, 731 |
| logic | once (model fitted at tt) | 679 |
| prc | tt, ss, ff | 419, 407, 458 |
| ring | tt, ss, ff; 8 mismatch samples at tt | 195, 193, 228; samples 105 to 123 |
| injpulse | tt, ss, ff | 208, 210, 196 |
| dividers | tt, ss, ff | 188, 160, 167 (elapsed) |
| pfdcp | tt, ss, ff; 8 mismatch samples at tt | not printed; 3 to 4 minutes a run in its design runs |
| bias, outbuf, reset | tt, ss, ff (reset once) | not printed; seconds |
| faults | logic bench on the inverted search; model bench at three corners on the quarter-length filter resistor; ring bench at three corners on band bit 4's polarity | 1383 s of wall time in all |
