# Ring oscillator (ring)

The ring is three current-starved inverter stages. Each stage has a pfet and an nfet starving device (l = 0.5 um) in series with an inverter (16 um / 8 um, l = 0.15 um, two fingers). The starving current is eight times the current of two bias diodes, which carry four times the current drawn from ibias_ring. The pfet diode at ibias_ring takes the 20 uA that the bias block sinks, and an nfet on vctrl with a res_high_po degeneration resistor (w = 0.35 um, l = 150 um) adds up to about 5 uA to the same diode, so frequency rises with vctrl. The 4x bias branches settle the frequency to 0.05 % within 4 ns of a start.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V, ground |
| vctrl | input | fine tuning, 0.5 to 1.3 V, preset 0.9 V |
| ibias_ring | input | 20 uA sunk by the bias block from the ring's pfet diode |
| band5 ... band0 | input | band code, 0 fastest, a 1 switches its capacitors in |
| inj | input | gate of the nfet injection switch (2 um) on ring1 |
| out_div | output | tap of ring1, the injected node, rising when ring1 falls |
| out_pre, out_buf | output | taps of ring2 and ring3 |
| cnode_extra | parameter | capacitance added to each ring node's wire estimate, default 0 |

## Band banks

Each ring node has its own bank. Bits 2 to 5 are 1, 2, 4 and 8 unit MIMs (2 um x 2 um) with nfet switches of 0.84 um a unit. Bits 0 and 1 divide one and two unit MIMs against two and four units to vss, which gives about a quarter and a half of a unit step, because a MIM smaller than the unit is not sensible. Each band bit passes through two kit inverters (bitK_n, then bitK) next to the banks, and bitK drives the switch gates of all three nodes. An off unit plate is tied to its ring node by an nfet keeper gated by bitK_n, which conducts while the node is low, so the plate swings from 0 V to about 1.7 V. An off divided plate is lifted to about vdd - vt by an nfet keeper from vdd, and it swings by only 0.6 V. No plate goes below ground in steady state. A fixed unit MIM, the injection switch on ring1 and its dummies on ring2 and ring3, and one identical tap input complete each node. The node capacitance at band 0 (C0) is about 62 fF at tt_27c_1v80, and the bank adds about 125 fF at band 63.

## Results

The ring bench (benches/ring.py) finds the band nearest each target at vctrl = 0.9 V by bisection and measures that band and its neighbours at vctrl = 0.5 and 1.3 V. The out_div, out_pre and out_buf taps are loaded by div2, pre32 and outbuf, with a 0.5 pF spine on outbuf. C0 is estimated from the slow-down of band 0 by 20 fF more on every node, taking the period as proportional to the node capacitance, and the margin runs add 0.3 C0.

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| best band, 800 MHz / 1.0 GHz | 26 / 16 | 18 / 9 | 39 / 26 |
| inband_800_pct | 3.53 | 2.57 | 5.54 |
| overlap_800_pct | 7.81 | 4.61 | 11.6 |
| inband_1000_pct | 4.40 | 2.19 | 4.70 |
| overlap_1000_pct | 6.81 | 3.68 | 10.4 |
| kvco_mhz_per_v | 141 | 97 | 193 |
| fine_range_pct | 9.37 | 6.44 | 12.8 |
| power_mw | 1.75 | 1.61 | 1.97 |
| c0_ff | 62.4 | 73.2 | 47.3 |
| inband_800_extra_pct | 3.68 | 2.21 | not run |
| inband_1000_extra_pct | 3.84 | 2.25 | not run |

The ff_m40c_1v89 column comes from the bench's own decks run outside signoff with the KLU solver, because the signoff run of the bench did not finish within its budget at that corner (see the note on the stalled deck). Kvco exceeds 150 MHz/V at the fast corner and the fine range is below 8 % at the slow corner (see the note on the fine-gain spread). At ff_m40c_1v89 the step from code 39 to 40 is only 0.15 %, because the divided bits 0 and 1 and bit 2 weigh nearly as much as bit 3 there.

The mismatch run at tt_27c_1v80 was stopped after five of its eight samples. Samples 1 to 4 gave overlaps of 7.1 to 7.8 % at 800 MHz and 6.3 to 6.8 % at 1.0 GHz, and sample 5 failed at 800 MHz with -10.1 % because the step from code 27 to 28 vanished (see the note on LSB steps under mismatch).
