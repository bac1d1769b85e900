# Loop: corner run at typical over its time on the extracted ring

In the CI run of commit 7314239 the corner bench at tt_27c_1v80, which closes N = 10 and then N = 8 in one run, had not finished after the 60 minutes that signoff/ammolite.toml gives it, so lock_corners, correction_sign_corners and spur_corners had no value there and the three N = 8 rows none at all. Its N = 10 part alone took 2191 s of CPU, against 1462 s on the schematic ring (CI run of commit 05ec211), and the runs at the other corners and the five samples took 1476 to 2463 s for N = 10 alone.

The drawn ring's extraction puts 635 parasitic capacitors and about four times the node capacitance into every loop deck, and merging its parallel fingers (ring-extraction-simulation-time.md) only took back the cost of the extra devices.

## Fix

Two changes close the run within its time. The bench closes the two ratios at typical in two concurrent processes, each in its own folder with one ngspice thread, so that the run takes the time of the longer ratio and not of both (commit 409aee9). And the injection switch grown to three 2 um devices (doc/notes/injpulse-drawn-ring-strength.md) locks the ring from its start within the first 12 cycles of the alignment run, where the weak switch needed the 24-cycle retry, and leaves the balance nearer the first vctrl. In the CI run of commit 9b8b400 the run at tt_27c_1v80 took 1070 s of CPU for N = 10 and 1700 s for N = 8, at the same time, and read 10 cycles in every read cycle at both ratios. The other corners took 973 s (ss_125c_1v71) and 1248 s (ff_m40c_1v89), and the five samples 1067 to 1819 s.
