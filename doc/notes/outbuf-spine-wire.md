# Spine wire underestimated

The bench took the spine as 500 um of met3 with 12.5 ohm and 100 fF (0.2 fF/um) at every corner. Magic's extraction with the kit's rules of a 2 um met4 spine over routed met3, under sparse met5 straps and beside other met4 wires, gives 168 fF at typical, 252 fF at high and 120 fF at low capacitance (make spine-wire). On that spine the previous cell (driver 26 um n and 74 um p) gave a falling edge of 118 ps and a rising edge of 111.5 ps at ss_125c_1v71, 120.5 ps rising at ss, -40 C and 1.71 V, and 3.01 mW at tt_27c_1v80, where it had read 99 ps and 2.786 mW on the old estimate.

The fix takes the spine's resistance from the kit's corner parameters (rm4, tol_m4 and the via resistances) and its capacitance from the extraction, chosen by the corner, and widens the driver to 42 um n and 112 um p behind a third stage of 9.6 um n and 19.2 um p. The edges at ss_125c_1v71 are now 83.5 and 84.5 ps and 86.5 ps at ss and -40 C. The power at typical is 3.41 mW, over the 2.8 mW row, because the load and the wire alone take 2.17 mW. A driver scaled to 0.8 of this size meets 100 ps at ss_125c_1v71 (98 and 99 ps) at 3.20 mW, so no sizing meets both rows on this spine.
