# Ring: starving current, tuning pair and their figures over corners

Each stage is starved on both edges, a pfet (105/0.35, 12 fingers) above a 64/0.15 inverter pfet and an
nfet (42/0.35, 8 fingers) below a 32/0.15 inverter nfet. The bias block's ring current (ibias_ring, 5
units of the compensated sum, 27.3 uA at tt_27c_1v80) flows through the diode xdiode, less the preset
side's share of the tuning tail. xcopy feeds three times that current into the nfet line, and xmirrorn
returns it into the pfet line, each line at 36 times its diode in every starving device. The tail
(ibias_tune, one core unit of the beta multiplier, 5.26 uA at tt_27c_1v80) is split into two sinks at
the sources of the low-threshold pair (16/0.5), with xdegen (w = 0.35 um, l = 175 um) between the sources.

## Figures

Scratch transients of the schematic with the bias block's currents and 23 fF extra on each ring node
(build/scratch/ev.py on the cells of commit 8378545, the ring bench's circuit and measurement window).

| corner | band | f at 0.5 / 0.9 / 1.3 V (MHz) | steps of 0.1 V (MHz/V) | fine range | gain about 0.9 V | power |
|---|---|---|---|---|---|---|
| tt_27c_1v80 | 27 | 963 / 1015 / 1067 | 119 to 136 | 10.26 % | 136 MHz/V | 3.86 mW |
| tt_27c_1v80 | 46 | 766 / 808 / 850 | 97 to 110 | 10.45 % | 110 MHz/V | 3.79 mW |
| ss_125c_1v71 | 13 | 975 / 1020 / 1063 | 98 to 115 | 8.63 % | 113 MHz/V | 3.18 mW |
| ss_125c_1v71 | 28 | 774 / 811 / 847 | 81 to 95 | 8.97 % | 93 MHz/V | 3.14 mW |
| ff_m40c_1v89 | 49 | 942 / 998 / 1056 | 119 to 151 | 11.39 % | 150 MHz/V | 4.75 mW |
| ff_m40c_1v89 | 63 | 832 / 882 / 934 | 106 to 135 | 11.54 % | 135 MHz/V | 4.72 mW |
| ss_m40c_1v71 | 9 | 965 / 1009 / 1048 | 68 to 118 | 8.23 % | 116 MHz/V | 2.83 mW |
| ss_m40c_1v71 | 22 | 780 / 817 / 850 | 58 to 99 | 8.51 % | 98 MHz/V | 2.79 mW |
| ff_125c_1v71 | 48 | 955 / 1003 / 1048 | 107 to 121 | 9.30 % | 118 MHz/V | 4.23 mW |
| ff_125c_1v71 | 63 | 843 / 886 / 926 | 96 to 110 | 9.43 % | 106 MHz/V | 4.20 mW |

| corner | code 0 / 63 (MHz) | d ln f / d ln I | ibias_ring, ibias_tune |
|---|---|---|---|
| tt_27c_1v80 | 1502 / 685 | 0.73 | 27.3, 5.26 uA |
| ss_125c_1v71 | 1231 / 543 | 0.61 | 23.6, 5.48 uA |
| ff_m40c_1v89 | 1878 / 888 | 0.83 | 32.0, 5.36 uA |
| ss_m40c_1v71 | 1180 / 497 | 0.63 | 24.9, 3.73 uA |
| ff_125c_1v71 | 1720 / 881 | 0.67 | 31.1, 7.78 uA |

d ln f / d ln I is read with both ideal currents 5 % below and above the bias block's, in the 1.0 GHz
band. The power is that of the ring with its taps at the preset vctrl. The tuning path's pole, read from a
0.1 V step of vctrl (build/scratch/pole.py), is 16.9 MHz at tt_27c_1v80 (band 27) and 13.2 MHz at
ss_125c_1v71 (band 13), where vbp and vbn sit at 0.434 and 1.046 V, and 0.463 and 1.066 V.

The drift bench (signoff sim build/scratch/core.toml drift, tt_27c_1v80, the same cells, 205 s of
ngspice CPU) read s1_margin_pct 3.00 %, with the band's drift between -0.93 and +1.28 %.

## Open points

The gain about 0.9 V at ff_m40c_1v89 sits at the limit of 150 MHz/V and the range at ss_125c_1v71 at
8.6 %. The tail's share rises from 0.17 of the ring current at ff_m40c_1v89 to 0.23 at ss_125c_1v71,
which leaves the range 1.32 times wider at the fast corner, against 1.8 at a fixed share.

Code 0 spreads 1.53:1 between ss_125c_1v71 and ff_m40c_1v89 (1.38:1 in the first cut), because the
falling current, now set by its resistor, is 1.35 times larger at ff_m40c_1v89. Code 63 at
ff_m40c_1v89 (888 MHz) then lies above 800 MHz. The power at tt_27c_1v80 is 3.86 mW, set by the starving current that code 0 needs to
reach 1.0 GHz at ss_125c_1v71 with margin. The node capacitance at code 0 was not measured in this round.
d ln f / d ln I stays between 0.61 and 0.83. Its cause was not isolated in this round.
