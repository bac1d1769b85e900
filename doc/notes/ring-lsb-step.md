# Ring: LSB cells gave almost no step

The first LSB cells divided a 2 um x 2 um MIM against three units to vss and were switched by a 0.42 um nfet. At tt_27c_1v80 the ring ran faster with code 1 than with code 0 (1.8455 against 1.8431 GHz in a scratch transient), and code 3 was no slower than code 2. The switch resistance of about 1 kohm let the on plate swing by 0.27 V during the fast ring edges, while the mis-charged off plate conducted below ground, so the two states loaded the node almost alike. Wider switches (0.84 um a unit), a divider of two units instead of three and the vdd keeper gave steps of 1.7 to 2.3 % from code 0 to code 32 with no reversal.
