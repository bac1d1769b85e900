# PFD reset loop too slow for a 150 ps reset pulse

The first PFD used the six-NAND edge-triggered flip-flop with its output latch and a resistor delay in the reset path. The pfdcp bench at tt_27c_1v80 measured a 480 ps overlap of up and dn with only 11 kohm of delay resistance, because the loop held six gates and the kit's PMOS pull-ups are slow (60 to 130 ps a stage). Removing the output latch and upsizing the loop gates still left 356 ps. The fix takes up and dn from the flip-flop's internal node x2 and holds back their rising edge by an eight-inverter lag chain, so the gate delay of the reset loop is cancelled by a chain of the same gate types. The delay resistor then sets the remaining overlap. The overlap is a difference of two long delays, so a lag chain that is too long makes the output pulse vanish: at ss_125c_1v71 the overlap fell from 120 ps to no pulse at all when the resistor was shortened from 3.5 um to 2 um.
