# Loop: the corner and settle runs over their CPU budget

CI must end within 120 minutes on two cores, so the plan holds each corner run to about 450 s of CPU, the nine
corner runs of CI to about 4,000 s and the settle run to about 700 s. The profile of commit 4a8b48e at
tt_27c_1v80 took 496 s at N = 10 and 836 s at N = 8. At N = 10 the ring alone took 42 s, the loop deck's ring
30 s, the two alignment runs 103 s, three coarse balance runs of 12 cycles about 62 s each, and the final run
of 26 cycles 132 s, most of it repeating cycles that the last coarse run had already made. Every one of those
runs stepped at 20 ps, read cycles included (doc/notes/loop-read-step.md).

## Changes

The runs were cut where they repeated work or ran on after they had shown what the search needs.

1. Every balance run is of one kind, at 5 ps time points from its start, and the run that meets the tolerance
   gives every figure. No run is repeated to read figures.
2. Each run has its own ngspice session, which pauses after every cycle from the eighth. A run whose charge
   over cycles 5 to 8 lies more than 0.06 fC a cycle from zero stops there (0.08 fC before attempt 2).
   Otherwise the read cycles start once the start error has died away, and a run whose first four read cycles
   settle outside the tolerance stops after them.
3. The start comes from the ring alone's tuning curve through nine vctrl points and one run of the loop deck's
   ring at 5 ps. The first Newton step uses the pump's measured charge gain (a 6-cycle run of the PFD and
   pump, about 20 s), the first run's edge lead and the tuning curve itself (attempt 1 below). Each later run
   is placed where the last one locked, moved by the charge change that its step aims at, and starts 20 ps out
   of phase.
4. The first alignment run pauses after every cycle from the fifth and ends once the counted edge has held
   within 10 ps over four cycles. The second holds three cycles.
5. The settle run is the balanced run, continued with the reference stepped late, and ends once the stop rule
   holds.

## What the read needs

Every run starts 40 ps out of phase (20 ps once placed by an earlier run), and each injection removes beta of
what is left, so n cycles leave 40·(1 - beta)^n. The figures tolerate about half a picosecond at the first read
cycle. The first read cycle's correction then carries about beta times that, 0.2 ps, which cannot flip the sign
of a settled correction larger than that (the smallest one, at tt_27c_1v80 and N = 10, is -0.20 ps, with the
same sign as the remainder). The mean correction over ten cycles carries about a tenth of it, 0.05 ps, because
the ten injections remove all of it. The charge reading extrapolates a geometric remainder away. From 40 ps,
0.5 ps takes 6.3 cycles at beta 0.5, 8.6 at 0.4 and 12.3 at 0.3, so a fixed count would have to be set for the
smallest beta. The run judges it itself: the read cycles start once the first output edge's offset has changed
by less than 0.3 ps over each of two cycles, which leaves 0.3·(1 - beta)/beta, at most 0.55 ps for beta of 0.35
or more. The final runs began their read cycles on cycle 11 at ff_m40c_1v89 (beta 0.49), 12 and 13 at
tt_27c_1v80 and 15 at ss_125c_1v71 (beta 0.355). At tt_27c_1v80 and N = 10 the first read cycle's correction
was -0.25 ps against -0.17 ps in the last.

## Result

CPU of ngspice, one thread, from `signoff sim signoff/ammolite.toml corner --corner CORNER --samples 0` (2 for
the samples) with the bench code of commit ae38dbf and the cells of commit 4a8b48e, with other benches sharing
the machine. The first column holds the ring alone and the loop deck's ring, the two alignment runs, and the
pump and filter runs.

| run | before the search | balance runs: cycles (CPU) | total | 20 ps profile or CI |
|---|---|---|---|---|
| tt_27c_1v80, N = 10 | 114 + 79 + 21 s | 9 (233 s), 17 (356 s), 23 (386 s) | 1189 s | 496 s |
| tt_27c_1v80, N = 8 | 109 + 66 + 19 s | 9 (233 s), 9 (217 s), 16 (294 s), 22 (376 s) | 1315 s | 836 s |
| ss_125c_1v71 | 105 + 50 + 14 s | 9 (132 s), 18 (334 s), 25 (561 s) | 1197 s | 973 s |
| ff_m40c_1v89 | 122 + 59 + 20 s | 9 (167 s), 9 (181 s), 21 (508 s) | 1057 s | 1248 s |
| tt, sample 1 | 113 + 79 + 23 s | 16 (307 s), 16 (182 s), 22 (300 s) | 1004 s | 1085 s |
| tt, sample 2 | 99 + 52 + 17 s | 16 (277 s), 22 (332 s) | 777 s | 1067 s |

The budget is not met. A cycle at 5 ps costs 14 to 25 s of CPU against 5 s at 20 ps, so a final run of 21 to
25 cycles takes 300 to 560 s by itself, and a corner run with the 170 to 215 s before its search takes 780 to
1320 s. Two things cost one balance run in most searches. The start lies 8 to 20 mV from the balance, because
the balance lies where the correction meets the closed loop's own lag (+20.5 ps a cycle at ss_125c_1v71, -15.9
ps at ff_m40c_1v89) and the ring in the closed loop runs 0.13 to 0.17 % slower than the loop deck's free ring
at the same vctrl. The first step's gain also falls short of the slope that the first two runs then show, by a
factor of 1.15 at tt_27c_1v80 and N = 10, 1.32 at ss_125c_1v71, 1.39 at ff_m40c_1v89, 1.45 at N = 8 and 1.36
and 1.22 in the two samples, because the static pump gain times (1 - beta)/beta with beta from the decay does
not give how far the locked edge moves with the ring's lag. The second run therefore lands 3 to 5 mV from the
balance, and a third is needed.
## Attempt 1: the first step through the edge lead and the tuning curve

The runs of commit f350736 were read again with their waveforms kept (`AMMOLITE_KEEP_RAW=1`). Two things make
the first step fall short. The counted edge moves with the ring's lag by more than (1 - beta) / beta. While
the first run settles, the counted edge's change from cycle to cycle over the change of the injection's
correction in the same cycle, the edge lead, reads 1.39 at ff_m40c_1v89 and 2.65 at ss_125c_1v71, where the
decays of the same runs give (1 - beta) / beta of 1.07 and 1.73. The drawn ring's gain also changes within the
step (the knee of doc/notes/ring-tuning-knee.md), so the slope at the first run's vctrl misplaces the second
run. The settled charge of the balanced runs equals the pump's static gain times fb's offset from the pump's
static zero to within 0.003 fC, so the pump's own gain holds.

The first step now changes the lag by the first run's settled charge over the pump's gain times the run's edge
lead (cycles 2 to 8), and reads the vctrl of that lag from the tuning curve. `first_gain_fc_per_mv` prints the
charge over that step. A run without a readable lead falls back to (1 - beta) / beta.

CPU of ngspice as the bench printed it, from `signoff sim signoff/ammolite.toml corner --corner CORNER
--samples 0 -j 1`, cells of commit f350736, bench code of commit f350736 (before) and 8d0761a (after). Each
run shared the machine with the other one of its pair and with other benches (load average 6 to 9 on 8
cores), both before and after. The second column holds the band and start, the alignment, and the pump and
filter runs.

| run | before the search | balance runs: cycles (CPU) | total | before |
|---|---|---|---|---|
| tt_27c_1v80, N = 10 | 60 + 32 + 14 s | 9 (80 s), 23 (203 s) | 388 s | 542 s: 9 (71 s), 17 (156 s), 23 (211 s) |
| tt_27c_1v80, N = 8 | 54 + 33 + 14 s | 9 (73 s), 22 (198 s) | 372 s | 587 s: 9, 9, 16, 22 cycles |
| ss_125c_1v71 | 55 + 29 + 12 s | 9 (73 s), 25 (219 s) | 387 s | 543 s: 9, 18, 25 cycles |
| ff_m40c_1v89 | 66 + 39 + 15 s | 9 (78 s), 21 (216 s) | 414 s | 492 s: 9, 9, 21 cycles |

Every search now ends on its second run, which lands 0.3 to 1.9 mV from the root that the runs around it
place, against 2.4 to 7.7 mV for the earlier first step. The figures against those of the runs before:

| run | spur (dBc) | delta t (ps) | correction (ps) | beta | final residual (fC) | vctrl (V) |
|---|---|---|---|---|---|---|
| tt_27c_1v80, N = 10 | -42.04 / -41.94 | -0.29 / +1.49 | -0.20 / +1.00 | 0.4006 / 0.4009 | +0.0047 / +0.0171 | 0.85598 / 0.85461 |
| tt_27c_1v80, N = 8 | -37.88 / -37.98 | -7.64 / -7.10 | -6.37 / -5.88 | 0.4546 / 0.4533 | +0.0052 / +0.0099 | 1.00203 / 1.00181 |
| ss_125c_1v71 | -32.89 / -33.24 | +37.16 / +36.68 | +20.46 / +19.56 | 0.3551 / 0.3477 | +0.0100 / -0.0014 | 0.64602 / 0.64823 |
| ff_m40c_1v89 | -35.02 / -35.10 | -16.55 / -16.56 | -15.91 / -15.73 | 0.4901 / 0.4872 | +0.0070 / +0.0086 | 0.97514 / 0.97501 |

cycles_per_ref reads 10 (8 at N = 8) in every read cycle and correction_sign 1 in every run, as before. Two
figures move by more than the comparison allows: delta t at tt_27c_1v80 and N = 10 by 1.78 ps (1 ps allowed)
and the spur at ss_125c_1v71 by 0.35 dB (0.3 dB allowed). Both come from where the final run lies inside the
balance tolerance of 0.02 fC a cycle, which the search does not change. At tt_27c_1v80 the final run settles
at +0.0171 fC against +0.0047 fC, 1.4 mV lower, and delta t moves by 144 ps per fC of residual there, so the
tolerance alone spans 5.8 ps of delta t. At ss_125c_1v71 the new run lies nearer the root (-0.0014 fC), and
the spur follows the correction, 20 log10(19.56 / 20.46) = -0.39 dB. A closer comparison needs a tighter
balance tolerance, which costs runs.

Mismatch samples 1 and 2 at tt_27c_1v80 (`--samples 2`, commit 8d0761a, one run on the machine at a time
besides the other benches) also ended on their second run. Their first runs settled only 0.085 and -0.051 fC
off the balance, under the 0.08 fC that stops a run at its eighth cycle, so each ran to its check at cycle 16.

| run | balance runs: cycles (CPU) | total | spur | correction | delta t | beta | CI run of commit 5538441 |
|---|---|---|---|---|---|---|---|
| sample 1 | 16 (131 s), 22 (191 s) | 427 s | -39.06 dBc | +5.07 ps | +6.05 ps | 0.456 | 1265 s, -38.8 dBc, +5.83 ps |
| sample 2 | 16 (138 s), 22 (204 s) | 451 s | -32.23 dBc | +21.84 ps | +23.69 ps | 0.480 | 923 s, -31.9 dBc, +23.00 ps |

The nominal runs of the same command repeated every figure of the runs above to the last digit, with 384 and
380 s of CPU.

The settle bench shares the set-up and the search. At tt_27c_1v80 (`signoff sim signoff/ammolite.toml settle
--corner tt_27c_1v80 --samples 0 -j 1`, commit 8d0761a, alongside one other loop run) it balanced on its
second run at 0.85460 V (+0.0168 fC), stepped the reference on cycle 18, was quiet 28 cycles later, and read
cycles_per_ref 10 in each of the last 20 cycles and a spur of -41.92 dBc (-42.04 dBc in the CI run of commit
5538441), with a correction of +1.09 ps, beta 0.409 from the step, and 554 s of CPU, 380 s of them in the
balanced run with its step. It was not run before the change on this machine.

The agree bench keeps its own first step, the charge slope of the fitted model, and its short runs start in
phase at 20 ps, so they show no settling from which a lead could be read. The change does not reach it, and
it was not rerun.

## Attempt 2: the early stop at three tolerances

The charge that a run reads over cycles 5 to 8 lies below the charge that it settles at, because the start
error's own charge decays more slowly than the edge (sample 1: +0.076 fC at cycle 8, +0.085 fC settled; sample
2: -0.061 and -0.051 fC; ss_125c_1v71 before the change: +0.019 and +0.039 fC). A run that reads more than
three tolerances off the balance at cycle 8 therefore cannot settle inside one, and the early stop now takes
three tolerances (0.06 fC a cycle) in place of four. `signoff sim signoff/ammolite.toml corner --corner
tt_27c_1v80 --samples 2 -j 1`, commit 193c910:

| run | balance runs: cycles (CPU) | total | spur | correction | delta t | beta | final residual |
|---|---|---|---|---|---|---|---|
| sample 1 | 9 (69 s), 22 (174 s) | 343 s (427 s) | -38.48 dBc (-39.06) | +6.51 ps (+5.07) | +7.73 ps (+6.05) | 0.457 (0.456) | +0.0092 fC (-0.0032) |
| sample 2 | 9 (70 s), 21 (159 s) | 332 s (451 s) | -31.78 dBc (-32.23) | +23.27 ps (+21.84) | +24.77 ps (+23.69) | 0.484 (0.480) | +0.0137 fC (+0.0028) |

The figures in parentheses are those of attempt 1. The nominal runs, whose first runs read 0.15 and 0.19 fC,
gave every figure of attempt 1 again, with 336 and 329 s of CPU against 384 and 380 s, which is the spread that
the other benches on the machine make. Both samples moved by more than the comparison allows (spur 0.58 and
0.45 dB, delta t 1.68 and 1.08 ps), again because their final runs lie elsewhere inside the balance tolerance.
At ss_125c_1v71 and ff_m40c_1v89 the runs of attempt 1 read -0.118 and +0.231 fC (first runs) and -0.023 and
+0.011 fC (final runs) at cycle 8, read again from their kept waveforms, so attempt 2 makes the same decisions
there. Those corners were not rerun.

## Attempt 3: 10 ps time points

On the rebuilt ring (its extraction is slower to simulate) and with the pump's mended follower, the CI run of
commit c7e8609 on eight cores took 7,528 s of CPU for the corner bench at tt_27c_1v80 (2,548 s at N = 10 over
four balance runs, 3,300 s at N = 8 over five, 1,680 s for the warm case), 1,516 to 2,668 s for each other
corner run and 3,250 s for the settle bench over four runs, with about nine runs on the machine throughout. A
cycle cost 28 to 31 s, and the N = 8 case alone ran for about 70 minutes, so the corner bench at tt set the
length of CI. Two things cost most: every cycle at 5 ps, and runs read just under three tolerances at cycle 8
(+0.0597 fC at N = 10, run 2), which went on to 24 cycles only to give the next step.

Every balance run now steps at 10 ps. The corner run at tt_27c_1v80 and N = 10 (`signoff sim` of the corner
bench with the N = 10 case alone, the same cells, the same load on the machine) against the run at 5 ps:

| step | balance runs: cycles (CPU) | total | vctrl | spur | correction | delta t | count, sign |
|---|---|---|---|---|---|---|---|
| 5 ps | 9 (256 s), 9 (254 s), 24 (740 s), 29 (856 s) | 2,548 s | 0.91877 V | -52.55 dBc | -0.80 ps | -2.78 ps | 10 × 10, 1 |
| 10 ps | 9 (152 s), 9 (157 s), 24 (366 s), 29 (444 s) | 1,406 s | 0.92084 V | -52.44 dBc | -0.89 ps | -3.16 ps | 10 × 10, 1 |

The early stop was also tried at two tolerances, because by attempt 2's readings the charge at cycle 8 lay
0.009 to 0.020 fC from the settled charge, and run 2 above (+0.0549 fC at its check) would then have stopped
at cycle 9. In the CI run of commit f091ae1 it stopped the run at 0.920837 V at cycle 9, the vctrl at which
the development run above settled at -0.0021 fC, and the searches at tt_27c_1v80 went on to a sixth run at
both N and in the settle bench. A run placed 20 ps out of phase reads further from its settled charge at
cycle 8 than those of attempt 2, so the early stop stays at three tolerances, and that CI run was stopped.

## Attempt 4: one fit a corner, and runs at once

The CI run of commit 7ec56b8 on the project's CI machine ended its spec check inside 7,200 s but was stopped
during the planted faults. In the CI run of commit 2028428 here (eight cores) the model, agree and logic
benches each fitted the model again: 1,272 s of CPU for the fit at tt_27c_1v80 in the model bench, 830 to
894 s in each agree run and about 1,500 s of wall time in the logic run, and each planted fault fitted it once
more (the filter-resistor fault reruns the model bench, the search-direction fault the logic bench). The agree
runs' two steps and the logic bench's 67 co-simulations ran one after the other.

Four changes cut the repeated work and the wall time of the longest runs. They leave the simulated circuits
and their runs as they were, except that the agree bench's fit now holds both N.

1. `ammolite/memo.py` keeps the outputs of every fit deck (and of the phase-response bench's decks) for the
   length of one `make signoff`, under a key made of the deck's text, the header's text and the subcircuits
   that the deck reaches in the cells netlist. The model, agree and logic benches fit the same corner from
   the same decks, so each deck is simulated once. A planted fault's run simulates again only the decks that
   reach the cell it changes: the filter-resistor fault reruns the filter, preset and filter-noise decks and
   none of the ring's. The agree bench now fits both N, as the other two do, and prints the N = 10 figures alone.
2. The fit runs its independent parts at once: the tuning runs around the targets in three decks, then both
   phase responses, the delays, the prescaler and the pump. Every tuning run sets each source and starts from
   its own operating point, so it reads the same in whichever deck it lies.
3. The agree bench runs its injection-on and injection-off steps at once, because both start from what the
   balance search found.
4. The logic bench runs its co-simulations four at once, the longest scenarios first.

The development runs of this change at tt_27c_1v80 (model, agree and logic started together, one memo) fitted
the corner in about 8.5 minutes of wall time between them, the three benches sharing the decks, and gave the
fitted values of the CI run of commit 2028428 (band law within 2.65 %, preset fit within 4.23 mV, filter
17.643 kohm, lock vctrl 0.923241 V, beta 0.357506). The logic bench then took 402 s of CPU in all and passed
every case. The agree bench's steps at once gave the same lines as its steps one after the other at
tt_27c_1v80, and took 706 s of wall time against 1,203 s. Its fit of both N
moves delta t at N = 10 from -9.31856 to -9.31695 ps, because the delays deck now holds both dividers, and the
cycles before its step at tt_27c_1v80 spread by 2.51 ps against 2.65 ps, still more than the bench allows. The
model bench at ss_125c_1v71 (its own memo) printed every figure of that CI run but delta_t_ps_n8, 0.0001 ps
lower, because every fit deck now runs beside the phase-response bench's .spiceinit. The jitter estimate at
tt_27c_1v80 took 920 s of CPU, 882 s of it in the kicked ring's one transient.

In the CI run of commit 272d54c the spec check took 5,486 s of wall time against 6,087 s, with the model bench
at tt_27c_1v80 now running its jitter estimate and the logic bench running through (313 s of CPU). The planted
faults' runs read nothing from the memo, because signoff's .spiceinit names the project's root in its
sourcepath and a fault runs in a copy of the project elsewhere, so the faults fitted again and the filter-resistor
fault ran the kicked ring again (about 25 minutes). The key now takes the project's root out of the .spiceinit
and of the deck.
