# bias: start-up kick held the core off on a slow ramp at ff cold

The first start-up device connected gate_p to gate_n. At ff_m40c_1v89 the running core has gate_p (0.54 V) below gate_n (0.71 V), so the kick device, while its gate was high, pulled gate_p up towards gate_n and fought the PMOS mirror. On the 1 ms ramp of bench bias the circuit sat in a state with the kick on, gate_p equal to gate_n at about 0.5 V and under 0.5 uA in the outputs, until the supply reached 1.7 V. The current 2 us after the 90 % point was 0.35 uA, so started_1ms read 0. The kick device now pulls gate_p to vss, which always turns the PMOS mirror on harder, and the core then lifts gate_n until the sense device releases the kick. With that change the 1 ms ramp starts below a 1.0 V supply at ff_m40c_1v89, and every corner and crossing run reads started_1ms = 1.
