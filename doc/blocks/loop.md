# Loop benches

The corner and settle benches run the whole IP on transistors: every block of `top/ammolite.spice` as its
cell, the clock spine as five RC sections and 0.5 pF of pins, and the reference through 50 ohm with 100 ps
edges. Each bench finds its own balance point first, because the control voltage of the injection-locked
loop settles in about 100 us, far beyond a transistor run. The control lines are static once the divider
reset and the loop enable have been released near the start of each run, so no logic acts in the read
cycles. Every run that the figures or the balance come from steps at most 10 ps from its start, 100 time
points an output cycle at 1.0 GHz, with trap integration. At tt_27c_1v80 and N = 10 the corner run at 10 ps
balanced 2.1 mV above the run at 5 ps and read the same count and correction sign, a spur of -52.44 against
-52.55 dBc and delta t of -3.16 against -2.78 ps, with 1,406 against 2,548 s of CPU (the CI run of commit
c7e8609 against a run of the same cells at 10 ps, both with the machine loaded by about nine runs;
doc/notes/loop-cpu-budget.md).

## Corner run

The corner bench (`benches/corner.py`, bench corner) runs N = 10 at each corner and in each mismatch sample,
and N = 8, the warm case and the drift case as well at tt_27c_1v80, each in its own process.

The warm case is the mission-mode hazard of a band searched once and held. The corner's header is copied at
-40 C with vdd = 1.89 V, and the bisection of step 1 finds the band nearest 1.0 GHz at vdd/2 there. That band
is then held, without the search towards the target of step 2, while the loop runs through every later step at
125 C with vdd = 1.71 V. Its figures carry `_warm` (cycles_per_ref_warm, spur_warm_dbc, vctrl_balance_warm_v),
with searched_band_warm, and the project holds the count and the spur in rows of its own.

The drift case takes the pair of least margin from the drift bench's analysis at tt process (benches/drift.py,
its runs read back from the same signoff run): the band that the replayed search ends on at one of the four
conditions, held at another, at that case's N. The loop then runs at the held condition with that band. Where
the band cannot reach N·fref and the balance search fails, one locked run of 22 reference cycles, started at the
end of the fine range nearer N·fref, gives the counts and the spur of its last 20. Its figures carry `_drift`
(cycles_per_ref_drift, cycles_miss_drift, spur_drift_dbc, balanced_drift), and rows lock_drift_typical and
spur_drift_typical hold the largest count error and the spur.

1. The ring alone, with its bias block and real loads and the dividers held in reset, runs free in one ngspice
   session at a 16.7 ps step (20 ps at N = 8). A bisection over the band code at the preset vctrl (vdd/2)
   finds the band nearest N·fref, runs at vctrl ± 0.1 V give its chord gain about the preset, and runs at
   the nine vctrl points from 0.5 to 1.3 V give the band's tuning curve, a monotone piecewise cubic (scipy's
   PchipInterpolator).
2. The ring of the loop deck runs free at 10 ps where the curve puts N·fref, with only the start pulse, the
   divider in reset and the pump open. The ratio of the two rings scales the curve, and the run starts where
   the scaled curve meets N·fref. Where the scaled curve misses N·fref by more than 1.5 % at the preset
   vctrl, the next band towards the target is measured the same way while it comes nearer. Under mismatch
   each deck draws its own devices, so the ring alone and the ring of the loop deck are two samples.
3. An open-loop run with the divider in reset injection-locks the ring from its start. It pauses after every
   cycle from the fifth and ends once the counted edge has held within 10 ps over four cycles, at most 24
   cycles in. It gives the ring's phase before the first injection and the offset of the counted edge, which
   place the first reference edge of every later run where the ring already is, 40 ps late, so that the run
   starts in lock with a known phase error whose decay gives beta. A second open-loop run of three cycles
   moves the divider release by the whole ring periods that put fb within half a period of refd.
4. The pump's source and sink currents come from an operating point of the pump fed by the bias block, C1
   and C2 from a small-signal run of the lpf cell at the corner, and the pump's charge gain from the PFD and
   pump with the bias block, fb 8 ps early for three cycles and 8 ps late for three, at a 10 ps step.
5. Locked runs of the whole loop at 10 ps move vctrl by Newton steps on the net charge into the filter, and by
   regula falsi with Illinois halving once two runs bracket the balance. The first step changes the ring's
   lag by the first run's charge over the pump's charge gain and over the run's edge lead, and takes the vctrl
   of that lag from the tuning curve. The edge lead is the median ratio of the counted edge's change to the
   correction's change from cycle to cycle while the first run settles (cycles 2 to 8). Each later run is
   placed where the last one locked, moved by the charge that the step should change over the pump's charge
   gain, and starts 20 ps out of phase.

Every locked run runs in its own ngspice session, which pauses after each cycle from the eighth. A run whose
charge over cycles 5 to 8 settles more than 0.06 fC a cycle from zero ends there. Otherwise it goes on until
the first output edge after each reference edge has moved by less than 0.3 ps over each of two cycles, at
most 20 cycles in, which leaves about half a picosecond of the start error. Ten read cycles follow. A run
whose first four read cycles settle outside the tolerance ends after them. The search ends on the first run
that holds all ten read cycles and settles within 0.02 fC a cycle, or within twice the standard error of its
ten cycle charges where that is larger, and every figure comes from those ten cycles. Each pause puts a time
point where it falls, after which ngspice takes one backward-Euler step, as it does at every corner of the
reference source. The model of the loop does not give the start here, because its fit takes about 6 minutes
of CPU at a corner.

## Settle run

The settle bench (`benches/settle.py`, bench settle) runs N = 10 at typical. It finds the band, the start, the
timing and the balance as the corner bench does, but reads four cycles for the balance. Its deck holds a second
reference source whose edges lie 100 ps later, and a behavioural source in the bench chooses between the two.
The run that ends the balance search goes on without a restart: 2 ns after its last read cycle's reference
edge, where both sources are high, the choice switches to the late edges, and the run pauses after every
cycle from the 20th after the step. It ends once the injection's correction has changed by less than 0.5 ps
from cycle to cycle over 20 cycles, and fails if that has not happened 56 cycles after the step. The count of
each of the last 20 cycles, the spur and the correction of the last ten, and beta from the response to the
step come from that run.

## Balance reading

The net charge of a reference cycle is read from the filter itself: C1 times the change of the zero node
plus C2 times the change of vctrl, over cycles cut half a reference period before each reference edge, where
no pump pulse is on. C1 and C2 come from the lpf cell at the corner (the current into vctrl and the voltage of
the zero node at 100 kHz), so they follow the corner's MIM capacitance. The reading of the pump widths (pulse
widths at vdd/2 times the pump's DC currents) is printed beside it. The two differ by 0.016 to 0.034 fC a
cycle in the final runs at the three corners, so the widths reading cannot place the balance point to the
tolerance.

The charge of each cycle follows the phase error that the run starts with, which the injection shrinks by 0.5
to 0.65 a cycle. The search therefore steps on the value that the cycle charges settle at, from the ratio of
their last two changes where that ratio is below 0.7, and the mean of the later half of the cycles elsewhere.
At a 20 ps step the charge of a cycle carries an error that jumps by about 0.04 fC between runs a fraction of
a millivolt apart, twice the tolerance, and the ring runs slow (by about 0.07 % at N = 8 and tt_27c_1v80),
which moves the balance point by 2 to 23 mV (doc/notes/loop-read-step.md). At 5 ps two runs 0.36 mV apart
differ by the 0.0075 fC that the slope around them gives, and at 10 ps by 0.011 fC, within the tolerance.

## Figures

| figure | meaning |
|---|---|
| cycles_per_ref | output cycles in each of the ten read cycles, one line each |
| correction_sign | 1 where in every read cycle the correction has the sign of the time that the ring, running free, would have lost against the reference, so that it removes it |
| spur_dbc | reference spur from the clk_out edges of the read cycles |
| spur_fm_dbc | narrow-band FM estimate Kvco·Vm/(4π·fref), Kvco the slope of the tuning curve at the balance vctrl and Vm the vctrl ripple at fref in the read cycles |
| spur_correction_dbc | the correction's own spur, 20·log10(f0·ε) for the mean correction ε of the read cycles |
| beta | share of the start phase error removed per injection, from the decay of the first edge offset |
| delta_t_ps | correction × (1 - beta) / beta |
| correction_ps | mean correction of the read cycles |
| start_residual_fc, start_residual_widths_fc | mean net charge per read cycle, from the filter and from the widths |
| start_residual_settled_fc | the charge that the final run settles at |
| first_residual_fc | settled charge of the first run, at the start |
| first_gain_fc_per_mv | gain of the first Newton step |
| balance_runs, read_from | runs of the search, and the cycle on which the final run's read cycles begin |
| vctrl_balance_v, start_vctrl_v, fitted_vctrl_v | balance point, start, and the vctrl where the ring alone runs at N·fref |
| band, ring_band, loop_ring_ratio | band of the loop runs, band that the ring alone chose, the loop deck's ring over the ring alone |
| kvco_mhz_per_v | chord gain of the ring alone about the preset vctrl, ± 0.1 V |
| kvco_balance_mhz_per_v | slope of the ring alone's tuning curve at the balance vctrl |
| pump_gain_fc_per_ps | net pump charge a cycle per picosecond of fb lateness |
| cpu_s, cpu_n8_s, cpu_warm_s, cpu_total_s | CPU of ngspice at N = 10, at N = 8, in the warm case, and in all |

The N = 8 figures carry `_n8` after their stem (cycles_per_ref_n8, spur_n8_dbc, beta_n8, delta_t_n8_ps),
and the project holds them in rows of its own at typical: exactly 8 cycles, a correction of the right sign,
and a spur of at most -30 dBc. The settle bench prints cycles_per_ref for each of its last 20 cycles,
spur_dbc, correction_ps, beta, delta_t_ps, the start residuals, end_residual_fc and end_residual_widths_fc of
its last ten cycles, settle_cycles after the step, the balance runs, both gains, cpu_s and runs.

## Results

Corner and settle benches of commit ae38dbf at 5 ps on the extracted ring and the cells of commit 4a8b48e, each
from `signoff sim signoff/ammolite.toml BENCH --corner CORNER` with `--samples 0` (and `--samples 2` for the
samples, the fewest that the command runs), with other benches sharing the machine. Every run balanced and held
its count in all ten read cycles, with a correction of the right sign. CPU is that of ngspice in each ratio's
own process, one thread; at tt_27c_1v80 the two ratios ran at once. The band in parentheses is the one that
the ring alone chose, and the FM estimate gives in parentheses the slope of the tuning curve that it used.

| run | band | vctrl | counts | sign | correction | beta | delta t | spur | correction's spur | FM estimate | residual, filter / widths | runs | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27c_1v80 | 14 (14 alone) | 0.85598 V | 10 × 10 | 1 | -0.20 ps | 0.401 | -0.29 ps | -42.0 dBc | -74.1 dBc | -138.0 dBc (87.2 MHz/V) | +0.004 / -0.012 fC | 3 | 1189 s |
| ss_125c_1v71 | 3 (3 alone) | 0.64602 V | 10 × 10 | 1 | +20.46 ps | 0.355 | +37.16 ps | -32.9 dBc | -33.8 dBc | -142.3 dBc (40.8 MHz/V) | +0.010 / -0.013 fC | 3 | 1197 s |
| ff_m40c_1v89 | 29 (29 alone) | 0.97514 V | 10 × 10 | 1 | -15.91 ps | 0.490 | -16.55 ps | -35.0 dBc | -36.0 dBc | -154.3 dBc (158.3 MHz/V) | +0.006 / -0.012 fC | 3 | 1057 s |
| tt_27c_1v80, N = 8 | 32 (32 alone) | 1.00203 V | 8 × 10 | 1 | -6.37 ps | 0.455 | -7.64 ps | -37.9 dBc | -45.9 dBc | -123.1 dBc (171.0 MHz/V) | +0.004 / -0.029 fC | 4 | 1315 s |
| tt, sample 1 | 14 (14 alone) | 0.84945 V | 10 × 10 | 1 | +5.83 ps | 0.457 | +6.92 ps | -38.8 dBc | -44.7 dBc | -137.7 dBc (83.6 MHz/V) | +0.003 / +0.037 fC | 3 | 1004 s |
| tt, sample 2 | 13 (13 alone) | 0.87461 V | 10 × 10 | 1 | +23.00 ps | 0.483 | +24.63 ps | -31.9 dBc | -32.8 dBc | -128.2 dBc (98.6 MHz/V) | +0.011 / +0.028 fC | 2 | 777 s |

The settle run at tt_27c_1v80 balanced at 0.85598 V in three runs (start residual +0.004 fC by the filter and
-0.012 fC by the widths), stepped the reference on the 18th cycle, and held 10 output cycles in each of the
last 20 reference cycles. Its correction was quiet 28 cycles after the step: spur -42.0 dBc, correction
-0.10 ps, beta 0.410 from the step, delta t -0.15 ps, end residual +0.005 fC by the filter and -0.011 fC by
the widths, 26 ngspice runs and 1237 s of CPU.

Against the runs at a 20 ps step below, the balance moves by 2 to 23 mV and the figures at tt_27c_1v80,
ss_125c_1v71 and in samples 1 and 2 stay within 0.5 dB, but at ff_m40c_1v89 the correction grows from -9.6 to
-15.9 ps, the spur from -38.4 to -35.0 dBc, and delta t to -16.6 ps, over its 15 ps budget. The correction's
own spur lies within 1 dB of the simulated one where the correction is 16 ps or more (ss_125c_1v71,
ff_m40c_1v89, sample 2), 6 to 8 dB below it at about 6 ps, and far below it at tt_27c_1v80, where the
correction is -0.2 ps and the -42.0 dBc come from another part of the phase modulation. The FM estimate now
takes the slope of the tuning curve at the balance, 40.8 against the chord's 59.9 MHz/V at ss_125c_1v71, 87.2
against 124.2 MHz/V at tt_27c_1v80, 158.3 against 160.8 MHz/V at ff_m40c_1v89 and 171.0 against 102.4 MHz/V at
N = 8, where the balance lies above the curve's knee. It stays 85 dB or more below the simulated spur. The CPU
of every run is two to three times the 450 s planned (doc/notes/loop-cpu-budget.md).

## Results at a 20 ps step

Corner bench on the extracted ring, from the CI run of commit 9b8b400 in a fresh clone (signoff run,
2026-12-21), every run at a 20 ps step throughout, read cycles included (doc/notes/loop-read-step.md): the
drawn ring with its three-device injection switch, the quarter-scale pulse generator and the
re-set tuning split. Every run balanced and held its count in all ten read cycles, with a correction of the
right sign. CPU is that of each ratio's own process, one ngspice thread, with eight runs sharing the
processor; at tt_27c_1v80 the two ratios ran at once. The band in parentheses is the one that the ring alone
chose.

| run | band | vctrl | counts | sign | correction | beta | delta t | spur | FM estimate | residual, filter / widths | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27c_1v80 | 14 (14 alone) | 0.86671 V | 10 × 10 | 1 | +0.23 ps | 0.373 | +0.39 ps | -42.3 dBc | -135.9 dBc | +0.005 / -0.010 fC | 1070 s |
| ss_125c_1v71 | 3 (3 alone) | 0.66928 V | 10 × 10 | 1 | +21.82 ps | 0.363 | +38.32 ps | -32.4 dBc | -131.3 dBc | +0.018 / -0.004 fC | 973 s |
| ff_m40c_1v89 | 29 (29 alone) | 0.97715 V | 10 × 10 | 1 | -9.59 ps | 0.469 | -10.85 ps | -38.4 dBc | -130.2 dBc | +0.013 / +0.032 fC | 1248 s |
| tt_27c_1v80, N = 8 | 32 (32 alone) | 1.00479 V | 8 × 10 | 1 | -5.62 ps | 0.442 | -7.11 ps | -38.1 dBc | -138.1 dBc | -0.012 / -0.036 fC | 1700 s |
| tt, sample 1 | 14 (14 alone) | 0.85959 V | 10 × 10 | 1 | +5.85 ps | 0.450 | +7.15 ps | -38.5 dBc | -132.3 dBc | +0.006 / +0.037 fC | 1085 s |
| tt, sample 2 | 13 (13 alone) | 0.88471 V | 10 × 10 | 1 | +21.94 ps | 0.474 | +24.39 ps | -31.9 dBc | -135.1 dBc | -0.005 / +0.039 fC | 1067 s |
| tt, sample 3 | 16 (16 alone) | 1.01437 V | 10 × 10 | 1 | -9.06 ps | 0.306 | -20.55 ps | -39.5 dBc | -127.8 dBc | +0.007 / -0.197 fC | 1490 s |
| tt, sample 4 | 15 (15 alone) | 0.83813 V | 10 × 10 | 1 | +12.67 ps | 0.357 | +22.83 ps | -36.7 dBc | -133.2 dBc | +0.005 / +0.051 fC | 1207 s |
| tt, sample 5 | 12 (11 alone) | 0.75949 V | 10 × 10 | 1 | -6.87 ps | 0.485 | -7.31 ps | -38.5 dBc | -127.1 dBc | -0.017 / -0.037 fC | 1819 s |

The worst spur is -31.9 dBc in sample 2 and -32.4 dBc at ss_125c_1v71, where the correction is +21.8 ps.
delta t reads +0.4 and -7.1 ps at tt for the two ratios and -10.8 ps at ff, but +38.3 ps at ss and +24.4,
-20.6 and +22.8 ps in samples 2 to 4, against the 15 ps budget: the refd path's stand-in for the injected
node follows the drawn node's lateness only in part, and the pump's offset under mismatch adds its share.
Both are listed in signoff/pending.

## Results on the schematic ring

Corner bench of commit 2572715 on its cells, from the CI run of that commit in a fresh clone (signoff run,
2026-12-20). Every run balanced and held its count in all ten read cycles, with a correction of the right
sign. CPU is that of the run at N = 10, one ngspice thread, with eight runs sharing the processor; the
tt_27c_1v80 run took 2532 s with both ratios. The band in parentheses is the one that the ring alone chose.

| run | band | vctrl | counts | sign | correction | beta | delta t | spur | FM estimate | residual, filter / widths | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27c_1v80 | 15 (15 alone) | 0.84427 V | 10 × 10 | 1 | +2.95 ps | 0.298 | +6.96 ps | -44.6 dBc | -123.0 dBc | -0.022 / -0.035 fC | 1305 s |
| ss_125c_1v71 | 10 (10 alone) | 0.81571 V | 10 × 10 | 1 | +4.55 ps | 0.334 | +9.06 ps | -40.8 dBc | -131.5 dBc | +0.000 / -0.029 fC | 872 s |
| ff_m40c_1v89 | 27 (27 alone) | 0.98908 V | 10 × 10 | 1 | +5.12 ps | 0.312 | +11.27 ps | -43.7 dBc | -124.5 dBc | -0.009 / +0.015 fC | 1161 s |
| tt_27c_1v80, N = 8 | 26 | 0.85371 V | 8 × 10 | 1 | +6.64 ps | 0.299 | +15.61 ps | -43.2 dBc | -127.0 dBc | | |
| tt, sample 1 | 15 (15 alone) | 0.87141 V | 10 × 10 | 1 | +1.48 ps | 0.297 | +3.50 ps | -47.3 dBc | -124.6 dBc | +0.013 / -0.047 fC | 2019 s |
| tt, sample 2 | 14 (17 alone) | 0.96327 V | 10 × 10 | 1 | +13.62 ps | 0.490 | +14.19 ps | -35.7 dBc | -146.9 dBc | +0.000 / -0.094 fC | 1346 s |
| tt, sample 3 | 16 (16 alone) | 0.83365 V | 10 × 10 | 1 | +9.97 ps | 0.304 | +22.84 ps | -38.5 dBc | -127.5 dBc | +0.019 / +0.010 fC | 952 s |
| tt, sample 4 | 15 (15 alone) | 0.79276 V | 10 × 10 | 1 | +28.76 ps | 0.469 | +32.59 ps | -30.4 dBc | -128.9 dBc | +0.018 / +0.084 fC | 1125 s |
| tt, sample 5 | 15 (15 alone) | 0.81507 V | 10 × 10 | 1 | +0.98 ps | 0.274 | +2.61 ps | -48.9 dBc | -130.5 dBc | +0.010 / +0.001 fC | 1000 s |

The worst spur is -30.4 dBc in sample 4, inside the specification's -30 dBc with no margin, and -40.8 dBc
over the three corners, inside the -35 dBc stretch. delta t lies within its 15 ps budget at the three corners
(+7.0, +9.1 and +11.3 ps) and reaches +15.6 ps at N = 8 and +22.8 and +32.6 ps in samples 3 and 4, where
the corrections are +10.0 and +28.8 ps. The pump's own offset under mismatch (row cp_offset_mismatch, sigma
12.3 ps) moves the balance point by the same order, and the bench does not split the two. Both are listed in
signoff/pending. The bench took 872 to 2019 s of CPU a run at N = 10, over the 12 minutes planned.

## Sweeps outside CI

These runs are make targets on the cells of commit 5797a74 at tt_27c_1v80, with band 15 and the fine gain
given from the corner bench (143.2 MHz/V), each point a whole corner flow from the alignment on.

R1, refd skewed late (`make corner-skew`, bench code of commit 819a7aa). A copy of the cells loads refd inside
injpulse with the gate of a kit nfet 0.84 um wide, whose length sets the skew: 0.75 um gives +10.2 ps and
1.55 um gives +20.8 ps against the unloaded refd (injpulse alone, 20 fF on refd and inj). The prc bench read
beta = 0.406 at tt_27c_1v80 (N = 10, same cells), so the correction should move by beta / (1 - beta) = 0.68
ps per ps of skew.

| skew | vctrl | correction | beta (decay) | delta t | spur | CPU |
|---|---|---|---|---|---|---|
| 0 | 0.84840 V | -4.37 ps | 0.315 | -9.5 ps | -48.7 dBc | 827 s |
| +10.2 ps | 0.84364 V | +1.79 ps | 0.297 | +4.2 ps | -47.6 dBc | 627 s |
| +20.8 ps | no balance | | | | | |

The slope between the first two points is 0.60 ps per ps, 12 % below 0.68, and its sign is the expected one.
At +20.8 ps the search of that code stopped after six runs: the settled charge read -0.084 to -0.093 fC from
0.8388 to 0.8414 V and +0.085 fC at 0.8376 V, and the Newton steps did not close in on the root. Rerun with
the bracketing search on the drawn ring (cells and bench code of commit 8d0761a, band 14), where a 0.78 um
load gives +20.86 ps, the point balanced on its first run at 0.83682 V with a correction of +16.39 ps, beta
0.408, delta t +23.7 ps and a spur of -34.61 dBc (doc/notes/loop-refd-skew.md).

R3, start moved (`make corner-start`, bench code of commit 19a2768). The corner run of that code at
tt_27c_1v80 balanced at 0.84824 V with a spur of -49.01 dBc and a correction of -4.10 ps.

| start | vctrl at balance | correction | spur | spur difference | CPU |
|---|---|---|---|---|---|
| -10 mV | 0.84825 V | -4.11 ps | -49.02 dBc | 0.01 dB | 858 s |
| +10 mV | 0.84828 V | -4.21 ps | -48.77 dBc | 0.24 dB | 664 s |

Both agree with the unmoved run within the 0.5 dB that the review asks for.

Settle bench at ss_125c_1v71 (`make settle-slow`, bench of commit 7f270f9, cells of commit 5797a74), where the
band search had stopped before: band 10, balance at 0.83551 V in 5 runs (start residual -0.007 fC by the
filter, -0.142 fC by the widths), 10 output cycles in each of the last 20 reference cycles, spur -35.8 dBc,
correction -13.27 ps, beta 0.544 from the 100 ps step, delta t -11.1 ps, end residual -0.022 fC by the
filter and -0.153 fC by the widths, 18 ngspice runs and 1040 s of CPU.
