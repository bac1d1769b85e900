# Reset width at the crossings

The overlap of up and dn was the delay of the reset loop, 25 um of res_high_po included, less a lag chain of six inverters with three long nmos devices. The lag chain was about 70 ps longer than the gates of the reset loop at tt_27c_1v80, so the overlap was a resistor delay less a gate delay. That balance held at the named corners only because slow devices come with high resistors there. At the crossings it gave 151.0 ps at ss_m40c_1v71, 174.8 ps with fast cold devices and high resistors, and no pulse at all with slow hot devices and low resistors (`make pump-crossings`, cells of commit 4888dcb).

The overlap can only be made of resistor delay and gate delay. Over the seven corners the resistor moves by about 1.37 between its extremes (the corner's ±14 % and its temperature coefficient) and the gate delays by about 1.85, so the least spread comes from an overlap that is resistor delay alone, with the lag chain cancelling the gates of the reset loop at every corner. The window of 100 to 150 ps allows a ratio of 1.5, so the margin stays small whatever the sizing.

Widths below are reset_width_ps in the order tt_27c_1v80, ss_125c_1v71, ff_m40c_1v89, ss_m40c_1v71, ff_125c_1v71, ff_m40c_1v89 with high R and C, ss_125c_1v71 with low R and C. Attempts 1 and 2 were read from a short deck holding the pfdcp bench's sources, bias and pump with two aligned reference cycles, which gave 129.5 ps at tt_27c_1v80 on the old cell, as the bench does.

| attempt | change | reset width (ps) | result |
|---|---|---|---|
| 1 | lag chain of four short inverters, the first with a 0.42 um nfet, resistor 11 um | 128.6, 146.1, 105.4, 141.0, 120.3, 137.5, 99.3 | below 100 ps with slow hot devices and low resistors. A longer lag brings that corner to the point where the output gate no longer forms a full pulse |
| 2 | resistor moved into the reset gate's pull-down (a falling ramp into a small inverter), into the pull-up of each x2 inverter (a rising ramp into the reset gate), or the stop line given its own small inverter on the delay node | 123.5, 137.9, 104.4, 166.0, 100.1, 129.6, 108.9 for the first; 101.7, 125.3, 78.6, 124.3, 88.5, 101.5, 88.4 for the second at 12 um | the falling ramp depends on the pmos threshold, which is highest at ss and -40 C. The rising ramp into the reset gate's nmos stack follows the devices. The separate stop inverter spread the resistor's corners more (51 ps between ss_125c_1v71 and its low-R crossing, against 42 ps) |
| 3 | attempt 1 with the first lag nfet and the resistor found by a pattern search over 0.42 to 2 um, 0.15 to 0.5 um length and 4 to 20 um of resistor, for the largest distance to the window's edges | 125.68, 147.73, 102.34, 142.29, 114.76, 132.3, 105.9 | met at every corner, with 2.3 ps to the upper edge at ss_125c_1v71 and 2.3 ps to the lower edge at ff_m40c_1v89 (pfdcp bench, `make pump-crossings`, cells of commit 145a4bb) |

Attempt 3 is built: a first lag nfet of 0.5 um, four lag stages with no long devices, and 10.1 um of resistor. The named corners moved from 129.49, 128.93 and 109.66 ps to 125.68, 147.73 and 102.34 ps. With ss devices, 125 C and low resistors the output pulses are short, and the pump's charge gain there is 0.0170 fC/ps, 2.2 times its current, against 1.2 to 1.3 times elsewhere. The linear loop estimate at that crossing is 1.41 MHz at N = 8 and 180 MHz/V, over the 1.0 MHz limit. Its cause was not examined.
