# bias: start flags compared separate instances

The first version of bench bias ran four copies of the cell side by side (steady supply, 1 us ramp, 1 ms ramp, en = 0) and compared each ramp copy with the steady copy. Under mismatch every copy draws its own device offsets, so the copies differed by up to 25 % and started_1ms read 0 for seeds 2 and 3 at ff_m40c_1v89 and seed 3 at ss_125c_1v71 although every copy had started. The bench now uses one instance for the steady operating point and both ramps, changing its supply waveform with alter between the runs, so the start check compares an instance with itself. Only the en = 0 figure uses a second instance. With the cell's start-up device removed the bench reads started_1us = 0 and started_1ms = 0 at ff_m40c_1v89, so the flag still catches a core that does not start.
