# Loop: the balance was read before the loop had settled

The first balance search measured the net pump charge in reference cycles 4 to 8 of each short run, two cycles
after the loop enable rose. At tt_27c_1v80 it balanced at +0.007 fC per cycle, but the long settle run from that
vctrl read about +0.09 fC per cycle at its end, because the ring's phase and the pump's dump node were still
settling in those early cycles. The short runs now hold ten cycles before the four that are measured, and the
settle bench prints the net charge of its own last ten cycles beside the start residual (+0.009 against
-0.005 fC in the run of commit d818b4f).
