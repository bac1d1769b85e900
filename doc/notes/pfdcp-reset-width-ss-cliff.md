# Reset width steep against the delay resistor at the slow corner

With a 1.5 um delay PMOS in series with the reset resistor, the pfdcp timing runs at ss_125c_1v71 gave 62 ps of overlap with a 3.5 um resistor and 143 ps with a 5 um one, while tt_27c_1v80 moved only from 105 ps to 131 ps. At 125 C and the slow corner the PMOS was a large part of the delay stage's resistance, and the overlap sat close to the width at which the output pulse vanishes. The delay PMOS is now 4 um wide, so the resistor sets the delay, and the resistor is 6.5 um long. The overlap is then 130 ps at typical, 146 ps at ss_125c_1v71 and 108 ps at ff_m40c_1v89.
