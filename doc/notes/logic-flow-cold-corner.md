# Logic flow: the cold slow corner missed setup

With the flow repairing at ss_100C_1v60 and ff_n40C_1v95 (CORNERS = slow fast), the routed logic met setup at both with 0.48 ns and 1.95 ns to spare, and the separate timing after routing read -0.96 ns at ss_n40C_1v60. At 1.60 V the slow cells are slower cold than hot, so the view that the flow repaired against was not the slowest one. The failing path was the same long-count path into band_next, about 10.3 ns of cells at ss_n40C_1v60 with the 5 % derate.

The flow now repairs three corners, slow (ss_100C_1v60), cold (ss_n40C_1v60) and fast (ff_n40C_1v95). After routing, the cold corner reads 0.34 ns of setup slack and is the worst of the three.
