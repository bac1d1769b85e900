# Layout: 4.0 um bank units left the slowest band too fast at ff_m40c_1v89

With the drawn bench fed by the bias block's schematic (commit 7a8bb4b) and bank units of 2 um x 4.0 um, drawn_span read 4.33 % at ff_m40c_1v89 against its 5 % (`signoff run signoff/ring.toml -j 2`). There band 63 at vctrl = 0.5 V ran too close to 800 MHz.

## Fix

The units were lengthened to 2 um x 4.2 um (commit f3a7fc6), and tests/faults/ring_cap_half.patch now draws its short unit at 2 um x 2.1 um. Units of 4.3 and 4.4 um failed DRC and LVS in the bank rows. With 4.2 um units the drawn bench (`signoff sim signoff/ring.toml drawn --corner C --samples 0 -j 1`, layout and cells of commit f3a7fc6, runs docs2_drawn_C) read span_margin_pct 27.0, 12.1 and 6.67 % at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89.
