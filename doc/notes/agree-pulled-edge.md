# Agree: the phase was read on the wrong edge of each cycle

The first agree runs read each cycle's phase on the first clk_out edge after the reference edge. At
tt_27c_1v80 that edge is the buffered copy of the ring edge before the injection pulse, because clk_out
follows the divider tap (out_div) by about 0.6 ns. The transistor series therefore ran one cycle behind the
model's: the first cycle after the 50 ps step read -49.6 ps where the model, whose counted edge comes after
the pulse's correction, read -34.9 ps. Both series then decayed by about 0.7 a cycle, and taken as a
percentage of its own peak a geometric decay looks the same one cycle later, so the injection-on part read
2.8 % and hid the lag.

Reading out_div instead showed a second effect. The out_div edge that rises during the pulse (about 120 ps
after the pulse starts) moved by only 5 ps of the 50 ps step in the first cycle, while the next edge, a ring
period later, moved by 14.5 ps. The edge inside the pulse carries only part of the correction, which the
ring completes within the same period.

Each cycle is now read on the first out_div edge after the injection pulse ends (inj falling), and every N-th
edge after it, so that the series holds the whole correction as the model's does. The same run then read
-35.4 ps in the first cycle against the model's -34.9 ps, and the injection-on part 2.6 %.
