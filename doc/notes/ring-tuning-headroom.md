# Ring: the tuning pair could not sink from the starving diode

The proposal joins the vctrl side's drain of the low-threshold tuning pair to the pfet diode that sets
vbp. With both edges starved at about 100 times the diode current, that diode node sits near 0.4 V at
tt_27c_1v80, while the source of the vctrl-side nfet rises to about 0.9 V at vctrl = 1.3 V. The nfet then
had no drain-source voltage above about 1.0 V, and scratch transients of the ring (build/scratch, schematic,
ideal 25 uA and 5 uA, code 0, 23 fF extra on each node) read a curve that flattened above 1.0 V.

## Fix

The vctrl side's drain goes to vdd and the preset side's drain to a pfet diode (xpresetdiode), whose 1:1
copy (xpresetcopy) returns that current into ibias_ring. The starving diode then carries ibias_ring less
the preset side's share of ibias_tune, which rises with vctrl, and every drain keeps its headroom. The same
scratch transients then read a straight curve: every 0.1 V step between 165 and 180 MHz/V at tt_27c_1v80
and between 106 and 120 MHz/V at ss_125c_1v71 at code 0 (1.45 and 1.31 GHz), a fine range of 9.7 and 7.1 %.
