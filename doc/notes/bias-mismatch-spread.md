# bias: output current spread under mismatch with 4/2 units

With a unit of W/L = 4/2 um for the NMOS pair and the outputs, ten mismatch samples at tt_27c_1v80 (scratch run of bench bias with MC_MM_SWITCH = 1, seeds 1 to 10) gave ibias_ring from 18.7 to 24.0 uA, a standard deviation of 7.4 %. The source resistor of a beta multiplier drops only about 70 mV, so an offset of a few millivolts between the NMOS pair, or between the PMOS mirror devices, moves the reference current by twice its ratio to that drop. The units are now 8/4 um for the NMOS pair, the outputs and the PMOS mirror, which keeps W/L and therefore the pin compliance unchanged and halves the offset. The same ten seeds then gave a standard deviation of 3.7 % (ibias_cp 9.6 to 11.0 uA), and the resistor was retuned from 27 to 27.5 um to bring ibias_cp back to 10.0 uA at typical.
