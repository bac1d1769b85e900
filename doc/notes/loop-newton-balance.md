# Loop: the first Newton balance search wandered near its root

The first Newton search on the filter charge stepped on the mean charge of cycles 10 to 13 of each short run
and took its first step from a gain estimate of twice Icp times (1 - beta) times the lead that vctrl gives
the free-running ring (0.017 fC a cycle per mV at tt_27c_1v80). The measured gain near the balance point was
about 0.1 fC per mV at tt, so the first step overshot by 20 mV. Near the root the runs then read +0.05 and
+0.03 fC half a millivolt apart, a third of the slope measured a few millivolts away, and the search ended
after five runs without reaching 0.01 fC. At ff_m40c_1v89 two runs 1 mV apart read the same -0.085 fC.

A 30-cycle locked run at tt (vctrl 0.848 V, band 15) showed the cause. The charge of each cycle follows the
phase error that the run starts with, which the injection shrinks by about 0.6 a cycle, so cycles 10 to 13
read 0.0163 to 0.0273 fC where the run settled at 0.0295 fC. That bias moves with the start error of each run
and can exceed the change that half a millivolt of vctrl makes.

The search now steps on the value that the cycle charges settle at, from the ratio of their last two changes
(0.0298 fC from cycles 10 to 13 of that run). The first step takes (1 - beta) / beta of the ring's lead in
place of (1 - beta), with beta 0.35, which is within a factor of 2.5 of the gains measured at the three
corners. Why the measured gain is so much larger than twice Icp times the PFD offset that the injection
model predicts was not found. Every later step uses the gain that the last two runs measured.

With a bracket, a search at ff_m40c_1v89 then ran out of runs on the other side: its coarse runs (8 cycles,
then 4 read) put the root between 0.99362 V (+0.016 fC) and 0.99387 V (-0.067 fC), while the final runs,
which read cycles 16 to 25, read +0.053 to +0.082 fC at 0.99362 to 0.99383 V. The charge there settles
later than the coarse runs can see. The final runs now start a bracket of their own, and a gain is taken
only from two runs of the same kind.

In mismatch sample 5 at tt_27c_1v80 the search then ran out of runs between 0.98422 and 0.98479 V. The mean
charge of every coarse run there was negative (-0.05 to -0.18 fC), while the settled values swung between
+0.25 and -0.16 fC: the cycle charges still rose with a ratio near 0.9 between their last steps, and the
extrapolation multiplied the last step by up to nine. The settled value is now extrapolated only where the
last steps shrink by 0.7 or faster, and read as the mean of the later half of the cycles elsewhere.
