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

Not mended yet. A tuning branch that carries a standing current, so that its devices are never near threshold inside the fine range, would make the gain nearly constant, and the ring bench should read the gain at both ends of the fine range as well as at the preset. Both change the ring's bias and its layout, and are left for the next repair of the ring with ring_fine_range.
