# Agree: the injection-off run did not start at the ring's free-running lock

The injection-off run is meant to start with the ring running free at 1.0 GHz. Its vctrl comes from the
balance runs, in which the ring's drift is read from the output periods that the injection disturbs least
(the eight of ten that lie nearest their median), and a straight line through drift against vctrl gives the
vctrl of zero drift. At tt_27c_1v80 that gave 0.98246 V, where the same reading in the injection-off run's
cycles before the step, still under injection, showed -0.79 ps a cycle (the ring ahead). With injection off
for three cycles at the same vctrl the counted edge fell behind by 2.45 ps a cycle instead.

In the injection-locked cycles of the step run at the balance vctrl (0.98441 V) the out_div periods after
each pulse read 1006.9, 998.6, 999.9, 998.7, 999.7, 1000.5, 1000.4, 999.1, 1000.6 and 995.7 ps, the same in
every cycle to 0.05 ps. The eight periods away from the pulse average about 0.6 ps shorter than the ring's
free-running period with injection off, so under injection the ring runs faster over the whole cycle, not
only next to the pulse. The cause was not found. The injection pulse generator's replica stages sit on the
ring's bias lines and are one candidate. The model's ring runs at the same frequency with injection on or
off.

A start error of 0.5 ps a cycle changes the normalised injection-off response by about 1.3 % in the model,
so the first comparison mixed a frequency error into the transistor response only. Injection now ends midway
through the cycle before the three settled cycles, so that those cycles show the drift that is left, and the
model is started at the vctrl at which its own settled cycles show the same slope. That slope also holds the
phase that the pump's proportional path adds in each cycle from the offset that injection lock left, which
is why the model is matched on the slope and not on its ring's drift alone. Both loops then start from the
same phase ramp, which over the 28 cycles after the step at tt_27c_1v80 is about 70 ps against the 1 ns
step.
