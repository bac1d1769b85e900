# Ring layout

The ring (subcircuit `ring` of cells/ring.spice with ring_stage, ring_bank, ring_unit and ring_tap) is drawn in Magic by one Tcl script, layout/ring.tcl, from the kit's device generators (`magic::gencell sky130::...`). `make layout` runs it in an empty build/layout and writes build/layout/ring.gds. Every wire is painted by the script, and no router is used.

![ring layout](../figures/ring_layout.png)

The plot is drawn from the GDS that `make layout` builds from layout/ring.tcl as committed with it (2026-12-24, the supply sinks in the bias row), by `make figures-layout` (scripts/plot_layout.py, KLayout in batch mode with the kit's layer colours).

## Floorplan

The block measures 262.5 um x 102.7 um with the supply sinks, the long line devices and the longer degeneration resistor in the bias row. With 4.0 um units and the previous bias row it measured 238.7 um x 95.7 um (22 831 um², ring.area_um2). One row holds the band bit drivers, the starving bias and the three stages, each stage followed by its tap. Below it one channel of metal2 tracks carries every net between the cells, and below the channel each bank stands under its own stage. A bank is wider than its stage and tap, so the bank sets the pitch of the three columns. A cell's ports drop in metal3 from its bottom edge to the channel, and each bank's node rises in metal3 from its top edge to its ring track.

The ring tracks lie at the top of the channel, next to the stages, with an empty track on each side. Node k joins stage k's output, tap k, bank k and the input of the next stage, so ring1 and ring2 span one column and ring3, which returns from the third stage to the first, spans all three. No node has a wire beyond its last connection, and ring3 carries about 9 fF more wiring than the other two (table below). The starving lines vbp and vbn run along the channel from the bias cell to the three stages. They have no decoupling capacitors, because the starving devices' own gates hold them.

| cell | contents | size (um) |
|---|---|---|
| ring_stage | starving pfet (12 fingers of 8.75 um), inverter pfet (8 fingers of 8 um) and nfet (8 fingers of 4 um), the injection switch or its dummy (three 2 um nfets) and the starving nfet (8 fingers of 5.25 um) | 27.5 x 25.7 |
| ring_tap | three inverters, 0.42/0.84, 0.84/1.68 and 1.68/3.36 um | 12.6 x 18.8 |
| ring_bank | 15 units of 2 um x 4.2 um, the bit 1 cell and the divided bit 0 cell, each with its 0.84 um switch and 0.42 um keeper | 46.4 x 29.6 (4.0 um units) |
| ring_drivers | six buffer and driver inverter pairs | 43.1 x 33.9 |
| ring_bias | pfet diode at ibias_ring and its 3:1 copy, nfet line diode and its 1:1 mirror into the pfet line diode, the low-threshold tuning pair (two fingers of 8 um each), the 175 um resistor between its sources, the preset side's pfet diode and copy, the tail diode and copy, the tail reference and the two sinks | 52.0 x 38.2 |

Inside the stage, tap, driver and bias cells the nfets stand in a row with their gate contacts up and the pfets in a row above with their gate contacts down, so that the gates share one channel between the rows. In the tap, driver and bias cells drains and sources run in metal1 to a channel below the nfets and above the pfets.

The stage draws its inverter and starving devices as multi-finger devices with shared diffusions. The output and the two inner nodes (top and bottom) run in metal2 straight over the stripes, with a via on each stripe of the net, and the output rises in metal3 over the inverter to the channel. Only the starving devices' outer stripes (vdd and vss) lead in metal1 to the rails. The output takes the inner stripes of the inverter, four on each side against five for top and bottom. The generator alternates the gate contacts of the 0.15 um fingers between both ends of the fingers, so each row of gate contacts is joined in metal1 and the far row comes round over the right side of the device's guard ring. The 0.35 um starving devices have every gate contact on one side.

The parts that change with the stage, the bias and the tuning branch are sized from one table at the top of the script, one line a device. The 175 um resistor is drawn as eight straight segments of 21.9 um each, joined in series in metal1 at alternate ends, which LVS merges into one device.

## Band bank

A bank is two rows of cells on either side of a bus of 14 metal2 tracks (the twelve bit lines, vss and vdd). The bus runs straight through the three banks and meets the channel in metal3 left of the first bank. The row below the bus holds the eight units of bit 5 and the unit of bit 2. The row above holds the four units of bit 4, the two of bit 3, the bit 1 cell and the bit 0 cell, whose divider MIM takes a column of its own.

Every cell is built alike. The switch and the keeper stand against the bus with their gate contacts towards it, and their metal1 leads to the bus tracks never pass another cell. The switch's source is tied to its guard ring, which is vss. The plate joins the switch's drain and the keeper's inner side in a short metal1 bar beyond the devices and rises in metal3 straight into the MIM's bottom plate. The keeper's node side climbs through a via stack to a metal4 node strap that runs along the row between the devices and the MIMs, and the MIM's top plate reaches down to the same strap. The two straps are joined past the last column and brought up to the bank's top edge. In the bit 0 cell the divider's top plate is bridged in metal4 to the plate, its bottom plate runs down to the vss track, and the keeper's vdd side is led around the keeper to the vdd track.

The columns are 5.05 um apart, because Magic requires 1.34 um between a capacitor and the plate metal3 of its neighbour (capm.11), and the generator draws the capacitor in the left part of its plate (doc/notes/layout-mim-spacing.md). The via stack of the node keeps the same distance below the capacitor.

## Checks

The bank units were lengthened from 2 um x 4.0 um to 2 um x 4.2 um in commit f3a7fc6. With 4.0 um units and the drawn bench fed by the bias block's schematic, drawn_span read 4.33 % at ff_m40c_1v89, below its 5 % (doc/notes/layout-unit-length.md).

| check | result | run |
|---|---|---|
| DRC, Magic full rules and the kit's KLayout deck | 0 errors | `signoff run signoff/ring.toml` on the layout with the supply sinks and the moved gate stub of xsupply (2026-12-24, doc/notes/layout-supply-gate-stub.md) |
| LVS against cells/ring.spice | match, 232 devices and 21 ports | same run |
| drawn_span | 6.62 % at ff_m40c_1v89 (at least 5 %) | same run |
| planted fault ring_cap_half (bit 2 unit of ring3's bank drawn at 2 um x 2.1 um, tests/faults/ring_cap_half.patch) | caught: LVS fails on xbank3/xunit2_0/xcap | same run |
| planted fault band_bit4_polarity (bit 4 inverted, tests/faults/band_bit4_polarity.patch) | caught: drawn_span reads -12.97 % at ss_125c_1v71 | same run |

band_bit4_polarity is caught by drawn_span, the drawn bench of signoff/ring.toml fed by the bias block's schematic (commit 7a8bb4b). It was first aimed at the ring bench, which sweeps every code, but under the fault that bench took 837 s a corner, and a fault reruns its row at every corner.

## Extracted capacitance

The sums below are of every capacitor that Magic's capacitance-only extraction (`make extracted`) puts on each net, from `python3 scripts/node_caps.py build/extracted/ring.spice NET...`. They come on top of the devices' own capacitance. The node rows are from the layout of commit f3a7fc6 (4.2 um units), the other rows from that of commit 03f95a9 (4.0 um units). The wiring between a node and its units' plates (about 1.75 fF a unit, 29.7 fF in all with 4.0 um units) lies in parallel with the MIMs and is counted with them.

| net | wiring (fF) | without the plates (fF) | largest parts (fF) |
|---|---|---|---|
| ring1 | 92.5 | 61.7 (4.0 um units) | vss 28.7, stage 1 top 10.4, stage 1 bottom 5.8, vdd 4.0 |
| ring2 | 93.2 | 62.3 (4.0 um units) | vss 28.5, stage 2 top 10.4, stage 2 bottom 5.8, vdd 4.2 |
| ring3 | 101.6 | 70.9 (4.0 um units) | vss 33.1, stage 3 top 10.4, stage 3 bottom 5.8, vdd 4.6 |
| out_div, out_pre, out_buf | 8.4 to 8.6 | | vss 3.0 to 3.1, vdd 2.1 |
| vbp | 78.5 | | vbn 21.4, vss 17.8, vdd 17.7 |
| vbn | 75.4 | | vbp 21.4, vss 21.0, vdd 19.0 |

The coupling to the stage's inner nodes (top and bottom) lies mostly between the adjacent stripes of the shared diffusions, where each output stripe runs beside two source stripes. The starving devices' gate capacitance (about 1 pF on vbp and 0.4 pF on vbn) comes from the devices and is not in these sums.

With 4.0 um units a unit plate carried 1.40 to 1.99 fF of wiring to nets other than its node and the plates of its own bit, 1.34 to 1.66 fF of it to vss. Of that, 1.10 fF was the generator's 2 um x 4 um cell itself (its bottom plate to the substrate, extracted from a lone cell). The switch and keeper add about 0.94 fF (a small-signal run of the two devices with the plate at 0.8 V, tt_27c_1v80), so an off unit saw 2.3 to 2.9 fF of stray capacitance in all. The bit 1 plate carried 1.59 fF of wiring and the bit 0 plate 2.58 fF besides its divider.

`python3 scripts/bank_caps.py build/extracted/ring.spice --devices 0.94 ring1 ring2 ring3` combines these into the capacitance that each bank puts on its node in every code. On the extraction of commit f3a7fc6 (4.2 um units) the three banks agree within 0.1 fF.

| figure | value |
|---|---|
| bank at code 0 | 41.3 to 41.4 fF |
| bank at code 63 | 336.9 fF |
| bit weights, in units of bit 2 (18.30 to 18.32 fF) | 0.256, 0.475 to 0.476, 1, 2.039 to 2.041, 4.113 to 4.120, 8.253 to 8.264 |
| step between adjacent codes | 4.02 to 6.80 fF, every step positive |

Bits 0 and 1 together weigh 0.73 of a unit, so the step from code x11 to the next x00 keeps 0.27 of a unit under mismatch. The injpulse bench still places its codes by the weights of the 4.0 um bank (0.269, 0.500, 1, 2.041, 4.118, 8.264), which it corrects with each ring's own period. The largest step is from code 31 to 32, where bit 5's units, whose neighbours are mostly plates of their own bit, weigh slightly more than eight lone units. With the keeper's conduction while the node is low, an off unit leaves somewhat more than this series estimate.

The table below is of the 4.0 um units and an ideal ring current. The ring bench on the extraction (`signoff sim signoff/ammolite.toml ring --corner C --samples 0 -j 1`, runs bank3_ring_C, layout of commit 03f95a9 with the ring of commit ca7efea) sweeps every code at vctrl 0.5 and 1.3 V. It reads C0 from the slow-down of band 0 by 20 fF more on every node, and the capacitance of every other code from its period against code 0's, so both include the devices.

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| c0_ff, c63_ff | 234.5, 476.9 | 250.8, 529.4 | 220.5, 426.5 |
| code 0 at 0.5 / 1.3 V (MHz) | 1248 / 1361 | 1059 / 1140 | 1510 / 1663 |
| code 63 at 0.5 / 1.3 V (MHz) | 609 / 674 | 498 / 545 | 775 / 866 |
| best band, 800 MHz / 1.0 GHz | 39 / 20 | 24 / 7 | 63 / 40 |
| inband_800_pct, inband_1000_pct | 4.68, 4.74 | 4.08, 3.33 | 3.14, 5.41 |
| overlap_800_pct, overlap_1000_pct | 8.92, 8.31 | 7.25, 6.36 | 10.57, 9.86 |
| inband_800_extra_pct, inband_1000_extra_pct | 4.57, 4.34 | 3.57, -12.23 | 5.46, 4.96 |
| code_overlap_pct (at code) | 7.09 (0) | 5.71 (1) | 8.22 (0) |
| code_step_pct (at code) | 0.691 (51) | 0.376 (3) | 0.177 (35) |
| kvco_mhz_per_v, steps min to max | 124.9, 94.6 to 126.3 | 99.9, 78.9 to 102.8 | 143.8, 96.2 to 143.8 |
| fine_range_pct | 9.68 | 7.86 | 10.94 |
| dlnf_dlni | 0.793 | 0.653 | 0.904 |
| power_mw | 4.21 | 3.46 | 5.18 |
| ibias_ring_ua | 25.7 | 22.5 | 29.8 |
| CPU (s) | 395 | 335 | 464 |

On the 4.0 um units code 63 carried 1.9 to 2.1 times C0, but the corners spread the ring's frequency so far that 1.0 GHz lies at code 7 at ss_125c_1v71 and 800 MHz at code 63 at ff_m40c_1v89. With 0.3 C0 more on every node, code 0 at ss_125c_1v71 reaches only 878 MHz at vctrl 1.3 V, so band_1000_extraction_margin is missed there (-12.2 %). The fine range at ss_125c_1v71 (7.86 %) missed ring_fine_range as well. The ring bench on the 4.2 um units and the bias block's current is in doc/blocks/ring.md.

## Drawn span

The drawn bench (benches/drawn.py, command bench of signoff/ring.toml) runs the extracted ring with its taps loaded by div2, pre32 and outbuf (with the 0.5 pF spine) on their own supply, fed by the bias block's schematic, with one injection kick to start and the dividers held in reset for the first ns. It measures band 0 at vctrl = 1.3 V and band 63 at vctrl = 0.5 V and prints span_margin_pct, the lesser of the two margins against 1.0 GHz and 800 MHz.

| corner | fastest band (GHz) | slowest band (GHz) | span_margin_pct | CPU (s) |
|---|---|---|---|---|
| tt_27c_1v80 | 1.342 | 0.584 | 27.0 | 25.5 |
| ss_125c_1v71 | 1.121 | 0.474 | 12.1 | 27.8 |
| ff_m40c_1v89 | 1.646 | 0.747 | 6.67 | 29.0 |

These are `signoff sim signoff/ring.toml drawn --corner C --samples 0 -j 1` on the layout and cells of commit f3a7fc6 (runs docs2_drawn_C). The row drawn_span (at least 5 %) is met at every corner, and its margin is least at ff_m40c_1v89, where the slowest band must stay below 800 MHz.
