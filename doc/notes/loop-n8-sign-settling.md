# Loop: the start error was still in the read cycles at N = 8

The first corner run at N = 8 (tt_27c_1v80, band 26) read correction_sign_n8 = 0. In the first three of its
ten read cycles the correction was -0.66, -0.33 and -0.00 ps while the ring, running free, lost +0.91, +0.86
and +0.80 ps against the reference, and from the fourth cycle on both were positive and met at +0.66 ps.

Every locked run starts 40 ps out of phase, so that beta can be read from the decay. After the eight cycles
before the read cycles about 2 ps of that error was left, and its removal added about 0.65 ps to the
correction. At N = 10 the correction is -4 ps and kept its sign, but at N = 8 the settled correction is only
0.66 ps. The final run of the balance search now has eight more cycles before its ten read cycles, which
leaves about 0.1 ps of the start error there.
