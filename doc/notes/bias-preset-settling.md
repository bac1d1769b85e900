# Preset settling of the loop filter

vpreset came from a 2 x 100 kohm divider, so the filter preset through about 71 kohm (50 kohm of divider, the switch and the 20 kohm zero resistor) into 105 pF, a time constant of about 7 us at tt_27c_1v80 and 9 us at ss_125c_1v71. A band search that started after a 5 us wait read its first windows 1.5 to 3 % slow. The resized filter (210 pF at tt) would have made this worse.

The divider is now 2 x 50 kohm, 25 kohm seen from vpreset, for 16 uW more at typical and 21 uW more at ff_m40c_1v89. The bias block then draws 0.104, 0.097 and 0.117 mW at the three corners, inside its 0.15 mW. The circuit is otherwise unchanged and the logic waits for the filter: the pfdcp bench presets the filter from 0 V through the bias block and reads the time at which both filter nodes are within 0.1 % of vpreset, 69.9 us at tt_27c_1v80, 94.0 us at ss_125c_1v71 and 50.5 us at ff_m40c_1v89, and 120 us with slow devices at -40 C (pfdcp runs of `make pump-crossings`). The logic must hold preset for at least 12,000 reference cycles. A buffer was not chosen because its tail current must slew 200 pF, and a bypass of the zero resistor needs a port that the filter does not have.
