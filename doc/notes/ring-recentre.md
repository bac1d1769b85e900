# Ring: band span re-centred on the extraction

The first drawn ring (layout of commit f3d7a9d) carried about 80 fF of wiring on each ring node against the 8 fF that the schematic had estimated. On its extraction band 0 at vctrl = 1.3 V ran at 0.715, 0.623 and 0.857 GHz and band 63 at 0.5 V at 0.350, 0.294 and 0.445 GHz at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89, so no band reached 1.0 GHz and drawn_span read -28.5, -37.7 and -14.3 %.

## Cause

The wiring is fixed capacitance, which both slows band 0 and shrinks the ratio of band 0 to band 63. Doubling the starving current alone (scratch transients of build/recentre, 40 uA at ibias_ring) brought band 0 at ss_125c_1v71 only to 0.855 GHz and band 63 at ff_m40c_1v89 to 0.756 GHz. The ring's frequency does not follow its current alike at the two ends of the span. From 40 to 60 uA, band 0 at ss_125c_1v71 rose as the current to the power 0.35 and band 63 at ff_m40c_1v89 as the power 0.75, so more current alone widens the spread between the corners faster than it lifts the slow corner. The stages set the spread as well. Doubling the inverters (16 um and 8 um) raised band 0 at ss_125c_1v71 by 7 to 10 % and band 63 at ff_m40c_1v89 by only 2 to 3 %. Starving pfets 1.4 times wider raised them by 8 and 5 %, and starving nfets 1.4 times wider by 10 and 24 %, so band 63 at ff_m40c_1v89 follows the nfet line and band 0 at ss_125c_1v71 both lines.

## Fix

| part | before | now | why |
|---|---|---|---|
| xdioden | 6 um | 2.4 um | nfet starving line 20 times its diode, 2.5 times the current |
| xdiodep | 10.5 um | 4.2 um | xmirrorn already carries 2.5 times its current from vbn, and the stage pfets now mirror the diode 40 times in place of 8 |
| xstarvep | 84 um, 14 fingers | 168 um, 28 fingers | 40 times its diode, which lifts band 0 at ss_125c_1v71 more than band 63 at ff_m40c_1v89 |
| xp, xn | 16 um and 8 um | 32 um and 16 um | lifts band 0 at ss_125c_1v71 more than band 63 at ff_m40c_1v89 |
| xtunep | 8 um | 20 um | carries 2.5 times the tuning current |
| xdegen | 12 um long | 4.8 um long | sets 2.5 times the tuning current |
| MIM unit | 2 um x 2 um | 2 um x 4 um | the bank's step against the fixed capacitance |
| xfixed1 to xfixed3 | one unit a node | removed | not needed |

xtune keeps its size, because its current already feeds the diode at ibias_ring and is mirrored with the rest. Bits 0 and 1 keep the dividers of three and six units, now of the larger unit. The replica copies in cells/injpulse.spice follow the stage and bank. The wiring on each ring node rose from 80.6 fF to 105 fF (`python3 scripts/node_caps.py build/extracted/ring.spice ring1 ring2 ring3`), because of the longer MIM units and the doubled inverters. No wiring was shortened.

## Attempts

Scratch transients (build/recentre2/run2.py) ran the extracted cells of commit f3d7a9d with the drawn bench's loads, no fixed node MIM, the bank's MIMs scaled in area, the stage inverters scaled in width and a larger current at ibias_ring. Their tuning branch was not scaled with the current, so their fine range was narrower than in the committed ring.

| bank area | ibias_ring (uA) | inverters | band 0 at 1.3 V, ss_125c_1v71 (GHz) | band 63 at 0.5 V, ff_m40c_1v89 (GHz) |
|---|---|---|---|---|
| 1.44 | 40 | 1 | 0.797 | 0.607 |
| 1.44 | 40 | 0.5 | 0.565 | 0.474 |
| 1.44 | 40 | 2 | 0.866 | 0.620 |
| 1.44 | 40 | 3 | 0.800 | not run |
| 1.96 | 40 | 1 | 0.742 | 0.494 |
| 1.96 | 40 | 2 | 0.813 | 0.510 |
| 1.96 | 60 | 2 | 0.938 | 0.691 |
| 2.56 | 50 | 1 | 0.727 | 0.471 |
| 2.56 | 60 | 2 | 0.881 | 0.578 |
| 1.0 | 40 | 2 | 0.922 | 0.762 |
| 1.21 | 50 | 2 | 0.973 | 0.811 |

The same transients on the extraction of commit e864aa5 (build/recentre2/run3.py and run4.py) lengthened the MIM units from 2.4 to 4 um and then widened the starving devices in the extracted stages.

| change on the extraction of e864aa5 | band 0, ss_125c_1v71 (GHz) | band 63, ff_m40c_1v89 (GHz) |
|---|---|---|
| none | 1.061 | not run |
| units 4 um long | 0.971 | 0.683 |
| units 3.6 um long | not run | 0.726 |
| units 4 um long, starving pfets 1.4 times wider | 1.051 | 0.720 |
| units 4 um long, starving nfets 1.4 times wider | 1.070 | 0.850 |
| units 4 um long, both 1.2 times wider | 1.079 | 0.804 |

The committed states were run with `signoff sim signoff/ring.toml drawn --corner C --out build/runs/NAME_C -j 1`, with up to three other ngspice runs on the machine.

| commit | change | fastest band (GHz), tt / ss / ff | slowest band (GHz), tt / ss / ff | span_margin_pct, tt / ss / ff | runs |
|---|---|---|---|---|---|
| e864aa5 | diodes 2.4 and 4.2 um, tuning branch 2.5 times, inverters doubled, units 2 um x 2.4 um, no fixed MIM | 1.323 / 1.061 / 1.686 | 0.727 / 0.582 / 0.898 | 9.18 / 6.12 / -12.29 | recentre_C |
| d7b5753 | units 2 um x 4 um, xdiodep 2.8 um | 1.226 / 0.975 / 1.584 | 0.549 / 0.441 / 0.682 | 22.60 / -2.53 / 14.71 | recentre2_C |
| 09864f1 | xdiodep back to 4.2 um, xstarvep 126 um | 1.298 / 1.051 / 1.622 | 0.584 / 0.479 / 0.712 | 26.95 / 5.11 / 11.05 | recentre3_C |
| 3e0c75f | xstarvep 168 um | 1.349 / 1.102 / 1.666 | 0.609 / 0.505 / 0.734 | 23.93 / 10.18 / 8.24 | recentre4_C |

In commit d7b5753 the narrower pfet diode gave the fast bands at ss_125c_1v71 almost nothing (0.975 GHz against 0.971 GHz in the scratch run without it). A likely cause, not checked in a run, is that it carries its current at a larger gate voltage and leaves xmirrorn and xtunep little drain voltage at vbp. The wider starving pfets of commit 09864f1 raise the stage current with the diode unchanged.

## Ring bench on the extraction

`signoff sim signoff/ammolite.toml ring --corner C --samples 0 --out build/runs/NAME -j 1` after `make extracted`, figures in % unless marked.

| commit, corner | band_800 inside / overlap | band_1000 inside / overlap | fine range | fine gain (MHz/V) | extraction margin 800 / 1000 | power (mW) | CPU (s) | run |
|---|---|---|---|---|---|---|---|---|
| e864aa5, tt_27c_1v80 | 2.08 / 9.01 | 2.58 / 8.44 | 9.55 | 124.3 | 2.07 / 1.78 | 3.70 | 310 | log build/recentre2/ring_tt.log, folder since reused |
| 09864f1, tt_27c_1v80 | 3.68 / 7.07 | 2.29 / 5.88 | 10.61 | 137.5 | 2.51 / -0.19 | 3.96 | 332 | recentre_ring_tt_27c_1v80 |
| 09864f1, ss_125c_1v71 | not measured | not measured | not measured | not measured | not measured | not measured | | recentre_ring_ss_125c_1v71 |
| 09864f1, ff_m40c_1v89 | 3.02 / 18.67 | 2.25 / 18.40 | 19.41 | 190.3 | 2.08 / 1.68 | 4.75 | 389 | recentre_ring_ff_m40c_1v89 |
| 3e0c75f, tt_27c_1v80 | 1.84 / 10.28 | 2.91 / 6.54 | 10.97 | 140.2 | 3.00 / 3.69 | 4.07 | 375 | recentre4_ring_tt_27c_1v80 |
| 3e0c75f, ss_125c_1v71 | 1.90 / 3.99 | 1.15 / 3.68 | 4.77 | 67.8 | 1.61 / -18.41 | 3.39 | 340 | recentre4_ring_ss_125c_1v71 |
| 3e0c75f, ff_m40c_1v89 | 2.56 / 18.96 | 2.24 / 15.90 | 19.68 | 190.1 | 2.72 / 2.89 | 4.87 | 420 | recentre4_ring_ff_m40c_1v89 |

At ss_125c_1v71 the bench of commit 09864f1 stopped with no band near 1000 MHz in its search with the extra node capacitance, although the plain search found band 2 at 1.000 GHz at the preset vctrl. With commit 3e0c75f every row is met at tt_27c_1v80. Under mismatch (`--samples 8` at tt_27c_1v80, build/runs/recentre4_ring_mc, 210 to 239 CPU s a sample) band_800_overlap_mismatch reads 8.07 % at its least (sample 7) and band_1000_overlap_mismatch 6.42 % (sample 6), limit at least 3 %. At ss_125c_1v71 the fine range and the 1.0 GHz band's extraction margin are missed, and at ff_m40c_1v89 the fine gain.

## Open

The span now holds at every corner, but the tuning branch no longer holds the fine range over corners. Its split between both lines and the pfet line alone was set for starving lines of about equal current. The pfet starving devices now carry several times the nfet line's current, so the ring follows the nfet line most of all, and the split no longer cancels the spread over corners: the fine range reads 4.8 % at ss_125c_1v71 and the gain about 190 MHz/V at ff_m40c_1v89. A shorter degeneration resistor (4.8 um in place of 12 um) also degenerates the tuning nfets less, which may add to the spread. The split between xtune and xtunep has to be set again for these starving lines. The ring's power, 4.07 mW at tt_27c_1v80, is over the architecture's 3.0 mW for the ring with taps.
