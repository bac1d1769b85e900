# Model: the pump fit's breakpoint grid moved the charge gain by up to 1.6 %

The model's pump curve came from one transient of the PFD and pump with a PWL source that toggled every 4 ps from
50 ps before to 1.3 ns after each pair of refd and fb edges, at a 50 ps maximum step elsewhere
(doc/notes/model-pump-window.md). Every corner of that PWL is a breakpoint, and ngspice takes the step after
each one by backward Euler, at most a tenth of the breakpoint spacing long, so over the pulses the integration
restarted at first order every 4 ps. The earlier check against a 2 ps grid compared one grid with another.

The same deck was rerun with the grid removed and the step set by the deck's maximum step alone
(`tran S stop 0 S`), by `python3 scripts/pump_step.py HEADER NETLIST VDD FOLDER --steps ...` on the netlist of
the model bench's run at tt_27c_1v80 (commit f350736, run fits_model_tt_before) and the header of each corner.
A 4 ps maximum step fails at tt_27c_1v80 with a time step too small on vhold's branch at 46 ns, where both
clocks fall, with a 1 ps or a 4 ps print step alike. A 3 ps step runs there, and 2 ps and 1 ps run at all three
corners. The charge gain is the slope of the curve's segment that holds the balance (-5 to 0 ps at every corner),
as the model bench prints it.

| corner | run | charge gain (fC/ps) | balance (ps) | CPU (s) |
|---|---|---|---|---|
| tt_27c_1v80 | 4 ps breakpoint grid | 0.005898 | -4.396 | 15.0 |
| tt_27c_1v80 | 3 ps maximum step | 0.005903 | -4.490 | 23.6 |
| tt_27c_1v80 | 2 ps maximum step | 0.005866 | -4.514 | 29.6 |
| tt_27c_1v80 | 1 ps maximum step | 0.005873 | -4.480 | 60.4 |
| ss_125c_1v71 | 4 ps breakpoint grid | 0.007444 | -3.579 | 14.4 |
| ss_125c_1v71 | 2 ps maximum step | 0.007345 | -3.658 | 33.9 |
| ss_125c_1v71 | 1 ps maximum step | 0.007350 | -3.652 | 66.5 |
| ff_m40c_1v89 | 4 ps breakpoint grid | 0.005920 | -1.417 | 12.9 |
| ff_m40c_1v89 | 2 ps maximum step | 0.005840 | -1.483 | 29.1 |
| ff_m40c_1v89 | 1 ps maximum step | 0.005861 | -1.451 | 61.0 |

A 0.5 ps run at ff_m40c_1v89 (`--no-grid --steps 0.5e-12`, 120.5 s) read 0.005860 fC/ps and -1.427 ps, within
0.02 % and 0.03 ps of the 1 ps run, so the 1 ps runs serve as the reference. Against them the grid reads the
gain 0.42, 1.29 and 1.00 % high (tt, ss, ff) and the balance 0.08, 0.07 and 0.03 ps less negative, and its
charge at any one offset differs by at most 0.0006, 0.0013 and 0.0007 fC. The 2 ps runs lie within 0.12, 0.07
and 0.36 % of the 1 ps gain and 0.03 ps of its balance, with every charge within 0.0004 fC. The balance moves
delta_t by less than 0.1 ps, far inside 0.5 ps, but the gain error reaches 1 % at two corners, which is more
than the fit should add to the loop figures.

At the crossings (the corners of build/pump_crossings/crossings.toml, the same netlist) the grid read the gain
0.79 % high at ss_m40c_1v71 (0.004121 against 0.004088 fC/ps at 2 ps), 1.58 % low at ff_125c_1v71 (0.009423
against 0.009574) and 0.76 % high at ff_m40c_1v89 with high R and C, with the balance within 0.13 ps. The 2 ps
run completed at all four crossings. At ss_125c_1v71 with low R and C neither run has a pump pulse (every cycle
reads +0.00013 fC), the PFD reset failure that the crossing record already lists, so the fit fails there with or
without the grid.

## Fix

The pump run now has no breakpoint grid and steps at most 2 ps throughout (PUMP_STEP in ammolite/fits.py). It
costs about 30 s of CPU a corner against 13 to 15 s, in the model and agree benches alike. The check that every
pump pulse lay inside the grid's windows is gone with the grid, and the fit now fails if the run ends before its
last cycle.

The model bench at tt_27c_1v80 (`signoff sim signoff/ammolite.toml model --corner tt_27c_1v80 --samples 0 -j 1`)
on commit f350736 (run fits_model_tt_before) and with the change (run fits_model_tt) printed these figures
differently, and every other figure alike:

| figure | breakpoint grid | 2 ps maximum step |
|---|---|---|
| charge_gain_fc_per_ps | 0.0058975 | 0.0058656 |
| delta_t_ps, N = 10 / 8 | -17.533 / -22.222 | -17.652 / -22.341 |
| phase_margin_deg | 51.394 | 51.553 |
| tracking_bw_mhz | 0.90809 | 0.89531 |
| crossover_mhz | 0.56587 | 0.55864 |
| phase_margin_lock_deg | 65.657 | 65.739 |
| pump run CPU (s) | 13.3 | 30.7 |
| fit_cpu_s | 271.5 | 285.7 |
| cpu_s | 335.8 | 349.5 |

The bandwidth moves more than the gain at the balance, because the widest case takes the slope of the 0 to 5 ps
segment, which fell by 1.1 %. The same command at ss_125c_1v71 and ff_m40c_1v89, on a copy of commit f350736
(runs fits_model_C_before) and with the change (runs fits_model_C), printed:

| figure | ss, grid | ss, 2 ps step | ff, grid | ff, 2 ps step |
|---|---|---|---|---|
| charge_gain_fc_per_ps | 0.0074445 | 0.0073451 | 0.0059198 | 0.0058399 |
| delta_t_ps, N = 10 / 8 | 37.509 / 8.463 | 37.430 / 8.384 | -40.656 / -42.113 | -40.722 / -42.179 |
| phase_margin_deg | 59.081 | 59.316 | 39.643 | 39.846 |
| tracking_bw_mhz | 0.46124 | 0.45943 | 1.52625 | 1.52614 |
| crossover_mhz | 0.30085 | 0.29983 | 0.93744 | 0.93737 |
| phase_margin_lock_deg | 65.134 | 65.287 | 63.422 | 63.568 |
| pump run CPU (s) | 15.4 | 34.6 | 13.2 | 31.9 |
| cpu_s | 344.8 | 371.5 | 359.8 | 376.7 |

Every other figure printed alike. phase_margin_deg at ff_m40c_1v89 stays under its 50° (a row already pending).

The agree bench was not rerun at any corner. A change of about 1 % in the charge gain scales the model's loop
gain alike, against the 20 % that model_agreement allows.
