# Ring layout

The ring (subcircuit `ring` of cells/ring.spice with ring_stage, ring_bank, ring_unit and ring_tap) is drawn in Magic by one Tcl script, layout/ring.tcl, from the kit's device generators (`magic::gencell sky130::...`). `make layout` runs it in an empty build/layout and writes build/layout/ring.gds. Every wire is painted by the script, and no router is used.

![ring layout](../figures/ring_layout.png)

The plot is drawn from the GDS of commit 492726c by `make figures-layout` (scripts/plot_layout.py, KLayout in batch mode with the kit's layer colours).

## Floorplan

The block is 241.2 um x 90.0 um (21 710 um², ring.area_um2). One row holds the band bit drivers, the starving bias and the three stages, each stage followed by its tap. Below it one channel of metal2 tracks carries every net between the cells, and below the channel each bank stands under its own stage. A cell's ports drop in metal3 from its bottom edge to the channel, and each bank's node rises in metal3 from its top edge to its ring track.

The ring tracks lie at the top of the channel, next to the stages, with an empty track on each side. Node k joins stage k's output, tap k, bank k and the input of the next stage, so ring1 and ring2 span one column and ring3, which returns from the third stage to the first, spans all three. No node has a wire beyond its last connection, and ring3 carries about 9 fF more wiring than the other two (table below). The starving lines vbp and vbn run along the channel from the bias cell to the three stages. The bank row is empty under the drivers and the bias (about 75 um x 30 um), which leaves room for MOS decoupling capacitors on vbp and vbn beside their lines.

| cell | contents | size (um) |
|---|---|---|
| ring_stage | starving pfet (28 fingers of 6 um), four 8 um pfets, four 4 um nfets, starving nfet (8 fingers of 6 um), and the injection switch or its dummy (three 2 um nfets) | 40.0 x 29.9 |
| ring_tap | three inverters, 0.42/0.84, 0.84/1.68 and 1.68/3.36 um | 12.6 x 18.8 |
| ring_bank | 15 units of 2 um x 4 um, the bit 1 cell and the divided bit 0 cell, each with its 0.84 um switch and 0.42 um keeper | 46.4 x 29.6 |
| ring_drivers | six buffer and driver inverter pairs | 43.1 x 33.9 |
| ring_bias | diode, mirrors, the two tuning nfets and the 4.8 um degeneration resistor | 33.1 x 27.0 |

Inside the stage, tap, driver and bias cells the nfets stand in a row with their gate contacts up and the pfets in a row above with their gate contacts down, so that the gates share one channel between the rows. Drains and sources run in metal1 to a channel below the nfets and above the pfets. The generator alternates the gate contacts of short multi-finger devices between top and bottom, so the 0.15 um devices are drawn as parallel single fingers, which LVS merges. Only the long-channel devices (0.5 um and more) use several fingers. The parts that change with the stage, the bias and the tuning branch are sized from one table at the top of the script.

## Band bank

A bank is two rows of cells on either side of a bus of 14 metal2 tracks (the twelve bit lines, vss and vdd). The bus runs straight through the three banks and meets the channel in metal3 left of the first bank. The row below the bus holds the eight units of bit 5 and the unit of bit 2. The row above holds the four units of bit 4, the two of bit 3, the bit 1 cell and the bit 0 cell, whose divider MIM takes a column of its own.

Every cell is built alike. The switch and the keeper stand against the bus with their gate contacts towards it, and their metal1 leads to the bus tracks never pass another cell. The switch's source is tied to its guard ring, which is vss. The plate joins the switch's drain and the keeper's inner side in a short metal1 bar beyond the devices and rises in metal3 straight into the MIM's bottom plate. The keeper's node side climbs through a via stack to a metal4 node strap that runs along the row between the devices and the MIMs, and the MIM's top plate reaches down to the same strap. The two straps are joined past the last column and brought up to the bank's top edge. In the bit 0 cell the divider's top plate is bridged in metal4 to the plate, its bottom plate runs down to the vss track, and the keeper's vdd side is led around the keeper to the vdd track.

The columns are 5.05 um apart, because Magic requires 1.34 um between a capacitor and the plate metal3 of its neighbour (capm.11), and the generator draws the capacitor in the left part of its plate (doc/notes/layout-mim-spacing.md). The via stack of the node keeps the same distance below the capacitor.

## Checks

| check | result | run |
|---|---|---|
| DRC, Magic full rules and the kit's KLayout deck | 0 errors | `signoff run signoff/ring.toml -j 2` on commit 176993f |
| LVS against cells/ring.spice | match | same run |
| planted fault (bit 2 unit of ring3's bank at 2 um x 2 um, tests/faults/ring_cap_half.patch) | caught: LVS fails on xbank3/xunit2_0/xcap | same run |

## Extracted capacitance

The sums below are of every capacitor that Magic's capacitance-only extraction (`make extracted`, layout of commit 492726c) puts on each net, from `python3 scripts/node_caps.py build/extracted/ring.spice NET...`. They come on top of the devices' own capacitance. The wiring between a node and its units' plates (about 1.75 fF a unit, 29.7 fF in all) lies in parallel with the MIMs and is counted with them.

| net | wiring (fF) | without the plates (fF) | largest parts (fF) |
|---|---|---|---|
| ring1 | 94.6 | 64.9 | vss 34.9, vdd 7.6, stage 1 top 7.0 |
| ring2 | 95.5 | 65.8 | vss 34.7, vdd 7.7, stage 2 top 7.0 |
| ring3 | 103.7 | 74.0 | vss 37.6, vdd 8.2, stage 3 top 7.0 |
| out_div, out_pre, out_buf | 8.5 to 8.6 | | vss 2.9 to 3.0, vdd 2.1 |
| vbp | 118.1 | | vdd 39.9, vss 24.0, vbn 21.8 |
| vbn | 81.2 | | vss 25.8, vbp 21.8, vdd 18.7 |

A unit plate carries 1.40 to 1.99 fF of wiring to nets other than its node and the plates of its own bit, 1.34 to 1.66 fF of it to vss. Of that, 1.10 fF is the generator's 2 um x 4 um cell itself (its bottom plate to the substrate, extracted from a lone cell). The switch and keeper add about 0.94 fF (a small-signal run of the two devices with the plate at 0.8 V, tt_27c_1v80), so an off unit sees 2.3 to 2.9 fF of stray capacitance in all. The bit 1 plate carries 1.59 fF of wiring and the bit 0 plate 2.58 fF besides its divider.

`python3 scripts/bank_caps.py build/extracted/ring.spice --devices 0.94 ring1 ring2 ring3` combines these into the capacitance that each bank puts on its node in every code. The three banks agree within 0.03 fF.

| figure | value |
|---|---|
| bank at code 0 | 41.0 fF |
| bank at code 63 | 322.9 fF |
| bit weights, in units of bit 2 (17.41 fF) | 0.269, 0.500, 1, 2.041, 4.118, 8.264 |
| step between adjacent codes | 4.02 to 5.84 fF, every step positive |

Bits 0 and 1 together weigh 0.77 of a unit, so the step from code x11 to the next x00 keeps 0.23 of a unit under mismatch. The largest step is from code 31 to 32, where bit 5's units, whose neighbours are mostly plates of their own bit, weigh slightly more than eight lone units. With the keeper's conduction while the node is low, an off unit leaves somewhat more than this series estimate.

The ring bench on the extraction (`signoff sim signoff/ammolite.toml ring --corner C --samples 0 -j 1`, runs bank_ring_C, layout of commit 492726c with the stage and bias of commit d74ce2f, 114 to 144 s of CPU a corner) reads C0 from the slow-down of band 0 by 20 fF more on every node.

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| c0_ff | 190.6 | 200.4 | 176.4 |
| best band, 800 MHz / 1.0 GHz | 44 / 27 | 31 / 17 | 63 / 40 |
| power_mw | 4.10 | 3.45 | 4.84 |

Against the bank of shared plates (C0 of 239, 257 and 219 fF, doc/blocks/ring.md) each node carries 43 to 57 fF less. The power follows the starving current, which is unchanged, so every band moved up instead of the power falling (doc/notes/layout-unit-bank-span.md).

## Drawn span

The drawn bench (benches/drawn.py, command bench of signoff/ring.toml) runs the extracted ring with its taps loaded by div2, pre32 and outbuf (with the 0.5 pF spine) on their own supply, ibias_ring fed with 20 uA, one injection kick to start and the dividers held in reset for the first ns. It measures band 0 at vctrl = 1.3 V and band 63 at vctrl = 0.5 V and prints span_margin_pct, the lesser of the two margins.

| corner | fastest band (GHz) | slowest band (GHz) | span_margin_pct |
|---|---|---|---|
| tt_27c_1v80 | 1.678 | 0.639 | 20.2 |
| ss_125c_1v71 | 1.378 | 0.531 | 33.6 |
| ff_m40c_1v89 | 2.052 | 0.767 | 4.1 |

These are the drawn bench in `signoff run signoff/ring.toml -j 2` on commit 176993f (24 to 35 s of CPU a corner), with the stage, bias and tuning branch of commit d74ce2f. The row drawn_span (at least 5 %) is missed at ff_m40c_1v89, where the slowest band is only 4.1 % under 800 MHz (doc/notes/layout-unit-bank-span.md).
