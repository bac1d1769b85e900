# Spine edges too slow in the first cut

The first cut had a spine driver of 22 um n and 52 um p behind a third stage of 8 um n and 19 um p, into a spine modelled as 1 um of met3 (25 ohm). The deck bench outbuf gave a rising edge of 108 ps at tt_27c_1v80 and 124 ps at ss_125c_1v71, with 2.70 mW at typical. The pfet was too narrow for 0.6 pF, and the spine's resistance added 3 to 6 ps to each edge. A wider driver alone pushed the power over 2.8 mW, because the driver's gate takes most of the buffer's own power. The fix was a driver of 26 um n and 74 um p with a lighter third stage, which keeps the power at 2.79 mW, and a spine taken as 2 um of met3 (12.5 ohm). The spine must be drawn to that resistance or less.
