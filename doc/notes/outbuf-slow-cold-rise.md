# Rising edge too slow at ss and -40 C

A driver of 26 um n and 67 um p met every limit at the three signoff corners (rise 98.5 ps and fall 95.5 ps at ss_125c_1v71). Run outside signoff at ss, -40 C and 1.71 V, the same deck bench outbuf gave a rising edge of 107 ps. At cold the ss pfet's threshold is highest, so the pfet loses more drive than at 125 C, while the nfet gains. The fix moved width from the third stage into the driver's pfet (74 um), with a third stage of 6.5 um n and 13 um p. The rising edge at ss and -40 C is now 98.5 ps and the falling edge at ss and 125 C is 99 ps, at 2.79 mW at typical.
