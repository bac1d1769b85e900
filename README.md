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

The figures below come from one whole `signoff run signoff/ammolite.toml` of commit 3f7294f, the CI run of
that commit on 2026-12-22 in a fresh clone with an empty HOME: 30 minutes of wall time and 11,190 s of CPU
(11,058 s user, 132 s system) on 8 cores with nothing else on the machine, the three planted faults caught,
verdict SIGNOFF OPEN with every failing row listed in `signoff/pending`. `signoff run signoff/ring.toml` in the
same CI ended SIGNOFF PASS with its planted fault caught. The ring is its capacitance-only extraction in every
bench that holds it, and the other blocks are their schematics (junction areas and estimated wire loads); the
model is fitted to them at the same corner. The worst value over the corners (tt_27c_1v80, ss_125c_1v71,
ff_m40c_1v89) and samples of a row is given. `doc/datasheet.md` has every row of the run, the project's own
included, beside its figure on the schematic ring (CI run of commit 05ec211), with power by block and jitter by
source against the architecture's budgets, and `signoff/pending` every row that is not met, with its reason.

| row | limit | worst figure | run | status |
|---|---|---|---|---|
| band_800_inside | at least 0 % | 1.554 % at ss_125c_1v71 | extracted ring, ring bench | met |
| band_800_overlap | at least 3 % | 5.903 % at ss_125c_1v71 | extracted ring, ring bench | met |
| band_1000_inside | at least 0 % | 1.636 % at ss_125c_1v71 | extracted ring, ring bench | met |
| band_1000_overlap | at least 3 % | 5.357 % at ss_125c_1v71 | extracted ring, ring bench | met |
| band_1000_overlap_mismatch | at least 3 % | 8.481 % at tt_27c_1v80 sample 6 | extracted ring, ring bench | met |
| band_800_overlap_mismatch | at least 3 % | 10.4 % at tt_27c_1v80 sample 8 | extracted ring, ring bench | met |
| lock_settle_typical | at least 10, at most 10 | 10 at tt_27c_1v80 | extracted ring in the whole transistor loop, settle bench | met |
| lock_corners | at least 10, at most 10 | 10 at tt_27c_1v80 | extracted ring in the transistor loop, corner bench | met |
| correction_sign_corners | at least 1 | 1 at tt_27c_1v80 | extracted ring in the transistor loop, corner bench | met |
| spur_settle_typical | at most -30 dBc | -41.85 dBc at tt_27c_1v80 | extracted ring in the whole transistor loop, settle bench | met |
| spur_corners | at most -30 dBc | -33.53 dBc at ss_125c_1v71 | extracted ring in the transistor loop, corner bench | met |
| spur_mismatch | at most -30 dBc | -35.59 dBc at tt_27c_1v80 sample 3 | extracted ring in the transistor loop, corner bench | met |
| power_typical | at most 12 mW | 8.934 mW at tt_27c_1v80 | extracted ring in the transistor loop; logic from the kit's Liberty with its gate-level activity | met |
| jitter_typical | at most 8 ps | 25.6 ps at tt_27c_1v80 | model fitted to the extracted ring | open |
| lock_time | at most 400 us | 271.5 us at ss_125c_1v71 | model fitted to the extracted ring | met |
| phase_margin | at least 50 deg | 39.8 deg at ff_m40c_1v89 | model fitted to the extracted ring | open |
| tracking_bandwidth | at most 1 MHz | 1.546 MHz at ff_m40c_1v89 | model fitted to the extracted ring | open |
| monitor_detect | at most 3 windows | 2.051 windows at tt_27c_1v80 | model fitted to the extracted ring | met |
| monitor_false_flags | at most 0 | 0 at tt_27c_1v80 | model fitted to the extracted ring | met |
| model_agreement | at most 20 % | 6.656 % at ff_m40c_1v89 | model and transistor loop with the extracted ring | met |
| logic_bench | at most 0 | 0 at tt_27c_1v80 | RTL with model | met |
| logic_end_codes | at least 2 | 2 at tt_27c_1v80 | RTL with model | met |
| logic_no_band | at least 1 | 3 at tt_27c_1v80 | RTL with model | met |
| logic_reset | at most 0 | 0 at tt_27c_1v80 | RTL in Icarus | met |
| flow_setup | at least 0 ns | 0.3438 ns at ss_n40C_1v60 (worst of three Liberty corners) | logic flow | met |
| flow_hold | at least 0 ns | 0.0985 ns at ff_n40C_1v95 (worst of three Liberty corners) | logic flow | met |
| flow_corners | at least 2 | 3 at tt_27c_1v80 | logic flow | met |
| flow_derate | at least 5 % | 5 % at tt_27c_1v80 | logic flow | met |
| flow_route | at most 0 | 0 at tt_27c_1v80 | logic flow | met |
| flow_antenna | at most 0 | 0 at tt_27c_1v80 | logic flow | met |

On the extracted ring the transistor loop counts 10 cycles in every read cycle at every corner, in every sample
and at N = 8, with a correction of the right sign and the spur at -33.5 dBc or better, read from ten cycles at
5 ps time points. The whole IP draws 8.93 mW at 1.0 GHz and typical: the loop's blocks measured on transistors in
lock, the output buffer into the spine and its extracted met4 wire, and the logic (0.84 mW) from the kit's
Liberty with the activity of its gate-level netlist, because a transistor run of its 9,000 devices takes hours
(doc/notes/power-logic-transistor-run.md). The logic goes through the stock OpenROAD flow on sky130hd and meets
setup and hold after routing at the kit's slow, cold slow and fast Liberty with a 5 % derate, with no routing or
antenna violation (doc/blocks/logic-flow.md).

The random jitter is an estimate from the extracted ring's impulse sensitivity, read from 52 charge kicks in one
transient, and from the device noise of .noise at twelve bias points of its cycle (doc/blocks/jitter.md). It
reads 25.6 ps against 8 ps, because the ring's bias lines carry the flicker of the ring's own bias diodes and the
bias block's noise to all three stages at once. The stage devices alone give 1.25 ps. A seeded-noise transient
(make jitter-check) gives the variance of a sum of up to 16 periods within 4 % of the estimate for noise on the
ring nodes, and reads the bias current's transfer 11 to 17 % lower than the estimate does.

![phase noise by source](doc/figures/phase_noise.png)

Phase noise of the locked output by source and of the free-running ring at tt_27c_1v80, from the model bench of
commit 1aa15f0 on the cells of commit fc2b766, drawn by `scripts/plot_phase_noise.py`.

The model follows the drawn ring's tuning curve through nine points in every measured band and agrees with the
transistor loop within 6.7 %. Read at the gain of every 0.1 V step of the fine range, the tracking loop misses
its margin at the bottom of the range and its bandwidth at the top at ff_m40c_1v89 (39.8 degrees, 1.55 MHz),
because the drawn ring's gain runs from about 30 to 640 MHz/V over the range (doc/notes/ring-tuning-knee.md); at
the lock vctrl the margin is 63 to 66 degrees. Also open are the ring's fine range at ss_125c_1v71 (6.5 %), the
1.0 GHz band with 0.3 C0 more at ss_125c_1v71, the pump's offset under mismatch, the drift row of review case S1
(-17.6 %) and beta at N = 8 at ff_m40c_1v89 (0.528). The output buffer holds 85 ps edges at ss_125c_1v71 on the
extracted spine wire but draws 3.41 mW against its 2.8 mW budget, which that wire puts out of reach
(doc/blocks/outbuf.md). The ring's tuning branch, bank, current and bias lines are rebuilt next, and the jitter,
margin, bandwidth, fine range, drift and band rows with them.

The corner bench closes the whole transistor loop at each corner, in five mismatch samples at typical, at
N = 8 at typical, and at typical with the band searched at -40 C and 1.89 V and held while the loop runs at
125 C and 1.71 V (the warm case, rows lock_warm_typical and spur_warm_typical). At typical it also holds the band
of least margin that the drift bench's analysis finds, at that case's N and run condition (the drift case, rows
lock_drift_typical and spur_drift_typical). Where the loop cannot balance there, one locked run of 22 reference
cycles gives the counts and the spur of its last 20. The analysis reads back the drift bench's runs of the same
signoff run (`ammolite/memo.py`). The pumprange bench reads the
pump's offset with refd and fb aligned at every 0.1 V of the fine range, at each corner and with its devices
at 125 C and 1.71 V (row pump_balance_range, doc/blocks/pfdcp.md). Each run finds its own balance point by short closed-loop runs at 10 ps time points started in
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
devices cold, ff devices hot at 1.71 V, and the passives against the transistors (doc/crossings.md), on
earlier cells whose commits that page names; those runs were not repeated on the present ring and its bias
(signoff/pending). The PFD's reset
pulse, which vanished at ss devices, 125 C and low resistors, now follows its resistor alone and holds 106 to
148 ps at every crossing (doc/notes/pfdcp-reset-tracking.md), but the pump's charge gain there reads 2.2 times
its current, because the short overlap leaves the sink current still changing when a pulse ends
(doc/notes/pfdcp-crossing-pump-gain.md). These and the other misses there are open rows.

## Release

`signoff run signoff/ring.toml --release` and `signoff run signoff/ammolite.toml --release` ran once on commit
40003a7 (the design of commit 3f7294f, the previous drawn ring), in a fresh clone with an empty HOME on 2026-12-22. The drawn ring ended
SIGNOFF PASS. The IP ended SIGNOFF FAIL, with 54 of 63 spec items passed and its three faults caught. The nine
rows that keep it from passing are jitter_typical (25.6 ps), phase_margin (39.8 deg at ff_m40c_1v89),
tracking_bandwidth (1.55 MHz at ff_m40c_1v89), cp_offset_mismatch (-19.7 ps in sample 1), outbuf_power
(3.41 mW), injection_slope_n8 (0.528 at ff_m40c_1v89), ring_fine_range (6.45 % at ss_125c_1v71),
band_1000_extraction_margin (-17.8 % at ss_125c_1v71) and ring_drift_s1 (-17.6 %). Each is in `signoff/pending`
with its attempts and analysis. The ring's rebuild took up all but outbuf_power, which the extracted spine wire
puts out of reach of its 2.8 mW budget. No release run was made on the rebuilt ring.

## The drawn ring

![ring layout](doc/figures/ring_layout.png)

The ring was rebuilt after the review of the first drawn ring in the loop, and the rebuilt control was reviewed
before it was built (doc/design_review.rst). Each of its three stages is starved on both edges: a pfet starving
device (105/0.35 um, low threshold) and an nfet starving device (42/0.35 um), each on a long line diode, around
an inverter twice as wide as the previous ring's, so that the stage delay follows the line current (d ln f / d ln I
0.96 to 1.21 over the corners in the development runs of the ring bench on this design, against 0.28 and 0.50 at ss
and tt on the previous ring). The fine tuning is a degenerated pair of low-threshold nfets, vctrl against vpreset,
with 240 kohm between their sources and a tail of one unit of the bias block's core current, and the preset side's
current is taken off the ring current. Every 0.1 V step over 0.5 to 1.3 V reads 105 to 146 MHz/V in both target
bands at the three corners in those runs, inside the loop's window of about 60 to 400 MHz/V. Two sinks on the nfet line take a current that rises with the supply,
which cancels the stages' own supply step, and the bias block's current that falls with temperature carries most
of the ring current, so that the ring's speed-up when hot is cancelled too. The drift bench searches the band at
each of -40 and 125 C with 1.71 and 1.89 V and holds it at each of the three other conditions, at both N, and every
pair keeps N·fref inside the held band's fine range at every corner (doc/blocks/ring.md). Every bank
bit is built from identical 2 um x 4.2 um unit cells with their own switch and keeper at the plate, and bits 1 and
0 from the kit's smallest MIM, so the ring bench, which sweeps every code at every corner, reads every adjacent
pair monotonic and overlapping by at least 6.2 % (ring_code_overlap), and every step at least 0.73 % in all eight
mismatch samples. The layout is clustered (262.5 um x 102.7 um, doc/blocks/ring-layout.md): the banks sit under their
stages with no dead riser, and each ring node carries 92 to 102 fF of wiring.

| ring bench on the extraction | previous ring (CI run of 3f7294f) | rebuilt ring (CI run of e9f4b91) |
|---|---|---|
| fine range, tt / ss / ff (%) | 14.0 / 6.45 / 23.3 | 9.95 / 8.26 / 11.1 |
| gain about 0.9 V, tt / ss / ff (MHz/V) | 126 / 75.6 / 136 | 128 / 106 / 146 |
| gain of every 0.1 V step (MHz/V) | about 30 to 775 (review sweep) | 84 to 147 |
| band 1.0 GHz with 0.3 C0 more, ss (%) | -17.8 | -13.7 |
| least overlap of adjacent codes, every code (%) | 2.53 at ss (review sweep) | 6.18 at ss |
| C0, tt / ss / ff (fF) | 241 / 258 / 219 | 234 / 250 / 220 |
| power with taps, tt (mW) | 4.09 | 4.15 |
| ring current from the bias block, tt / ss / ff (uA) | 20 (ideal source) | 25.2 / 21.9 / 29.5 |

![tuning curves](doc/figures/tuning_extracted.png)

Tuning curves of the bands that the ring bench chose for each target, at every 0.1 V step for the rebuilt ring
and at the band ends and the preset for the previous one, from the ring bench in the CI runs of commits e9f4b91
and 3f7294f, drawn by `scripts/plot_tuning.py`. The previous ring's gain rose steeply above about 1.0 V because
its tuning nfets carried almost no current below their threshold (doc/notes/ring-tuning-knee.md).

Still open on the rebuilt ring: 1.0 GHz with 0.3 C0 more at ss_125c_1v71, because the ring runs 1.48 times faster
at ff_m40c_1v89 than at ss_125c_1v71 in the same code and the band of 800 MHz at ff must stay inside the bank
(doc/notes/ring-extraction-margin-ss.md); the ring's power, 4.38 mW against its 3.0 mW budget in the development run of the ring bench on this design, because both edges
now carry the starving current; and the jitter, which the starving lines' flicker noise sets.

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
| corner-mismatch-slow | the corner bench at ss_125c_1v71 with five mismatch samples (review finding X6) | doc/blocks/loop.md |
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
CI, planted faults included, is planned at about 14,000 s. `.ci/run` prints the wall and CPU time of `make test`.
The rebuilt ring is over that plan. The CI run of commit efbf150 on eight cores took 2,505 s of wall time and
17,426 s of user CPU, its spec check 2,162 s of wall time and its planted faults 258 s. The CPU of each bench in
that run, as the bench printed it (one ngspice thread a run, about eight runs sharing the machine):

| bench | runs in CI | CPU (s) |
|---|---|---|
| corner | tt at N = 10 and N = 8 and the warm case, ss, ff; 5 mismatch samples at tt | 6,104 (1,508 at tt, 974 in sample 1) |
| ring | tt, ss, ff; 8 mismatch samples at tt | 2,428 |
| model | tt (with the jitter estimate, 257 s), ss, ff | 1,815 |
| agree | tt, ss, ff (the fits read back from the model bench's runs) | 447 and 547 at ss and ff; 0.5 at tt |
| drift | tt, ss, ff | 879 |
| settle | tt | 795 |
| pumprange | tt, ss, ff | 666 |
| prc | tt, ss, ff | 653 |
| power | tt | 212 |
| logic | tt (the fit read back) | 155 |

Every row's worst figure but the drift row's reads as in the CI run of commit 272d54c in an earlier session
(7,340 s of wall time, 45,562 s of user CPU), whose benches each took 2.0 to 2.9 times as much CPU; that
difference was not investigated. The CI run of commit e9903ee, which differs from it in documents alone, read the
same spec table in 3,017 s of wall time and 21,311 s of user CPU. The corner and settle benches search the balance on the whole transistor loop,
two to seven runs of 9 to 31 reference cycles (doc/notes/loop-cpu-budget.md). Within one `make signoff` the
model, agree and logic benches and the planted faults share every fit deck through `ammolite/memo.py`, and the
fit's parts, the agree bench's two steps and the logic bench's co-simulations run at once. No CI has been run on
two cores, and `signoff/pending` holds the miss (ammolite-ci-cpu).
