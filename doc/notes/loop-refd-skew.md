# Loop: the refd skew point found no balance

The R1 sweep of the review (`make corner-skew`, bench code of commit 819a7aa, cells of commit 5797a74) found no
balance with refd skewed by +20.8 ps: the Newton search of that code stopped after six runs between -0.093 and
+0.085 fC, because it had no bracket and its steps did not close in on the root. The search has since kept a
bracket by regula falsi with Illinois halving, and its first step follows the first run's edge lead along the
tuning curve (doc/notes/loop-cpu-budget.md, attempt 1).

The point was rerun with `scripts/corner_sweep.py skew` on the cells and bench code of commit 8d0761a, with the
header and cells of a corner-bench run at tt_27c_1v80 (`build/runs/cpu_lead_tt`), band 14 and N = 10. With
those cells refd lies 1015 ps behind ref, and the loads of the Makefile target skew it further than before
(`calibrate`: 0.3 um +9.45 ps, 0.75 um +20.13 ps, 1.0 um +26.24 ps, 1.55 um +41.28 ps). A 0.78 um load gives
+20.86 ps and was run as the R1 point, and 1.55 um as a second one. The unskewed point is the corner run of
the same code and cells.

| skew | vctrl | correction | beta (decay) | delta t | spur | balance runs | residual | CPU |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.85461 V | +1.00 ps | 0.401 | +1.49 ps | -41.94 dBc | 2 | +0.0171 fC | 388 s |
| +20.86 ps | 0.83682 V | +16.39 ps | 0.408 | +23.73 ps | -34.61 dBc | 1 | +0.0006 fC | 305 s |
| +41.28 ps | 0.81268 V | +36.90 ps | 0.493 | +38.01 ps | -28.34 dBc | 3 | -0.0067 fC | 458 s |

Every read cycle counts 10 and the correction sign is 1 at every point. The +20.86 ps point balanced on its
first run, at the start that the ring alone gives. The correction moves by 0.74 ps per ps of skew up to
+20.86 ps, 10 % above beta / (1 - beta) = 0.67 of the unskewed run, and by 1.00 ps per ps beyond, where beta
rises to 0.49 with the larger correction. At +20.86 ps delta t reads +23.7 ps against the 15 ps budget, and
the spur holds the -30 dBc limit with 4.6 dB to spare. At +41.28 ps the spur misses the limit by 1.7 dB.
