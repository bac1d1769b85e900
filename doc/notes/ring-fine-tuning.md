# Ring: fine range and gain over corners

An nfet on vctrl with a res_high_po resistor at its source sinks the tuning current, (vctrl - vgs)/R. In
the first cut it all went into the pfet diode at ibias_ring, so it was mirrored into both starving lines.
The ring bench then read a fine range of 6.5 % at ss_125c_1v71 and a gain of 192 MHz/V at
ff_m40c_1v89 (limits at least 8 % and at most 150 MHz/V), and the same split on the ring without its wire
estimates read 6.9 % and 188 MHz/V in scratch transients.

## Cause

Two spreads multiply. The resistor is 1.21 times nominal at the slow corner and 0.83 times at the fast
one, and the ring's own gain from its starving current, d ln f / d ln I with the 20 uA at ibias_ring
varied, is 0.62 at ss_125c_1v71, 0.75 at tt_27c_1v80 and 0.84 at ff_m40c_1v89 (scratch transients with an
ideal bias current, build/ringfix). A tuning current that is a fixed fraction of the bias current removes
the first spread only, and still leaves the range 1.36 times wider at the fast corner.

The pfet line alone behaves the other way. 16 uA more through the pfet diode at vbp (20 % of its current)
raised the frequency by 3.6 % at ss_125c_1v71, 3.2 % at tt_27c_1v80 and 2.7 % at ff_m40c_1v89, because the
hot slow pfet starving devices limit the rising edges. Sinking the tuning current from vbp alone, with
the resistor, gave 10.6, 9.1 and 6.3 % (scratch deck t4a), which is the first cut's spread reversed.

## Fix

The tuning current is split between the two nodes by two nfets on vctrl that share the resistor: a
narrow one (w = 0.42 um) into the diode at ibias_ring, and a wide one (w = 8 um, l = 1 um) into vbp.
xmirrorn is narrowed from 6 to 5.2 um, so that the pfet line's current at the preset vctrl stays at about
that of the nfet line, and the ring's power stays at about 1.6 mW at tt_27c_1v80 (1.75 mW in the first cut, with its wire estimates).

## Attempts

| commit or deck | tuning branch | what it gave |
|---|---|---|
| scratch t1 (build/ringfix) | pfet source-coupled pair, tails mirrored from ibias_ring, reference at vdd/2 from two pfet diodes, vctrl side into vbp | No headroom: the kit's pfet needs 1.26 V of vsg at 10 uA (tt_27c_1v80), so the pair's sources sat at the supply and steered only below vctrl = 0.9 V. Range 3.9 % at tt_27c_1v80, flat above 0.9 V. An nfet pair at the same reference turns its vctrl side off below about 0.75 V. |
| a78e22a | xtune w = 0.42 um, l = 4 um into ibias_ring, xtunep w = 8 um, l = 1 um into vbp, xdegen w = 0.35 um, l = 11 um | Ring bench: fine range 8.51, 8.11 and 7.49 % and gain 131, 123 and 116 MHz/V at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89 (build/runs/ringfix_mc, ringfix_ss_125c_1v71, ringfix_ff_m40c_1v89). The fast corner's range missed. |
| 0cea900 | xtune l = 2.5 um, xdegen l = 12 um | Ring bench: fine range 9.19, 8.45 and 8.84 % and gain 137, 124 and 131 MHz/V at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89, power 1.61, 1.48 and 1.80 mW (build/runs/ringfix2_mc, ringfix2_ss_125c_1v71, ringfix2_ff_m40c_1v89). Both rows are met at every corner. |

Scratch sweeps of the final branch in 0.1 V steps, in the bench's 1.0 GHz band at each corner (bands 17,
11 and 29, build/ringfix), found the frequency rising with vctrl from 0.3 to 1.5 V at every corner, though
by less than 0.1 % between 0.3 and 0.5 V, where the tuning nfets are off.

The gain about vctrl = 0.9 V is about 1.2 times the mean slope over 0.5 to 1.3 V at every corner. The
tuning nfets turn on at about 0.55 V, and at the top of the range the wide one leaves saturation, because
vbp sits only about 0.5 V above ground. A range of 9 % would therefore bring the gain to about 140 MHz/V,
and the range and gain cannot both reach 9 % and 130 MHz/V with this branch.
