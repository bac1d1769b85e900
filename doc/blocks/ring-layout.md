# Ring layout

The ring (subcircuit `ring` of cells/ring.spice with ring_stage, ring_bank, ring_unit and ring_tap) is drawn in Magic by one Tcl script, layout/ring.tcl, from the kit's device generators (`magic::gencell sky130::...`). `make layout` runs it in an empty build/layout and writes build/layout/ring.gds. Every wire is painted by the script, and no router is used.

![ring layout](../figures/ring_layout.png)

The plot is drawn from the GDS of commit 22abd6c by `make figures-layout` (scripts/plot_layout.py, KLayout in batch mode with the kit's layer colours).

## Floorplan

The block is 277.6 um x 93.2 um (25 875 um², ring.area_um2). One row holds the band bit drivers, the starving bias and the three stages, each stage followed by its tap. Below it one channel of metal2 tracks carries every net between the cells, and below the channel each bank stands under its own stage. A cell's ports drop in metal3 from its bottom edge to the channel, and each bank's node rises in metal3 from its top edge to its ring track.

The ring tracks lie at the top of the channel, next to the stages, with an empty track on each side. Node k joins stage k's output, tap k, bank k and the input of the next stage, so ring1 and ring2 span one column and ring3, which returns from the third stage to the first, spans all three. No node has a wire beyond its last connection, and ring3 carries about 10 fF more wiring than the other two (table below). The starving lines vbp and vbn run along the channel from the bias cell to the three stages. Their decoupling capacitors (ring_decap) stand in the bank row under the drivers and the bias, and rise to the channel at their right edge, where no port of the row above comes down.

| cell | contents | size (um) |
|---|---|---|
| ring_stage | starving pfet (20 fingers of 7.5 um), twelve 8 um pfets, twelve 4 um nfets, the injection switch or its dummy (three 2 um nfets) and the starving nfet (12 fingers of 5 um) | 50.6 x 28.9 |
| ring_tap | three inverters, 0.42/0.84, 0.84/1.68 and 1.68/3.36 um | 12.6 x 18.8 |
| ring_bank | 15 units of 2 um x 4 um, the bit 1 cell and the divided bit 0 cell, each with its 0.84 um switch and 0.42 um keeper | 46.4 x 29.6 |
| ring_drivers | six buffer and driver inverter pairs | 43.1 x 33.9 |
| ring_bias | pfet diode, its 1:1 copy, nfet diode, the low-threshold tuning pair (two fingers of 4 um each), the preset side's pfet diode and copy, the 4 um filter resistor and the two 90 um resistors to ibias_tune | 37.7 x 35.7 |
| ring_decap | vbp: six 10 um x 10 um pfets as one six-finger device, vbn: six 10 um x 10 um nfets alike | 67.0 x 28.8 |

Inside the stage, tap, driver and bias cells the nfets stand in a row with their gate contacts up and the pfets in a row above with their gate contacts down, so that the gates share one channel between the rows. Drains and sources run in metal1 to a channel below the nfets and above the pfets. The generator alternates the gate contacts of short multi-finger devices between top and bottom, so the 0.15 um devices are drawn as parallel single fingers, which LVS merges. Only the long-channel devices (0.5 um and more) use several fingers. The parts that change with the stage, the bias and the tuning branch are sized from one table at the top of the script, one line a device. The two 90 um resistors are drawn as four straight segments of 22.5 um each, joined in series in metal1 at alternate ends, which LVS merges into one device. Each segment brings its own two heads, so that the model gives each resistor about 85.5 kohm against 82.8 kohm for the one device of the schematic (3.3 % more).

## Band bank

A bank is two rows of cells on either side of a bus of 14 metal2 tracks (the twelve bit lines, vss and vdd). The bus runs straight through the three banks and meets the channel in metal3 left of the first bank. The row below the bus holds the eight units of bit 5 and the unit of bit 2. The row above holds the four units of bit 4, the two of bit 3, the bit 1 cell and the bit 0 cell, whose divider MIM takes a column of its own.

Every cell is built alike. The switch and the keeper stand against the bus with their gate contacts towards it, and their metal1 leads to the bus tracks never pass another cell. The switch's source is tied to its guard ring, which is vss. The plate joins the switch's drain and the keeper's inner side in a short metal1 bar beyond the devices and rises in metal3 straight into the MIM's bottom plate. The keeper's node side climbs through a via stack to a metal4 node strap that runs along the row between the devices and the MIMs, and the MIM's top plate reaches down to the same strap. The two straps are joined past the last column and brought up to the bank's top edge. In the bit 0 cell the divider's top plate is bridged in metal4 to the plate, its bottom plate runs down to the vss track, and the keeper's vdd side is led around the keeper to the vdd track.

The columns are 5.05 um apart, because Magic requires 1.34 um between a capacitor and the plate metal3 of its neighbour (capm.11), and the generator draws the capacitor in the left part of its plate (doc/notes/layout-mim-spacing.md). The via stack of the node keeps the same distance below the capacitor.

## Checks

| check | result | run |
|---|---|---|
| DRC, Magic full rules and the kit's KLayout deck | 0 errors | `signoff run signoff/ring.toml -j 2` on commit 22abd6c |
| LVS against cells/ring.spice | match | same run |
| planted fault (bit 2 unit of ring3's bank at 2 um x 2 um, tests/faults/ring_cap_half.patch) | caught: LVS fails on xbank3/xunit2_0/xcap | same run |

## Extracted capacitance

The sums below are of every capacitor that Magic's capacitance-only extraction (`make extracted`, layout of commit 22abd6c) puts on each net, from `python3 scripts/node_caps.py build/extracted/ring.spice NET...`. They come on top of the devices' own capacitance. The wiring between a node and its units' plates (about 1.75 fF a unit, 29.7 fF in all) lies in parallel with the MIMs and is counted with them.

| net | wiring (fF) | without the plates (fF) | largest parts (fF) |
|---|---|---|---|
| ring1 | 148.0 | 118.3 | vss 49.3, stage 1 top 21.3, vdd 18.4, stage 1 bottom 12.3 |
| ring2 | 148.9 | 119.3 | vss 48.8, stage 2 top 21.3, vdd 18.5, stage 2 bottom 12.3 |
| ring3 | 158.7 | 129.0 | vss 51.7, stage 3 top 21.3, vdd 19.2, stage 3 bottom 12.3 |
| out_div, out_pre, out_buf | 8.4 to 8.5 | | vss 3.0 to 3.1, vdd 2.1 |
| vbp | 145.1 | | vdd 60.6, vss 27.6, vbn 26.2 |
| vbn | 135.8 | | vss 69.9, vbp 26.2, vdd 20.5 |

Most of a node's wiring lies in its stage, where the drains of the twelve inverter fingers on each side run beside the sources at the starving devices' nodes (top and bottom). The decoupling capacitors' own gate capacitance (about 5.3 pF on each line) comes from the devices and is not in these sums.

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

Against the bank of shared plates (C0 of 239, 257 and 219 fF, doc/blocks/ring.md) each node carries 43 to 57 fF less. The power follows the starving current, which is unchanged, so every band moved up instead of the power falling (doc/notes/layout-unit-bank-span.md). The ring bench has not been run on the edge-starved stage and bias drawn since.

## Drawn span

The drawn bench (benches/drawn.py, command bench of signoff/ring.toml) runs the extracted ring with its taps loaded by div2, pre32 and outbuf (with the 0.5 pF spine) on their own supply, ibias_ring fed with 25 uA, ibias_tune with 5 uA, vpreset at half the supply, one injection kick to start and the dividers held in reset for the first ns. It measures band 0 at vctrl = 1.3 V and band 63 at vctrl = 0.5 V and prints span_margin_pct, the lesser of the two margins.

| corner | fastest band (GHz) | slowest band (GHz) | span_margin_pct |
|---|---|---|---|
| tt_27c_1v80 | 1.083 | 0.562 | 8.3 |
| ss_125c_1v71 | 0.992 | 0.521 | -0.8 |
| ff_m40c_1v89 | 1.174 | 0.606 | 17.4 |

These are the drawn bench in `signoff run signoff/ring.toml -j 2` on commit 22abd6c (24 to 29 s of CPU a corner), with the stage, bias and tuning pair of the first cut of the edge-starved ring (core branch, commit bffe4eb). The row drawn_span (at least 5 %) is missed at ss_125c_1v71, where band 0 at vctrl = 1.3 V stays under 1.0 GHz (doc/notes/layout-first-cut-span.md).
