# Ring oscillator (ring)

The ring is three current-starved inverter stages with a band bank on every node. It is drawn in Magic (doc/blocks/ring-layout.md) and simulated from its capacitance-only extraction in every bench. The bias block sets the starving current through ibias_ring. A degenerated nfet pair, steered by vctrl against vpreset, takes part of that current away for fine tuning, and the band code switches MIM units onto the three nodes for coarse tuning.

## Stage

Each stage (ring_stage) is an inverter between two starving devices. The inverter is a 64 um pfet and a 32 um nfet at l = 0.15 um, eight fingers each. The pfet starving device above it is 105 um in twelve fingers and the nfet starving device below it 42 um in eight fingers, both at l = 0.35 um.

Both edges are starved, so the rising and the falling edge each carry a current set by a bias line, and the frequency follows the starving current at every corner. In the previous ring the pfet starving device could carry more than twice the nfet line's current. Its rising edge was not starved, and d ln f / d ln I spread from 0.30 at ss_125c_1v71 to 0.67 at ff_m40c_1v89 (design review, finding X3).

The inverter devices keep the minimum length and are twice as wide as in the previous ring, so that the delay follows the line current. A wider inverter loads every node with more gate and wiring capacitance. A first cut at three times the width carried 118 to 129 fF of wiring on each node (doc/notes/layout-first-cut-span.md). The starving devices are 0.35 um long rather than 0.5 um, which halves their gate area on the bias lines for the same width-to-length ratio. Note that they carry more flicker noise than at 0.5 um.

## Starving bias

The bias block sinks ibias_ring from the pfet diode xdiode (1.68/0.6 um). Its copy xcopy (7.55/0.6 um) feeds the nfet line at vbn, and the line diode xdioden (3.37/1 um) takes what the two supply sinks leave of it. A 1:1 nfet copy (xmirrorn, 3.37/1 um) returns the same current into the pfet line diode xdiodep (8.4/1 um) at vbp, so both edges carry the same current (design review, finding Z4). xdiodep and the starving pfets are of low threshold, so that xmirrorn stays in saturation at ss, -40 C and 1.71 V, where vbp sat at 0.28 V with standard pfets. The line devices are long, so that the lines do not follow the supply through their own channel-length modulation. xdiode carries the ring current less the preset side's tuning current, which is half the tail at the preset vctrl.

The lines have no decoupling capacitors. The tuning current reaches the stages through both lines, so a capacitor there puts a pole into the path from vctrl to the frequency. With 5.3 pF on each line that pole lay near 2.7 MHz, while the tracking loop crosses over near 0.3 MHz and its model treats the tuning as static (doc/notes/ring-tuning-pole.md). The lines are held by the starving devices' own gates (about 1 pF on vbp and 0.4 pF on vbn). The line diodes run at several times the current of xdiode, and their transconductance settles the lines without more current from the bias block. The long line devices load ibias_ring and both lines with more gate area. Scratch ac runs of the schematic from vctrl to the lines (band 0, vctrl 0.9 V, 2026-12-24) read the slower pole, on vbp, at 26.0 MHz at tt_27c_1v80 and 12.2 MHz at ss, -40 C and 1.71 V, against 25.1 and 18.1 MHz with the previous line devices.

vbp and vbn are also ports. The injection pulse generator's replica takes them through its own filters (doc/blocks/injpulse.md).

## Supply and temperature

The starving devices are in triode for much of each edge, so a stage runs faster as its supply rises even with its lines held. On the schematic at ss that step was 8.2 % from 1.71 to 1.89 V at -40 C and 3.2 % at 125 C, and the committed ring of the previous bias moved by 14.2 and 7.7 % with its lines (doc/notes/ring-drift-s1.md). Two sinks on the nfet line take a current that rises with the supply, so that the line current falls as the supply rises:

| device | size | current | when hot |
|---|---|---|---|
| xsupply | 0.77/8.5 um, gate at vdd | follows (vdd - vt) squared | falls with the mobility |
| xsupplycopy | 2/1 um, 1:1 copy of xsupplydiode | (vdd - Vgs)/R through xsupplyres (res_high_po, 127 um, about 124 kohm) | rises as Vgs falls |

Together they take about a third of xcopy's current. The stages' own step is larger when cold, so the gate-driven sink, which cancels more when cold, and the resistor-fed one, which cancels more when hot, are mixed to hold the step at both temperatures. The bias block's falling share then carries most of the ring current, so that the current falls by about as much as the ring speeds up when hot (doc/blocks/bias.md). The sinks take a fixed current off a line that the tuning current moves, which raises the gain from vctrl to the frequency, so the degeneration resistor is longer than before.

The drift bench searches the band at each of -40 and 125 C with 1.71 and 1.89 V, as the logic's search does, and holds it at each of the three other conditions at both N. In the CI run of commit 4f0ef2c every pair keeps N·fref inside the held band's fine range at every corner, the least margin being at ss, where the band of 1.0 GHz searched at 125 C and 1.71 V is band 1 and spans 998.4 to 1105.4 MHz at -40 C and 1.89 V. The corner bench holds the pair of least margin at tt in the whole transistor loop: 10 cycles in every read reference cycle, spur -39.5 dBc (rows lock_drift_typical and spur_drift_typical).

| row | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| ring_drift_s1 | +3.33 % | +0.16 % | +3.32 % |
| ring_drift_temperature | +1.64 % | +1.70 % | +1.81 % |
| ring_drift_supply | +1.64 % | +0.51 % | +1.14 % |
| ring_drift_other_diagonal | +3.05 % | +1.70 % | +1.73 % |

## Fine tuning

The low-threshold nfets xtune and xpreset (16/0.5 um each, two fingers) form a pair with vctrl on one gate and vpreset on the other. The res_high_po resistor xdegen (w = 0.35 um, l = 248 um, about 240 kohm) joins their sources, and each source has its own sink of half the tail (xsinktune and xsinkpreset, 16/1 um each). The tail comes from the bias block at ibias_tune (one core unit, about 5.3 uA at tt_27c_1v80) through the pfet diode xtaildiode and its 1:1 copy into the nfet reference xtailreference (32/1 um). The reference and the sinks run in weak inversion with a saturation voltage under 0.09 V. The resistor carries only the difference of the two sides' currents and lies in neither sink's path to vss, so both sinks stay in saturation at vctrl = 0.5 and 1.3 V (doc/notes/ring-tuning-tail.md, finding Z2). The pair is wide and of low threshold to lift both sources for the same reason.

The vctrl side's drain goes to vdd. The preset side's current flows through the pfet diode xpresetdiode (8/1 um), whose 1:1 copy xpresetcopy feeds it into the diode node at ibias_ring, so it is taken off the ring current. A higher vctrl steers the tail towards the vctrl side, xdiode and both lines carry more current, and the ring runs faster. The pair cannot sink from the diode node itself, because that node sits near 0.4 V and leaves the vctrl side no drain-source voltage at the top of the range (doc/notes/ring-tuning-headroom.md, finding Z3).

At vctrl = vpreset each side carries half the tail. vpreset is the bias block's half supply, the same node to which the charge pump presets vctrl, so the preset lies at the middle of the tuning range. With 240 kohm between the sources the pair does not finish steering over 0.5 to 1.3 V, which keeps the tuning curve nearly straight and the gain of every 0.1 V step close to its mean (finding Z1). The tail follows the beta multiplier's core current, whose share of the ring current is largest at ss_125c_1v71, where the ring follows its current least. The fine range therefore spreads less over the corners than with a tail at a fixed share of the ring current.

## Band bank

Each ring node has its own bank (ring_bank). Bits 2 to 5 are 1, 2, 4 and 8 unit cells (ring_unit). A unit is a 2 um x 4.2 um MIM (cap_mim_m3_1) from the node to a plate of its own, with its own nfet switch (0.84 um) from the plate to vss and its own nfet keeper (0.42 um) from the plate to the node, both drawn at the plate. Every unit therefore carries the same small stray capacitance, and the bits weigh 1, 2, 4 and 8 units. In the previous bank the units of a bit shared one plate whose stray weighed on that bit alone, so bit 4 outweighed bits 0 to 3 together and codes 15 and 16 overlapped by only 1.41 % at ss_125c_1v71 (doc/notes/ring-code-overlap.md, finding X4). The unit is 4.2 um long so that the slowest band at ff_m40c_1v89 stays 5 % below 800 MHz on the bias block's current (row drawn_span).

Bit 1 is one 2 um x 2 um MIM, the kit's smallest, with its own switch and keeper, and weighs about half a unit with its plate's stray. Bit 0 is a 2 um x 2 um MIM in series with another to vss and weighs about a quarter of a unit. Bits 0 and 1 together weigh about three quarters of a unit, so mismatch cannot reverse the step from a code ending in 11 to the next code. The two cells leave about 8 fF on the node in every code.

A unit that is switched in has its plate tied to vss. The keeper of a unit that is switched out conducts while the node is low, so its plate swings from 0 V to about 1.6 V and never falls below ground. The divided plate of bit 0 swings only about 0.8 V, and its keeper lifts it from vdd to about vdd - vt instead. Each band bit passes through two inverters next to the banks (bitK_n, then bitK). bitK drives the switches of all three banks and bitK_n their keepers. Code 0 is the fastest band.

## Injection and taps

The injection switch on ring1 is three 2 um nfets (l = 0.15 um) gated by inj, sized against the drawn node's capacitance (doc/notes/injpulse-drawn-ring-strength.md). ring2 and ring3 carry identical dummies with their gates at vss, so the three nodes are alike. Each node drives a tap of three inverters (0.42/0.84, 0.84/1.68 and 1.68/3.36 um), whose first inverter puts the same small load on every node. out_div is the tap of ring1 and rises when ring1 falls, so the divider counts the edge that the injection switch pulls.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V, ground |
| vctrl | input | fine tuning, 0.5 to 1.3 V, preset at vpreset |
| vpreset | input | reference of the tuning pair, the bias block's half supply |
| ibias_ring | input | ring current, sunk by the bias block from xdiode |
| ibias_tune | input | tail of the tuning pair, sunk by the bias block from xtaildiode |
| band5 ... band0 | input | band code, 0 fastest, a 1 switches its units in |
| inj | input | gate of the injection switch on ring1 |
| out_div | output | tap of ring1, the injected node, rising when ring1 falls |
| out_pre, out_buf | output | taps of ring2 and ring3 |
| vbp, vbn | output | starving bias lines, for the injection pulse generator's replica |
| ring1, ring2, ring3 | inout | the ring nodes, for benches that load or kick them |

## Testbench

The ring bench (benches/ring.py) feeds the ring from the bias block, which runs from a supply of its own, so that power_mw is the ring's alone. The block's ibias_ring, ibias_tune and vpreset outputs drive the ring, and its pump output and vpreset carry the loads that they have at the top level. The bench finds the band nearest each target at vctrl = 0.9 V by bisection, sweeps every code at vctrl = 0.5 and 1.3 V, and measures the two chosen bands at every 0.1 V from 0.5 to 1.3 V. The 1.0 GHz band is also run at 0.9 V with the ring's current 5 % below and above the bias block's, which gives d ln f / d ln I. The taps are loaded by div2, pre32 and outbuf, with a 0.5 pF spine on outbuf. C0 is estimated from the slow-down of band 0 by 20 fF more on every ring node, which the bench puts on the ring1, ring2 and ring3 ports, and the margin runs add 0.3 C0 there. Each code's node capacitance is C0 times its period over code 0's (the mean of both vctrl ends), and the bench's log holds it with the table of every code.

A sweep is one transient that steps the band code, in two decks of 32 codes with the time step of each deck's fastest code. In the previous bank, whose bits 0 and 1 were both divided plates, those bits settled far slower than the others, because the divided plates drift after a step. In scratch transients at tt_27c_1v80 and vctrl = 0.5 V, a code read over 4 ns ran 0.04 to 0.08 % off its settled frequency 8 ns after a step of bit 0, against at most 0.03 % 6 ns after a step of bits 2 to 5 (0.04 to 0.06 % on steps across bit 4 or 5). Each deck therefore holds bits 0 and 1 for a group of eight codes, rising and falling in turn, and changes them only between groups, each time by one code, with 12 ns to settle. The other steps get 5 ns, and each code is read over 3.2 periods planned from the frequencies that the search read. On the previous ring at tt_27c_1v80, 6 ns and 3.5 periods read code_step_pct 0.156 and code_overlap_pct 9.07, against 0.161 and 9.05 with the present settings (cells of commit d74ce2f). The sweeps step at 28 points a cycle of each deck's fastest code, half the 56 of the single-band runs: at tt_27c_1v80 on the rebuilt ring's extraction they read every code 0.12 to 0.33 % slower than at 56 points, and every code's step within 0.17 % of the frequency of the same step at 56 points, at half the CPU (the run of commit c7e8609 before CI against a ring bench run of the same cells at 28 points). A deck in which a window holds fewer than three rising edges, or whose step gives the fastest code fewer than 25 points a cycle, is run again. In a mismatch sample the bench sweeps every code at 0.9 V alone, reads the bisection from that table, and measures the chosen bands and their neighbours at both vctrl ends.

| figure | meaning |
|---|---|
| code_overlap_pct, code_overlap_at | least overlap of two adjacent codes over 0.5 to 1.3 V, in % of the pair's mean frequency (negative for a pair out of order), and the lower code of that pair |
| code_step_pct, code_step_at | least fall in frequency from a code to the next, in % (at either vctrl end, and at 0.9 V in a sample), and the lower code |
| kvco_step_min_mhz_per_v, kvco_step_max_mhz_per_v | least and largest gain of a 0.1 V step over 0.5 to 1.3 V in both chosen bands |
| dlnf_dlni | d ln f / d ln I of the 1.0 GHz band at 0.9 V, from the ring's current stepped by 5 % either way |
| c0_ff, c63_ff | node capacitance of codes 0 and 63 |
| ibias_ring_ua | the bias block's current into the ring at the operating point |

## Results

The ring bench on the extraction of commit f3a7fc6 with the bias block's schematic (`signoff sim signoff/ammolite.toml ring --corner C --samples 0 -j 1`, runs docs_ring_C) read:

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| best band, 800 MHz / 1.0 GHz | 36 / 18 | 21 / 5 | 61 / 37 |
| inband_800_pct, inband_1000_pct | 4.97, 4.58 | 4.21, 3.72 | 5.34, 5.52 |
| overlap_800_pct, overlap_1000_pct | 9.17, 8.59 | 7.63, 6.53 | 10.53, 10.11 |
| inband_800_extra_pct, inband_1000_extra_pct | 4.73, 3.46 | 3.69, -13.72 | 5.42, 5.17 |
| code_overlap_pct (at code) | 7.36 (0) | 6.18 (1) | 8.37 (0) |
| code_step_pct (at code) | 0.732 (61) | 0.520 (3) | 0.606 (61) |
| kvco_mhz_per_v, steps least to largest | 128.2, 97.7 to 129.2 | 106.2, 84.4 to 108.7 | 146.2, 96.4 to 146.7 |
| fine_range_pct | 9.95 | 8.26 | 11.11 |
| dlnf_dlni | 0.799 | 0.668 | 0.908 |
| c0_ff, c63_ff | 234.2, 488.6 | 249.7, 541.3 | 220.5, 437.2 |
| power_mw | 4.15 | 3.41 | 5.14 |
| ibias_ring_ua | 25.2 | 21.9 | 29.5 |
| CPU (s) | 437 | 406 | 430 |

With 0.3 C0 more on every node, the 1.0 GHz target at ss_125c_1v71 lies 13.7 % outside the chosen band, so band_1000_extraction_margin is missed at that corner.

The figures of the CI run are in the README and doc/datasheet.md.

The previous drawn ring (CI run of commit 3f7294f) read a fine range of 14.1, 6.45 and 23.4 % and a gain of 126, 75.6 and 136 MHz/V at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89, and C0 of 241, 258 and 219 fF. It drew 4.09 mW at tt_27c_1v80. Its d ln f / d ln I was 0.50 at tt_27c_1v80 and 0.28 at ss_125c_1v71 in the bench run of commit 3035b3a.
