# Ring: the drawn ring's tuning curve bends at about 1.0 V

The agree bench in the CI run of commit 9b8b400 found no transistor balance within its eight runs at tt_27c_1v80 and ff_m40c_1v89. It starts from the model's balance (0.754 V in band 15 at tt), and the transistor loop balanced near 0.95 V, so every run but the last stepped the full 30 mV. At ss_125c_1v71 it found the balance, but no model vctrl gave the transistor run's settled drift. The injection itself now pulls the ring in within the first alignment run at every corner.

A scratch sweep of the ring alone (the model's own ring deck with the bias block, on the cells and extraction of that CI run, run through ammolite.fits.ring_runs) gave the free-running frequency in the band that the model chose for 1.0 GHz:

| vctrl (V) | tt_27c_1v80, band 15 (GHz) | ss_125c_1v71, band 4 | ff_m40c_1v89, band 29 | tt, commit 7314239, band 15 |
|---|---|---|---|---|
| 0.5 | 0.9711 | 0.9766 | 0.9578 | 1.0164 |
| 0.6 | 0.9745 | 0.9793 | 0.9611 | 1.0181 |
| 0.7 | 0.9813 | 0.9832 | 0.9706 | 1.0216 |
| 0.8 | 0.9893 | 0.9878 | 0.9826 | 1.0270 |
| 0.9 | 0.9983 | 0.9933 | 0.9951 | 1.0374 |
| 1.0 | 1.0145 | 1.0017 | 1.0096 | 1.0557 |
| 1.1 | 1.0433 | 1.0130 | 1.0438 | 1.0793 |
| 1.2 | 1.0781 | 1.0244 | 1.1092 | 1.1050 |
| 1.3 | 1.1103 | 1.0344 | 1.1867 | 1.1284 |

The gain is 35 to 90 MHz/V below 0.8 V and rises to 320 MHz/V at 1.2 V at tt and to 775 MHz/V between 1.2 and 1.3 V at ff. The ring bench reads the gain at the preset vctrl (0.9 V), where it is 128 MHz/V at tt, so ring_fine_gain passes while the band's gain spreads nine to one over the fine range. The curve had the same knee before the tuning split was re-set (last column), so it comes from the tuning branch itself: xtune and xtunep carry almost no current until vctrl is a threshold and an overdrive above the 0.13 V at the degeneration node, and then their current rises as the square of the overdrive.

The model's tuning law is a quadratic through each band's frequencies at 0.5 V, the preset and 1.3 V, which cannot follow a knee, so its balance and its open-loop vctrl miss the transistor loop's by about 0.2 V, and model_agreement has no value.

## Repair tried on branch knee, not built into the ring

Two attempts on branch knee (commits 953a38e and 88e6dd5, drawn, extracted and run on the ring and drawn benches) rebuilt the tuning branch from two halves that each have their own degeneration resistor (res_xhigh_po, w = 0.35 um), so that neither needs to be near threshold anywhere inside the fine range.

| device | size | role |
|---|---|---|
| xtune | nfet, w = 2 um, l = 1 um | nfet half, sinks (vctrl - vgs)/R from its own pfet diode |
| xdegen | res_xhigh_po, l = 24.7 um | its degeneration, 2.8 uA at vctrl = 1.3 V (tt_27c_1v80) |
| xtunediode, xtunemirror | pfet, w = 4 um and 16 um, l = 0.5 um | the nfet half's diode at 0.75 V or more and its 4x mirror into vbn |
| xtunep | pfet, w = 4 um, l = 1 um | pfet half, sources (vdd - vctrl - vsg)/R into ibias_ring, off above about 1.0 V |
| xdegenp | res_xhigh_po, l = 18.5 um | its degeneration, to vdd |
| xmirror | pfet, w = 14.4 um (4.8x), was 12 um | lifts the whole curve, so that band 0 still reaches 1.0 GHz with 0.3 C0 more at tt_27c_1v80 |

The nfet half cannot simply sink from ibias_ring. That node sits at 0.52 to 0.57 V, and a degenerated nfet whose source climbs to about 0.5 V at vctrl = 1.3 V leaves saturation there, which bent the first trial over at the top (k1 below). Its own diode holds its drain at least 0.19 V higher. The old nfet into vbp was dropped, because the ring hardly follows its pfet line (doc/notes/ring-fine-tuning.md).

### The trade

With a gain that is nearly constant, the fine range is the preset gain times 0.8 V, so the spread of the gain over the corners passes straight to the fine range. The ring's own gain from its nfet line spreads 2.2 to 1 from ff_m40c_1v89 to ss_125c_1v71, and both resistor kinds are higher at the slow corner (res_xhigh_po 237, 206 and 175 kOhm for l = 28 um at ss, tt and ff, res_high_po 33.6, 28.8 and 24.7 kOhm, .op of the kit models). A linear branch therefore gives about 3 to 1 in fine range, and with 140 MHz/V at ff_m40c_1v89 it leaves 3.4 % at ss_125c_1v71 and 6.8 % at tt_27c_1v80 (L7 below). The old curve hid part of that spread in its knee, whose place moves with the threshold. The two halves keep a little of it, because the pfet half turns off later at ss_125c_1v71 (vdd - vt is 0.98 V there and 0.86 V at ff_m40c_1v89). So the pfet half is made strong enough to hold 8 % at tt_27c_1v80, and the gain at 0.5 V is then 1.8 to 2.4 times that at 1.3 V, more than the 2 to 1 aimed for at tt_27c_1v80 and ss_125c_1v71.

A flat branch also loses the reach that the knee gave band 0 at 1.3 V, which the extraction-margin rows use. Attempt 1 missed band_1000_extraction_margin at tt_27c_1v80 (-5.09 %) and band_800_extraction_margin at ss_125c_1v71 (-0.51 %), both met before. Attempt 2 lifts the whole curve with the 4.8x mirror and shortens both resistors to keep the fine range, at 0.23 mW more in the ring at tt_27c_1v80.

### Scratch sweeps

The sweeps are the ring bench's own deck and measurement (benches/ring.py, ideal 20 uA at ibias_ring) on the extraction, with the tuning devices replaced for the trials, one band near 1.0 GHz per corner, vctrl 0.5 to 1.3 V in 0.1 V steps (build/scratch/sweep.py, not committed). Gains are read as the ring bench reads them at 0.9 V (0.8 to 1.0 V) and over the first and last 0.1 V step at the ends.

| trial | tuning branch | gain at 0.5 / 0.9 / 1.3 V (MHz/V), tt | ss | ff | fine range (%), tt / ss / ff |
|---|---|---|---|---|---|
| committed before (commit ad85b11) | xtune and the nfet into vbp on one res_high_po | 35 / 127 / 322 | 29 / 74 / 113 | 33 / 135 / 797 | 14.08 / 6.50 / 23.42 |
| k1 | nfet half into ibias_ring (l = 28 um) and pfet half (l = 28 um) | 127 / 106 / 47 | 73 / 60 / 20 | 166 / 148 / 109 | 8.26 / 4.55 / 12.36 |
| L7 | low-threshold nfet (4 um, l = 1 um, l = 7 um of res_xhigh_po) into a low-threshold pfet mirror 1:1 into vbn | 76 / 89 / 85 | 38 / 43 / 41 | 112 / 140 / 138 | 6.81 / 3.43 / 10.66 |
| M2 | L7 at 8.5 um with a pfet half of 20 um | 183 / 103 / 73 | 96 / 61 / 36 | 267 / 148 / 118 | 9.36 / 5.19 / 13.99 |
| S4, attempt 1 | nfet half into its own diode (30 um), pfet half (26 um) | 133 / 103 / 80 | 76 / 60 / 40 | 175 / 143 / 123 | 8.66 / 4.89 / 12.44 |
| A_15 | S4 with a 5x mirror, 24 and 21 um | 134 / 89 / 65 | 73 / 54 / 33 | 201 / 143 / 119 | 7.76 / 4.27 / 12.72 |
| B6, attempt 2 | S4 with a 4.8x mirror, 24.7 and 18.5 um | 150 / 94 / 68 | 83 / 57 / 35 | 221 / 145 / 121 | 8.42 / 4.64 / 13.43 |

The low-threshold branch (L7) is the straightest, within 1.25 to 1 at every corner, but misses the fine range at tt_27c_1v80. Trials before attempt 1 used bands 15, 4 and 29 (tt, ss, ff), and those after it bands 20, 6 and 37, because the stronger mirror moves 1.0 GHz to slower bands.

The full curves on the extraction of each attempt, in the ring bench's 1.0 GHz bands (GHz):

| vctrl (V) | attempt 1, tt, band 15 | ss, band 4 | ff, band 29 | attempt 2, tt, band 19 | ss, band 6 | ff, band 36 |
|---|---|---|---|---|---|---|
| 0.5 | 0.9414 | 0.9416 | 0.9132 | 0.9425 | 0.9708 | 0.9162 |
| 0.6 | 0.9547 | 0.9492 | 0.9307 | 0.9576 | 0.9791 | 0.9384 |
| 0.7 | 0.9690 | 0.9569 | 0.9509 | 0.9730 | 0.9872 | 0.9626 |
| 0.8 | 0.9825 | 0.9643 | 0.9703 | 0.9867 | 0.9947 | 0.9845 |
| 0.9 | 0.9939 | 0.9709 | 0.9860 | 0.9974 | 1.0010 | 1.0008 |
| 1.0 | 1.0031 | 0.9764 | 0.9989 | 1.0057 | 1.0061 | 1.0136 |
| 1.1 | 1.0115 | 0.9809 | 1.0112 | 1.0129 | 1.0102 | 1.0258 |
| 1.2 | 1.0195 | 0.9850 | 1.0235 | 1.0199 | 1.0138 | 1.0381 |
| 1.3 | 1.0275 | 0.9890 | 1.0358 | 1.0267 | 1.0172 | 1.0502 |

In attempt 2 the steepest 0.1 V step is 2.3 (tt), 2.4 (ss) and 2.0 (ff) times the flattest, against 10, 4.4 and 24 before.

### Ring and drawn benches

Both attempts were run after `make layout extracted` with `signoff sim signoff/ammolite.toml ring --corner C --samples 0 --out build/runs/knee_ring_C -j 1`, and attempt 2 also with `signoff sim signoff/ring.toml drawn --corner C --out build/runs/knee_drawn_C -j 1`. Attempt 2 reused the run folders of attempt 1. DRC (Magic and the kit's KLayout deck) and LVS were clean on both (`signoff run signoff/ring.toml --only drc,lvs`).

| commit | corner | fine range (%) | gain (MHz/V) | band_800 inside / overlap (%) | band_1000 inside / overlap (%) | extraction margin 800 / 1000 (%) | power (mW) | drawn span margin (%) | CPU (s), ring / drawn |
|---|---|---|---|---|---|---|---|---|---|
| 953a38e | tt_27c_1v80 | 8.61 | 103.5 | 1.58 / 5.24 | 3.76 / 7.48 | 3.74 / -5.09 | 4.04 | not run | 229 / - |
| 953a38e | ss_125c_1v71 | 4.84 | 61.3 | 1.92 / 4.06 | 1.58 / 3.72 | -0.51 / -20.39 | 3.35 | not run | 214 / - |
| 953a38e | ff_m40c_1v89 | 12.48 | 144.9 | 4.69 / 11.52 | 4.77 / 11.48 | 4.80 / 5.18 | 4.76 | not run | 256 / - |
| 88e6dd5 | tt_27c_1v80 | 8.44 | 94.6 | 3.11 / 6.64 | 2.67 / 7.46 | 2.94 / 1.56 | 4.33 | 23.6 | 182 / 63 |
| 88e6dd5 | ss_125c_1v71 | 4.64 | 57.1 | 1.48 / 3.86 | 1.72 / 3.55 | 1.37 / -16.78 | 3.53 | 8.2 | 166 / 68 |
| 88e6dd5 | ff_m40c_1v89 | 13.41 | 146.2 | 5.14 / 12.88 | 5.06 / 12.52 | 5.18 / 3.40 | 5.17 | 8.4 | 196 / 81 |

The best bands of attempt 2 are 39 and 19 at tt_27c_1v80, 22 and 6 at ss_125c_1v71, and 63 and 36 at ff_m40c_1v89, so at ff_m40c_1v89 800 MHz now sits in the slowest band. The drawn span reads 1.323 and 0.611 GHz at tt_27c_1v80, 1.082 and 0.498 GHz at ss_125c_1v71, and 1.596 and 0.733 GHz at ff_m40c_1v89 (band 0 at 1.3 V, band 63 at 0.5 V).

### Still open

ring_fine_range at ss_125c_1v71 falls from 6.42 to 4.64 %, the cost of a curve without the knee (above). Holding 8 % there with at most 150 MHz/V at ff_m40c_1v89 needs a tuning current that is about 1.5 times larger, against the bias, at the slow corner than at the fast one, while the resistors give about 0.7. ring_fine_gain at ff_m40c_1v89 (146.2 MHz/V) and ring_fine_range at tt_27c_1v80 (8.44 %) are both within 4 % of their limits, so any further trade of one against the other has no room left. band_1000_extraction_margin at ss_125c_1v71 improves from -17.7 to -16.8 % and stays a matter of the span. The ring draws 4.33 mW at tt_27c_1v80, 0.23 mW more than before. The bench's gain should still be read at both ends of the fine range as well as at the preset. Under mismatch (`--samples 8` at tt_27c_1v80 on commit 0126560, whose extraction is that of attempt 2, run knee_ring_mc, 72 to 78 s of CPU a sample) the overlaps are at least 6.19 % at 800 MHz (sample 1) and 4.94 % at 1.0 GHz (sample 7), limit 3 %, against 11.10 and 8.64 % with the earlier branch.

The attempts are not merged: no whole CI has run on them, and they trade the fine range at ss_125c_1v71 (6.42 to 4.64 %) and 0.23 mW of ring power at tt for the straight curve. A quadratic through 0.5 V, 0.9 V and 1.3 V follows attempt 2's curve at tt_27c_1v80 within 0.24 % of frequency in a scratch check, so the model's tuning law would hold on it.
