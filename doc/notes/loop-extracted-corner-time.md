# Loop: corner run at typical over its time on the extracted ring

In the CI run of commit 7314239 the corner bench at tt_27c_1v80, which closes N = 10 and then N = 8 in one run, had not finished after the 60 minutes that signoff/ammolite.toml gives it, so lock_corners, correction_sign_corners and spur_corners had no value there and the three N = 8 rows none at all. Its N = 10 part alone took 2191 s of CPU, against 1462 s on the schematic ring (CI run of commit 05ec211), and the runs at the other corners and the five samples took 1476 to 2463 s for N = 10 alone.

The drawn ring's extraction puts 635 parasitic capacitors and about four times the node capacitance into every loop deck, and merging its parallel fingers (ring-extraction-simulation-time.md) only took back the cost of the extra devices.

Not mended yet. Splitting N = 8 into a run of its own, or a longer time for the bench once the CPU plan allows it, is the fix; the rows are open with this reason.
