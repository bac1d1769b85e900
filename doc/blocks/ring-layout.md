# Ring layout

The ring (subcircuit `ring` of cells/ring.spice with ring_stage, ring_bank and ring_tap) is drawn in Magic by one Tcl script, layout/ring.tcl, from the kit's device generators (`magic::gencell sky130::...`). `make layout` runs it in an empty build/layout and writes build/layout/ring.gds. Every wire is painted by the script, and no router is used.

![ring layout](../figures/ring_layout.png)

The plot is drawn from the GDS of commit 5e3225b by `make figures-layout` (scripts/plot_layout.py, KLayout in batch mode with the kit's layer colours).

## Floorplan

The block is 188.0 um x 211.6 um (39 771 um², ring.area_um2). It is built of four rows, each over its own horizontal channel of metal2 tracks. The bottom row holds the band bit drivers and the starving bias. Each of the three rows above it holds one ring node: its band bank, a 10 um gap, its stage and its tap. The rows for ring1, ring2 and ring3 are the same three cells placed alike, so that the three nodes see the same devices and wires. Nets shared by all rows (vdd, vss, vbn, vbp and the twelve bit lines) run up the left edge in metal3 and meet each channel's track through a via.

The ring nodes run up the gap between the banks and the stages. Node k joins its own row (stage k output, tap k input, bank k) with the row above (the input of stage k + 1), and node 3 joins row 3 with row 1. Node 3's riser therefore spans two rows, and the risers of nodes 1 and 2 are drawn over two rows as well, so that all three have the same length. The banks are mirrored, so that their ports face the gap.

| cell | contents | size (um) |
|---|---|---|
| ring_stage | starving pfet (28 fingers of 6 um), four 8 um pfets, four 4 um nfets, starving nfet (8 fingers of 6 um), and the injection switch or its dummy (three 2 um nfets) | 40.0 x 29.9 |
| ring_tap | three inverters, 0.42/0.84, 0.84/1.68 and 1.68/3.36 um | 12.6 x 18.8 |
| ring_bank | 27 MIM units of 2 um x 4 um in two rows (18 band units, 9 divider units), 15 band switches of 0.84 um, one of 1.26 um and one of 2.52 um, 6 keepers | 110.0 x 33.9 |
| ring_drivers | six buffer and driver inverter pairs | 43.1 x 33.9 |
| ring_bias | diode, mirrors, the two tuning nfets and the 4.8 um degeneration resistor | 33.1 x 27.0 |

Inside a cell the nfets stand in a row with their gate contacts up and the pfets in a row above with their gate contacts down, so that the gates share one channel between the rows. Drains and sources run in metal1 to a channel below the nfets and above the pfets. A cell's ports drop in metal3 to its bottom edge. The generator alternates the gate contacts of short multi-finger devices between top and bottom, so the 0.15 um devices are drawn as parallel single fingers, which LVS merges. Only the long-channel devices (0.5 um and more) use several fingers.

In the bank each upper MIM unit shares its plate with the unit below it, and its top plate joins the lower unit's straight down in metal4. One metal4 strap under the lower row carries the node, and each plate rises in metal3 to its track. Bits 0 and 1 divide their units against three and six units to vss in the same row. The keepers that touch the node stand first in the device row, so that the node's metal2 track stays short.

The parts that change with the bias, the tuning branch and bits 0 and 1 (the stage inverters, xstarvep, xdioden, xdiodep, xtune, xtunep, xmirrorn, xdegen, and the MIM counts, switches and keepers of bits 0 and 1) are sized from one table at the top of the script, and the MIM unit from the line below it.

## Checks

| check | result | run |
|---|---|---|
| DRC, Magic full rules and the kit's KLayout deck | 0 errors | `signoff run signoff/ring.toml` in the CI run of commit 9b8b400 |
| LVS against cells/ring.spice | match | same run |
| planted fault (bit 2 unit of ring3's bank at 2 um x 2 um, tests/faults/ring_cap_half.patch) | caught: LVS fails | same run |

## Extracted node capacitance

The sums below are of every capacitor that Magic's capacitance-only extraction (`make extracted`, layout of commit 8e83112, the same to 0.01 fF as that of commit 3e0c75f) puts on each net, listed by `python3 scripts/node_caps.py build/extracted/ring.spice NET...`. They come on top of the devices' own capacitance.

| net | wiring capacitance (fF) | largest parts (fF) |
|---|---|---|
| ring1 | 108.2 | vss 39.5, bank plate 5 12.6, vdd 9.9, stage 1 top 7.0 |
| ring2 | 108.6 | vss 37.9, bank plate 5 12.6, vdd 9.7, stage 2 top 7.0 |
| ring3 | 107.8 | vss 36.3, bank plate 5 12.6, vdd 10.6, stage 3 top 7.0 |
| out_div | 9.5 | vss 3.5, vdd 2.0, ring1 1.9 |
| out_pre | 9.4 | vss 3.4, vdd 2.0, ring2 1.8 |
| out_buf | 9.4 | vss 3.4, vdd 2.0, ring3 1.8 |

The three nodes agree within 1 %. The injection switch and its dummies, grown from one to three 2 um devices, added about 2.6 fF to each node. With 2 um x 2 um MIM units, single inverters and the fixed node unit (commit f3d7a9d) each node carried 80.6 fF, about 13 fF of it from the MIM units' own parasitics. The longer units and the doubled inverters of the re-centred ring add about 25 fF, which the bank and the stronger stages are sized for (doc/notes/ring-recentre.md).

## Drawn span

The drawn bench (benches/drawn.py, command bench of signoff/ring.toml) runs the extracted ring with its taps loaded by div2, pre32 and outbuf (with the 0.5 pF spine) on their own supply, ibias_ring fed with 20 uA, one injection kick to start and the dividers held in reset for the first ns. It measures band 0 at vctrl = 1.3 V and band 63 at vctrl = 0.5 V with the ring bench's measurement (six cycles of ring1 after 10 ns, trap, at least 56 steps a cycle; doc/notes/ring-bench-read-settling.md) and prints span_margin_pct, the lesser of the two margins.

| corner | fastest band (GHz) | slowest band (GHz) | span_margin_pct |
|---|---|---|---|
| tt_27c_1v80 | 1.325 | 0.581 | 27.4 |
| ss_125c_1v71 | 1.068 | 0.481 | 6.8 |
| ff_m40c_1v89 | 1.643 | 0.699 | 12.6 |

These are the drawn bench in `signoff run signoff/ring.toml` of the CI run of commit 9b8b400, with the tuning split of commit 8e83112 and the three-device injection switch of commit bc76645 together. The row drawn_span (at least 5 %) is met at every corner. The tuning split alone read 26.5, 9.2 and 11.6 % (`signoff sim signoff/ring.toml drawn --corner C --out build/runs/tune_drawn_C -j 1` on commit 8e83112), so the larger switch and dummies cost the slow corner 2.4 points. Commit 3e0c75f, with the narrower pfet diode and tuning nfet, read 23.9, 10.2 and 8.2 % (runs recentre4_C). The first layout (commit f3d7a9d) read -28.5, -37.7 and -14.3 %, and the note on the re-centring gives the steps between.
