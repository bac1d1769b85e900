# Layout: the unit-cell bank leaves the slowest band too fast at ff_m40c_1v89

With the bank of identical units (layout of commit 492726c) and the stage, bias and tuning branch of commit d74ce2f, the drawn bench reads span_margin_pct 20.2, 33.6 and 4.1 % at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89, so drawn_span (at least 5 %) is missed at ff_m40c_1v89. There band 63 at vctrl = 0.5 V runs at 0.767 GHz, 4.1 % under 800 MHz, while band 0 at 1.3 V runs at 2.05 GHz, far above 1.0 GHz.

The bank now leaves 41 fF on each node in code 0 instead of about 80 fF, and C0 at tt_27c_1v80 fell from 239 to 191 fF. The ring current was sized for the heavier node, so every band moved up, and the span now has room at the fast end and none at the slow end at the fast corner.

The fix is to re-centre the ring with the new stage and bias. If the frequency follows the starving current in proportion, as the stage with both edges starved aims to, about 10 % less current moves band 63 at ff_m40c_1v89 near 0.69 GHz and band 0 at ss_125c_1v71 near 1.24 GHz, and lowers the ring's power by about as much. The bank keeps its unit.
