# Loop: the ring alone and the loop deck were different mismatch samples

In the first mismatch sample of the corner bench at tt_27c_1v80, the ring alone chose band 15, which ran at
0.9965 GHz at the preset vctrl, and put the start at 0.9244 V. The whole loop then did not injection-lock:
after 24 reference cycles of the alignment run the counted edge still moved by 722 ps over four cycles, and
an earlier version that did not check the lock stopped with cycle counts of 10 and 11. The loop deck's own
ring, run free at 0.9244 V, ran at 1.0452 GHz, 4.5 % fast.

Each deck draws the kit's mismatch for its own device instances, so the ring-alone deck and the loop deck
hold two different samples of the ring and its bias. The ring alone still finds the band and the fine gain,
and the ring inside the loop deck, run free with only the start pulse, the divider in reset and the pump
open, then confirms the band and gives the start. Where it misses N·fref by more than 1.5 %, the next band
towards the target is tried while that comes nearer, and one run at the start corrects it for the curvature
of the tuning. In that sample it chose band 17 (1.0417, 1.0214 and 0.9963 GHz in bands 15 to 17) and a
start of 0.9266 V. The alignment run now also checks that the counted edge holds within 10 ps over its last
four cycles, and runs 24 cycles where it does not, so that a ring out of lock fails with that reason.
