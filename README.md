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
areas and estimated wire loads. The top subcircuit `ammolite` (`top/ammolite.spice`) joins them and is
included by the loop decks. The behavioural views of the blocks (`behavioural/`) close the same loop for
development and for the corner runs.

## Results

The figures below come from one whole `signoff run signoff/ammolite.toml` of commit d818b4f (run on 2026-12-20 in a fresh clone with an empty HOME, 31 minutes on 8 cores, verdict SIGNOFF OPEN with every miss listed and the planted fault caught).
Every figure is from the schematic netlists: junction areas and estimated wire loads, no layout. The worst
value over the corners (tt_27c_1v80, ss_125c_1v71, ff_m40c_1v89) is given, and the typical one where the row
is held at typical only. `doc/datasheet.md` has every row of the run, and `signoff/pending` every row that is
not met or not built yet, with its reason.

| row | limit | figure | run | status |
|---|---|---|---|---|
| band_800_inside | at least 0 % | 2.58 % at ss_125c_1v71 | ring bench, three corners | met |
| band_800_overlap | at least 3 % | 4.56 % at ss_125c_1v71 | ring bench, three corners | met |
| band_1000_inside | at least 0 % | 2.32 % at ss_125c_1v71 | ring bench, three corners | met |
| band_1000_overlap | at least 3 % | 3.72 % at ss_125c_1v71 | ring bench, three corners | met |
| band_1000_overlap_mismatch | at least 3 %, 8 samples | 6.39 % | ring bench, tt, 8 mismatch samples | met |
| band_800_overlap_mismatch | at least 3 %, 8 samples | -10.0 % in sample 5 | ring bench, tt, 8 mismatch samples | open |
| lock_settle_typical | exactly 10 | 10 in each of the last 20 reference cycles | settle bench, whole transistor loop, tt | met |
| spur_settle_typical | at most -30 dBc | -50.9 dBc | settle bench, whole transistor loop, tt | met |
| every other locked row | | not built yet | | open |

The settle run holds every block as transistors and no behavioural view. It finds its own balance point first
(a short run at each vctrl, corrected by the PFD's net charge per cycle), then steps the reference 100 ps late
and runs until the injection's correction changes by less than 0.5 ps a cycle for 20 cycles. The divider
reset and the loop enable are released once near the start of each run, with the ring already injection
locked, and every control line is static after that, so no logic acts in the run.

The same settle run read these figures. The band search picked band 15, which runs at 1.008 GHz at the
preset vctrl with a fine gain of 143 MHz/V. The balance search ended at vctrl = 0.8475 V with a net pump charge
of -0.005 fC per cycle, and the last ten cycles of the settled run read +0.009 fC, so the balance held. The
settled correction is -2.6 ps, the injection removes 34 % of a phase error in each reference cycle (beta, read
from the decay of the 100 ps step), and the delta t that they imply is -5.1 ps. The run used 18 ngspice runs and
1278 s of CPU. The spur is read from the clk_out edges of the last ten cycles, at a 5 ps time step.

The block budgets of the architecture are held as the project's own rows at every corner. The bias, dividers,
PFD and charge pump, and output buffer meet theirs. The injection pulse width and the phase-response slope miss
at ss_125c_1v71 and ff_m40c_1v89 (beta 0.66 at ss against 0.3 to 0.5), because the width is a fixed gate
delay. The ring's fine range (6.5 % at ss against 8 %) and fine gain (192 MHz/V at ff against 150) miss too.
These rows are open, with their reasons.

![settle run](doc/figures/settle_tt.png)

The plot comes from a development run of the same settle bench on the cells of commit 7b1432f at
tt_27c_1v80, with band 16 given instead of searched and the waveforms kept (AMMOLITE_KEEP_RAW=1), drawn by
`scripts/plot_settle.py`. That run read -54.1 dBc, a correction of -2.4 ps and beta 0.32.

Rows that no bench answers yet (the corner run, power, the model, the agreement, the logic and its flow) are
listed in `signoff/pending`, as are the ring layout and three of the four planned faults. The planted fault
that is built (band bit 4 driven from the wrong polarity, `tests/faults/`) fails the row band_1000_overlap.
The loop was closed with behavioural blocks first, and `doc/loop_swaps.md` keeps those runs.

![ring bands](doc/figures/bands_tt.png)

The band ends that the ring bench measured at tt_27c_1v80 in the run named above, drawn by
`scripts/plot_bands.py`: each bar is one band over vctrl 0.5 to 1.3 V.

## Sign-off

The project needs the `signoff` command, which is installed on the design machines and in CI. It runs
every bench of `signoff/ammolite.toml` at the typical, slow and fast corners and holds each figure to the
specification's locked limits (`signoff/ammolite.limits.toml`, copied unchanged). The last line of a run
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
`make bench BENCH=ring CORNER=ss_125c_1v71`.

| path | contents |
|---|---|
| cells/ | one subcircuit a block |
| top/ | the top subcircuit |
| behavioural/ | behavioural views of the blocks |
| benches/ | ngspice decks and command benches |
| ammolite/ | loop decks, balance search and edge-time measurements |
| tests/ | pytest cases of the measurement code, planted faults |
| doc/ | block notes, design failures, design review |
| signoff/ | sign-off configuration, locked limits, open items |

## CPU time

CPU time of one run of each bench, one ngspice thread, from the run named above unless stated. CI runs the
benches in parallel, so its wall time is set by the settle bench.

| bench | runs in CI | CPU of one run (s) |
|---|---|---|
| settle | tt | 1278 |
| ring | tt, ss, ff, and 8 mismatch samples at tt | 236, 241, 234; samples 140 to 225 |
| prc | tt, ss, ff | 208, 186, 184 |
| dividers | tt, ss, ff | 200, 164, 177 (elapsed, from the run of commit 7b1432f) |
| pfdcp | tt, ss, ff | 199, 194, 187 (from its design runs) |
| injpulse | tt, ss, ff | about 45 (from its design runs) |
| bias | tt, ss, ff | about 3 (from its design runs) |
| outbuf | tt, ss, ff | about 3 (from its design runs) |
| band-bit fault | the ring bench again at tt, ss, ff | as the ring bench |
