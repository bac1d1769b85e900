# Ring: the bias lines' decoupling put a slow pole into the tuning path

The tuning current reaches the ring through the pfet diode at ibias_ring and both starving lines. In the
first cut each line carried a 5.3 pF MOS capacitor, and vbp was fed through an 11 kohm resistor, so the
path from vctrl to the frequency had a pole near 2.7 MHz, while the tracking loop crosses over near
0.3 MHz and its model treats the tuning as static. A scratch transient with a 0.1 V step of vctrl (0.9 to
1.0 V at 60 ns, band 32, tt_27c_1v80, bias block, build/scratch/pole.py) read the frequency at 63 % of its
step after 49 ns (about 3.2 MHz) with 0.9 pF capacitors and starving devices of 100/0.5 and 42/0.5 at a
100:1 ratio, whose gates alone put about 2 pF on vbp.

## Fix

The lines carry no decoupling capacitor. They are held by the starving devices' own gates (about 1 pF on
vbp and 0.4 pF on vbn), and those devices are shorter (l = 0.35 um) for the same width-to-length ratio,
which halves their gate area. The line diodes run at 36:1 and carry three times the current of the
diode at ibias_ring (xcopy), about 70 uA at the preset at tt_27c_1v80, so their transconductance drives the
lines faster. The bias block's ring current cannot rise instead, because the bias bench counts its output
currents in the block's power (row bias_power, at most 0.15 mW), and 14 units of ring current read
0.235 mW there and missed the slow-ramp start as well, with the bench's 4/1 load out of headroom.

| ring | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| 0.9 pF capacitors, 100:1, l = 0.5 um | 3.2 MHz | | |
| no capacitor, 50:1, l = 0.35 um | 15.2 MHz | 12.4 MHz | 17.3 MHz |
| no capacitor, 36:1 from 68 uA at the diode, l = 0.35 um | | 15.9 MHz | |

Each figure is 1/(2 pi t63), with t63 the time from the step of vctrl to 63 % of the frequency's step,
averaged over three cycles, in the 1.0 GHz band. Note that the starving devices at l = 0.35 um carry more
flicker noise than at 0.5 um.
