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

## Drawn ring

After the re-centre of commit 3e0c75f (xdioden 2.4 um, xdiodep 4.2 um, xstarvep 168 um) the ring bench on the
extraction read a fine range of 10.97, 4.77 and 19.68 % and a gain of 140, 67.8 and 190 MHz/V at
tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89 (build/runs/recentre4_ring_C), so the split moved the range the
wrong way over corners.

### Cause

A .dc sweep of the bias section alone (vctrl 0.3 to 1.5 V, 20 uA at ibias_ring, build/scratch/biasdc.py)
found vbp at 0.14 to 0.22 V at every corner. xmirrorn, whose gate sits at vbn = 1.0 V, asks for more
current than the 4.2 um pfet diode gives in saturation, so it runs in triode and holds vbp near ground.
The pfet starving devices are then fully on, and xtunep has only 0.02 to 0.05 V across it. Its current
peaks at about 21 uA near vctrl = 1.0 V and falls above it. xtune works from the 0.13 V at degen with
little degeneration, so its mobility sets its current, which rises over vctrl 0.5 to 1.3 V by 4.8 uA at
tt_27c_1v80, 3.3 uA at ss_125c_1v71 and 6.7 uA at ff_m40c_1v89.

Scratch transients of the extraction with the bias devices replaced (build/scratch/trial.py, the bench's
1.0 GHz band at vctrl 0.5 V, bands 16, 6 and 31) measured which line the ring follows.

| change | ss_125c_1v71 | tt_27c_1v80 | ff_m40c_1v89 |
|---|---|---|---|
| 10 % more at ibias_ring | +2.91 % | +4.96 % | +6.34 % |
| 8 uA more into vbn (10 %) | +3.07 % | +5.18 % | +6.58 % |
| 15 uA more sunk from vbp | +0.33 % | +0.25 % | +0.25 % |

The ring follows the nfet line alone, with a gain d ln f / d ln I of 0.29, 0.50 and 0.63, and the pfet
line gives almost nothing. In the square law a tuning current from vctrl falls from the fast corner to the
slow one, whether the mobility sets it (little degeneration) or the resistor does (res_high_po is 1.21
times nominal at the slow corner and 0.83 times at the fast one). The ring's gain falls the same way, and
a split towards vbp only moves current to a line that does not tune. The two spreads multiply to the
measured 4:1 in fine range.

### Attempts

Scratch variants, on the extraction of commit 3e0c75f with the bias devices replaced (range from vctrl 0.5
to 1.3 V in % of the frequency at 0.9 V, gain from 0.8 and 1.0 V, same bands as above):

| variant | fine range (%), ss / tt / ff | gain (MHz/V), ss / tt / ff |
|---|---|---|
| as committed in 3e0c75f | 4.77 / 10.93 / 19.54 | 67.7 / 140.2 / 190.1 |
| xdiodep 8.4 um | 4.15 / 8.32 / 12.66 | 47.2 / 73.1 / 83.3 |
| xdiodep 16.8 um (band 0 at 1.3 V falls to 1.008 GHz at ss_125c_1v71) | 5.38 / 9.03 / 9.95 | 69.4 / 111.5 / 125.3 |
| xdiodep 8.4 um, xtune 0.84 um (attempt 1) | 6.57 / 14.02 / 23.48 | 75.6 / 123.3 / 135.2 |
| xdiodep 8.4 um, xtune 1.26 um | 8.54 / 18.47 / 33.38 | 102.5 / 172.8 / 186.8 |
| xdiodep 10.5 um, xtune 1.26 um | 8.05 / 16.68 / 27.37 | 86.4 / 136.2 / 176.2 |
| attempt 1 with xtune 1.26 um and xdegen in res_xhigh_po, l = 1 um | 8.17 / not run / 31.89 | 93.4 / not run / 158.7 |
| attempt 1 with xtune 1.47 um and xtunep 40 um | 9.31 / 20.13 / 37.07 | 108.5 / 174.7 / 152.3 |
| attempt 1 with xtunep moved from degen to a stack on a 4 um diode, into ibias_ring (xtune then undegenerated) | 9.71 / 20.34 / 38.38 | 162.1 / 359.9 / 687.0 |

A wider pfet diode lifts vbp, so that the pfet line starves, and narrows the spread, but it slows band 0
at ss_125c_1v71 by up to 8 %. res_xhigh_po, whose resistance falls with temperature (tc1 about -2.5e-3/K),
and a wider xtunep move the split a little towards the slow corner. On every variant the gain at
tt_27c_1v80 or ff_m40c_1v89 was at least 18.6 MHz/V for each % of fine range at ss_125c_1v71, while the
limits (150 MHz/V, 8 %) allow 18.75. A fine range of 8 % at ss_125c_1v71 therefore brings the gain to
about 150 MHz/V at another corner, and this branch cannot meet both rows with margin. The variant of
attempt 1 meets the gain row with 14 MHz/V to spare and gives the most fine range at ss_125c_1v71 for it.

Attempt 1 was run on the extraction with `signoff sim signoff/ammolite.toml ring --corner C --samples 0
--out build/runs/tune_ring_C -j 1` and `signoff sim signoff/ring.toml drawn --corner C --out
build/runs/tune_drawn_C -j 1`, after `make layout extracted`.

| commit | change | corner | fine range (%) | gain (MHz/V) | band_800 inside / overlap (%) | band_1000 inside / overlap (%) | extraction margin 800 / 1000 (%) | power (mW) | drawn span margin (%) | CPU (s), ring / drawn |
|---|---|---|---|---|---|---|---|---|---|---|
| 8e83112 | xdiodep 4.2 to 8.4 um (6 fingers), xtune 0.42 to 0.84 um (2 fingers) | tt_27c_1v80 | 14.06 | 128.3 | 2.84 / 10.90 | 1.11 / 9.33 | 2.42 / 4.29 | 4.11 | 26.52 | 253 / 92 |
| 8e83112 | | ss_125c_1v71 | 6.47 | 75.6 | 1.59 / 5.59 | 1.97 / 4.46 | 1.59 / -17.35 | 3.40 | 9.23 | 228 / 88 |
| 8e83112 | | ff_m40c_1v89 | 23.42 | 135.9 | 4.28 / 23.14 | 4.17 / 22.30 | 5.01 / 3.42 | 4.84 | 11.57 | 271 / 107 |

Under mismatch (`--samples 8` at tt_27c_1v80, run tune_ring_mc, 200 to 219 CPU s a sample)
band_800_overlap_mismatch reads 11.10 % at its least (sample 1) and band_1000_overlap_mismatch 8.64 %
(sample 2), limit at least 3 %, with every neighbour in order. On the bias of attempt 1 the .dc sweep
finds vbp at 0.24 to 0.39 V, and the ring's gain from the nfet line (10 % more at ibias_ring) is 0.30,
0.51 and 0.67 at ss_125c_1v71, tt_27c_1v80 and ff_m40c_1v89, while 15 uA more from vbp moves it by 0.53 to
0.54 %.

The 1.0 GHz band's extraction margin at ss_125c_1v71 is set by the span, not by the fine range. With 0.3
C0 more on each node, band 0 runs at 0.80 GHz at vctrl = 0.9 V and 0.84 GHz at 1.3 V
(build/runs/tune_ring_ss_125c_1v71), so no band comes within 16 % of 1.0 GHz, and a fine range that the
gain row allows cannot close it. The ring would need to run about 20 % faster at ss_125c_1v71.

The ring's power is mostly the charge of its nodes. Three nodes of C0 = 237 fF swinging 1.8 V at 1.0 GHz
take 2.3 mW, and the taps and the crowbar current of the wide stages add the rest. The tuning branch takes
under 0.1 mW, so no split reaches the 3.0 mW budget, which needs less capacitance on the ring nodes.

### Open

The fine range at ss_125c_1v71 (6.5 %) and the 1.0 GHz band's extraction margin there (-17.4 %) are
missed. The candidate fixes are a tuning current that rises with temperature, such as an nfet stacked on a
diode in weak inversion (its current from vctrl 0.5 to 1.3 V rose 4 times more at ss_125c_1v71 than at
ff_m40c_1v89 in a .dc sweep, but it turns on only above about 1.1 V), and a pfet line that starves, so that
the ring's gain from both lines spreads less. Both change the span and need the band rows run again.
