# Loop: the read cycles ran at 20 ps

The corner and settle benches meant to read their last cycles at 5 ps time points, 200 a cycle at 1.0 GHz,
from a pulse source that was to set a breakpoint every 5 ps. Its pulse width was zero, and ngspice sets no
breakpoints for such a pulse, so every loop run stepped at the 20 ps maximum step throughout. The saved runs
show it: the final run at N = 8 of the profile at tt_27c_1v80 (commit 4a8b48e) holds 518 time points in each
of its ten read cycles, as in the cycles before them. A deck of a resistor, a capacitor and that source gives
517 points over 10 ns with or without it. The readings compared in doc/notes/loop-step-noise.md and the
remark that 5 ps points change a cycle's charge by less than 0.0002 fC were therefore both made at 20 ps.

At 20 ps the ring runs measurably off its converged frequency, and the net charge of a cycle carries an error
that jumps with small changes of the run. The profile's N = 8 decks at tt_27c_1v80 (band 32, twelve cycles,
the same timing) were rerun with only the maximum step changed:

| maximum step | charge at 1.00479 V | charge at 1.00515 V | counted edge after the reference | correction | spur |
|---|---|---|---|---|---|
| 20 ps | -0.016 fC | -0.058 fC | 79.1 ps | -5.6 ps | -38.1 dBc |
| 10 ps | -0.043 fC | -0.054 fC | 64.8 ps | -11.3 ps | -36.6 dBc |
| 5 ps | -0.057 fC | -0.065 fC | 61.4 ps | -12.6 ps | -36.2 dBc |

The charge, the edge and the correction are those of the twelfth cycle, the spur that of the last six, and
the last three columns are at 1.00479 V. Between the two vctrl
values the 5 ps runs differ by 0.0075 fC, the slope of -21 fC/V that runs a few millivolts apart show, while
the 20 ps runs differ by 0.042 fC, twice the balance tolerance. The edge converges as the square of the step
(14.3 ps from 20 to 10 ps, 3.4 ps from 10 to 5 ps), so about 1 ps of it and 0.4 ps of the correction are left
at 5 ps. The ring at 20 ps runs about 0.07 % slow against 5 ps, so the balance point moves: at N = 10 the
profile's balance of 0.86671 V reads -0.098 fC a cycle at 5 ps, and the 5 ps balance lies at 0.85599 V. At
their own balance points the two steps give similar figures (N = 10: correction +0.23 and -0.21 ps, spur -42.3
and -42.0 dBc; N = 8: -5.62 and -6.43 ps, -38.1 and -37.9 dBc).

## Fix

Every balance run of the corner and settle benches now runs at a 5 ps maximum step from its start, and the
pulse source is gone. ngspice keeps one maximum step for a whole transient, and a breakpoint grid would cut
the integration to backward Euler after every breakpoint, so the step cannot be made finer for the read cycles
alone. A run switched from 20 ps to 5 ps would also start its read with the counted edge 18 to 28 ps away from
where it locks at 5 ps, as far as the start error itself. A cycle at 5 ps costs 15 to 23 s of CPU against 5 s
at 20 ps, so the runs now pause and stop as soon as they have shown what the search needs
(doc/notes/loop-cpu-budget.md). The alignment runs and the ring-alone runs stay at 20 and 16.7 ps, because they
only place the runs, and the loop deck's free-running ring that gives the start runs at 5 ps.
