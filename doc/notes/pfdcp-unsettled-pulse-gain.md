# Charge gain above Icp near zero phase offset

With the lag-chain PFD the pfdcp bench at tt_27c_1v80 measured 0.024 fC/ps of net charge near zero offset, 2.4 times Icp. The up and dn pulses last only 100 to 150 ps, about as long as the edges of the nodes that carry them. A run with a 1 ps maximum step showed that the channel whose input arrived first released its output up to 9 ps later than the other, in proportion to the offset: its output NAND node had settled further towards ground before the reset arrived, so it took longer to rise. A separate reset-branch inverter and a stronger output NAND with wider drivers lowered the gain to 0.017 fC/ps at typical. At ss_125c_1v71 the pulse-width difference is still twice the input offset (0.029 fC/ps), and a further increase of the output NAND moved the design closer to the width at which the output pulse vanishes and raised the expansion. The response stays monotonic with no dead zone, but the loop model must use the measured charge gain at each corner rather than Icp alone.
