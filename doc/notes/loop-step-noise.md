# Loop: the correction wandered by a picosecond at a 20 ps step

In the first settle run at tt_27c_1v80 the injection's correction, read cycle by cycle from clk_out, settled
within 12 reference cycles but then changed by up to 3 ps from one cycle to the next, so the stop rule of
0.5 ps for 20 cycles never held. Two causes were found. Edge times were interpolated linearly between samples
20 ps apart on edges of about 80 ps, and the simulation itself carries about a picosecond of timing noise at
that step. Edge times now come from a cubic through the four samples around each crossing, and the time
points are forced to 5 ps over the whole window that the stop rule reads, where the same run changed by less
than 0.5 ps a cycle.

The forced 5 ps time points never took effect: the pulse source that was to set them had zero width, and
ngspice sets no breakpoints for such a pulse, so the runs above and every loop run until the bench of commit
ae38dbf stepped at 20 ps throughout (loop-read-step.md). The quiet cycles were read at 20 ps with the cubic
edge times. Every balance and settle run now steps at 5 ps from its start.
