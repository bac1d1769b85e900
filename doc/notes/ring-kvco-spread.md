# Ring: fine gain spreads 2:1 over corners

The ring bench gives Kvco = 140 MHz/V at tt_27c_1v80, 97 MHz/V at ss_125c_1v71 and 193 MHz/V at ff_m40c_1v89 in the 1.0 GHz band, so the fine range is 6.4 % at the slow corner and Kvco is above 150 MHz/V at the fast one. Two factors multiply. The degeneration resistor sets the vctrl current, and res_high_po is 1.21 times nominal at the slow corner (high sheet resistance, +0.05 %/K) but 0.83 times at the fast one. The ring's sensitivity to its starving current, d ln f / d ln I, is also 0.52 at the slow corner and 0.76 at the fast one, because the hot slow inverters limit the edges there. A less degenerated tuning nfet made the spread worse (2.3:1), since its mobility rises in the cold. This is not fixed. A tuning current referred to the bias current instead of a resistor, or stronger inverters against the starving devices, are the candidate fixes. The band rows still hold at every corner, with 3.7 % overlap at ss_125c_1v71 as the smallest margin.
