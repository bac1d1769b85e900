# bias: 0.42/20 pmos pull-up refused by the model at ss

The start-up pull-up was first a single pfet_01v8 of W/L = 0.42/20 um, to keep its running current near 35 nA. At ss_125c_1v71 the operating point aborted with "Fatal: Pclm is not positive" for that device, because the kit's bin for L from 8 to 20 um at the narrowest width gives a negative pclm at the ss corner. The pull-up is now two 0.42/6 devices in series, which stay in the 4 to 8 um bin at every corner. Their current is 62 nA at tt_27c_1v80 and 0.25 uA at the worst crossing run (ff, high resistors, 125 C, 1.89 V), under 3 % of the 10 uA core current.
