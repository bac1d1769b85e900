# Ring: x11 to x00 band steps vanish under mismatch

In the ring bench's mismatch run at tt_27c_1v80, sample 5 gave overlap_800_pct = -10.1 %, because code 28 ran 0.02 % faster than code 27 at vctrl = 0.5 V (761.29 against 761.11 MHz) and only 0.05 % slower at 1.3 V. Samples 1 to 4 gave 7.1 to 7.8 % at 800 MHz and 6.3 to 6.8 % at 1.0 GHz. The divided bits 0 and 1 together weigh about 0.8 of a bit-2 unit at nominal, so the step at every code ending in 11 is only about 0.2 of a unit, and the plate capacitance of the divided cells, which depends on the keeper's vt through the plate voltage, moves that by as much. At ff_m40c_1v89 the step from code 39 to 40 is also only 0.15 % at nominal. This is not fixed. Lightening the divided cells to about 0.22 and 0.44 of a unit (a larger divider MIM to vss) would leave about 1.4 LSB at those steps, at the cost of a larger step there, which the 9 % fine range covers.
