# Ring oscillator (ring)

The ring is three current-starved inverter stages, drawn in Magic (doc/blocks/ring-layout.md) and simulated from its capacitance-only extraction in every bench. Each stage has a pfet starving device (168 um in 28 fingers, l = 0.5 um), an nfet starving device (48 um in 8 fingers, l = 0.5 um) and an inverter of 32 um and 16 um (l = 0.15 um, four fingers). The pfet diode at ibias_ring takes the 20 uA that the bias block sinks and feeds a 4x mirror into the nfet diode at vbn (2.4 um), whose line is 20 times the diode. A copy from vbn feeds the pfet diode at vbp (8.4 um), whose line is 20 times the diode. The starving current is 2.5 times that of the first schematic, because each drawn ring node carries about 105 fF of wiring.

## Fine tuning

An nfet pair on vctrl shares one res_high_po degeneration resistor (w = 0.35 um, l = 4.8 um). The narrow nfet (0.84 um in two fingers, l = 2.5 um) sinks its share from the diode at ibias_ring, so it reaches both starving lines. The wide one (20 um, l = 1 um) sinks its share from vbp, so it reaches the pfet line alone. On the schematic the split held the fine range between 8.5 and 9.2 % over the three corners. The drawn ring follows its nfet line and hardly its pfet line, and its gain from the nfet line is 0.30 at ss_125c_1v71 and 0.67 at ff_m40c_1v89 (d ln f / d ln I), so the fine range spreads from 6.5 % at ss_125c_1v71 to 23 % at ff_m40c_1v89 (doc/notes/ring-fine-tuning.md). The split is set to hold the gain under 140 MHz/V at every corner, and the fine range at ss_125c_1v71 is open.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V, ground |
| vctrl | input | fine tuning, 0.5 to 1.3 V, preset 0.9 V |
| ibias_ring | input | 20 uA sunk by the bias block from the ring's pfet diode |
| band5 ... band0 | input | band code, 0 fastest, a 1 switches its capacitors in |
| inj | input | gate of the nfet injection switch (three 2 um devices) on ring1 |
| out_div | output | tap of ring1, the injected node, rising when ring1 falls |
| out_pre, out_buf | output | taps of ring2 and ring3 |
| vbp, vbn | output | starving bias lines, shared with the injection pulse generator's replica |
| ring1, ring2, ring3 | inout | the ring nodes, for benches that load or kick them |

## Band banks

Each ring node has its own bank. Bits 2 to 5 are 1, 2, 4 and 8 MIM units (2 um x 4 um) with nfet switches of 0.84 um a unit. Bits 0 and 1 put one and two units in series with three and six units to vss, which gives a quarter and a half of a unit step. Their switches are 1.26 and 2.52 um, because the divided cells lost a third of their weight at ss_125c_1v71 with narrower ones. Bits 0 and 1 together weigh well under bit 2, so that the step from code 27 to 28 stays monotonic under mismatch (doc/notes/ring-band-steps.md). Each band bit passes through two kit inverters (bitK_n, then bitK) next to the banks, and bitK drives the switch gates of all three nodes. An off unit plate is tied to its ring node by an nfet keeper gated by bitK_n, so the plate swings from 0 V to about 1.7 V. An off divided plate is lifted to about vdd - vt by an nfet keeper from vdd. The injection switch on ring1, its dummies on ring2 and ring3 (each three 2 um nfets, sized against the drawn node's capacitance, doc/notes/injpulse-drawn-ring-strength.md) and one identical tap input complete each node. The fixed node MIM of the first schematic was dropped, because the wiring gives more than enough fixed capacitance.

## Results

The ring bench (benches/ring.py) finds the band nearest each target at vctrl = 0.9 V by bisection and measures that band and its neighbours at vctrl = 0.5 and 1.3 V. The taps are loaded by div2, pre32 and outbuf, with a 0.5 pF spine on outbuf. C0 is estimated from the slow-down of band 0 by 20 fF more on every ring node, which the bench puts on the ring1, ring2 and ring3 ports, and the margin runs add 0.3 C0 there.

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| best band, 800 MHz / 1.0 GHz | 32 / 15 | 18 / 2 | 49 / 28 |
| inband_800_pct | 4.27 | 2.55 | 3.78 |
| overlap_800_pct | 10.7 | 5.83 | 22.8 |
| inband_1000_pct | 3.08 | 1.49 | 3.83 |
| overlap_1000_pct | 9.28 | 5.34 | 22.3 |
| kvco_mhz_per_v | 127 | 75.5 | 136 |
| fine_range_pct | 14.1 | 6.42 | 23.4 |
| power_mw | 4.10 | 3.40 | 4.84 |
| c0_ff | 239 | 257 | 219 |
| inband_800_extra_pct | 3.18 | 2.89 | 3.79 |
| inband_1000_extra_pct | 2.25 | -17.7 | 3.40 |

These are the ring bench in the CI run of commit 9b8b400, on the extraction with the tuning split of commit 8e83112 and the three-device injection switch of commit bc76645 (251 to 286 s of CPU a corner). They were read from ten cycles after 3 ns. The bench now reads six cycles after 10 ns, where the ring has settled, which moves the bands nearest 1.0 GHz at tt and ff and 800 MHz at ss by one code (doc/notes/ring-bench-read-settling.md). The gain is read about the preset vctrl; inside a band it is far lower below 0.8 V and far higher above 1.0 V (doc/notes/ring-tuning-knee.md).

On the tuning split alone (commit 8e83112, `signoff sim signoff/ammolite.toml ring --corner C --samples 0`, runs tune_ring_C, 228 to 271 s of CPU each) the fine range read 14.06, 6.47 and 23.42 % and the gain 128, 75.6 and 136 MHz/V. The eight mismatch samples at tt_27c_1v80 (`--samples 8`, run tune_ring_mc, 200 to 219 s of CPU a sample) hold overlaps of at least 11.10 % at 800 MHz (sample 1) and 8.64 % at 1.0 GHz (sample 2), and the targets at least 1.29 % (800 MHz) and 2.50 % (1.0 GHz) inside their bands. The fine range at ss_125c_1v71 and the 1.0 GHz band's extraction margin there are missed. With 0.3 C0 more, band 0 at ss_125c_1v71 runs at only 0.84 GHz at vctrl = 1.3 V, so the margin is a matter of the span, not of the fine range. The ring draws 4.11 mW at tt_27c_1v80 against the 3.0 mW that the architecture's budget gives the ring with its taps, most of it the charge of its nodes.

The schematic before the layout (commit 0cea900, no wiring estimate, 2 um x 2 um units, the first cut's starving current) read, in the same order of corners: fine range 9.19, 8.45 and 8.84 %, gain 137, 124 and 131 MHz/V, 1.0 GHz overlap 7.06, 4.96 and 6.82 %, power 1.61, 1.48 and 1.80 mW, C0 57, 68 and 42 fF (runs ringfix2_C).
