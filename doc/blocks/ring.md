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

The ring bench (benches/ring.py) feeds the ring from the bias block, which runs from a supply of its own, so that power_mw is the ring's alone. It finds the band nearest each target at vctrl = 0.9 V by bisection, sweeps every code at vctrl = 0.5 and 1.3 V, and measures the two chosen bands at every 0.1 V from 0.5 to 1.3 V. The 1.0 GHz band is also run at 0.9 V with the ring's current 5 % below and above the bias block's, which gives d ln f / d ln I. The taps are loaded by div2, pre32 and outbuf, with a 0.5 pF spine on outbuf. C0 is estimated from the slow-down of band 0 by 20 fF more on every ring node, which the bench puts on the ring1, ring2 and ring3 ports, and the margin runs add 0.3 C0 there. Each code's node capacitance is C0 times its period over code 0's (the mean of both vctrl ends), and the bench's log holds it with the table of every code.

A sweep is one transient that steps the band code, in two decks of 32 codes with the time step of each deck's fastest code. Bits 0 and 1 settle far slower than the others, because their divided plates drift after a step: in scratch transients at tt_27c_1v80 and vctrl = 0.5 V, a code read over 4 ns ran 0.04 to 0.08 % off its settled frequency 8 ns after a step of bit 0, against at most 0.03 % 6 ns after a step of bits 2 to 5 (0.04 to 0.06 % on steps across bit 4 or 5). Each deck therefore holds bits 0 and 1 for a group of eight codes, rising and falling in turn, and changes them only between groups, each time by one code, with 12 ns to settle. The other steps get 5 ns, and each code is read over 3.2 periods planned from the frequencies that the search read. An earlier run at tt_27c_1v80 with 6 ns and 3.5 periods read code_step_pct 0.156 and code_overlap_pct 9.07, against 0.161 and 9.05 in the table below. A deck in which a window holds fewer than three rising edges, or whose step gives the fastest code fewer than 50 points a cycle, is run again. In a mismatch sample the bench sweeps every code at 0.9 V alone, reads the bisection from that table, and measures the chosen bands and their neighbours at both vctrl ends.

| figure | meaning |
|---|---|
| code_overlap_pct, code_overlap_at | least overlap of two adjacent codes over 0.5 to 1.3 V, in % of the pair's mean frequency (negative for a pair out of order), and the lower code of that pair |
| code_step_pct, code_step_at | least fall in frequency from a code to the next, in % (at either vctrl end, and at 0.9 V in a sample), and the lower code |
| kvco_step_min_mhz_per_v, kvco_step_max_mhz_per_v | least and largest gain of a 0.1 V step over 0.5 to 1.3 V in both chosen bands |
| dlnf_dlni | d ln f / d ln I of the 1.0 GHz band at 0.9 V, from the ring's current stepped by 5 % either way |
| c0_ff, c63_ff | node capacitance of codes 0 and 63 |
| ibias_ring_ua | the bias block's current into the ring at the operating point |

The bench on the cells of commit d74ce2f (`signoff sim signoff/ammolite.toml ring --corner C --samples 0 -j 1`, runs bench_tt and bench_ss, bench commit 3035b3a) read:

| figure | tt_27c_1v80 | ss_125c_1v71 |
|---|---|---|
| best band, 800 MHz / 1.0 GHz | 32 / 14 | 19 / 4 |
| inband_800_pct, inband_1000_pct | 4.52, 2.37 | 1.78, 2.45 |
| overlap_800_pct, overlap_1000_pct | 10.8, 12.8 | 5.04, 4.12 |
| code_overlap_pct (codes) | 9.05 (15, 16) | 1.41 (15, 16) |
| code_step_pct (codes) | 0.161 (59, 60) | 0.471 (59, 60) |
| kvco_step_min_mhz_per_v, kvco_step_max_mhz_per_v | 29.9, 353 | 25.2, 115 |
| kvco_mhz_per_v, fine_range_pct | 125, 13.9 | 69.8, 5.88 |
| dlnf_dlni | 0.502 | 0.281 |
| c0_ff, c63_ff | 241, 480 | 258, 534 |
| power_mw | 4.08 | 3.44 |
| ibias_ring_ua | 19.97 | 21.08 |
| inband_800_extra_pct, inband_1000_extra_pct | 2.59, 1.82 | 2.32, -16.9 |
| cpu_s | 267 | 240 |

At ss_125c_1v71 the bias block's 21.1 uA runs the ring faster than the former ideal 20 uA, so the chosen bands move by one and two codes. The pair of codes 15 and 16 (bit 4 against bits 0 to 3) misses the 3 % of ring_code_overlap there (doc/notes/ring-code-overlap.md). The smallest step is the step from code 59 to 60 at every corner run, where bits 0 and 1 give way to bit 2.

The earlier bench, on an ideal 20 uA and with only the bands next to each target, read:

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
