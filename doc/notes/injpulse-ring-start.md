# injpulse: ring does not start by itself in the PRC bench

In the prc bench at tt_27c_1v80 the ring sat at its DC operating point for 13 ns before it began to oscillate, and started with `uic` it settled into a stuck state with the injected node low. The three stages are identical, so ngspice finds the symmetric operating point and only round-off breaks it. Every deck of the prc and injpulse benches now starts from the operating point and fires one reference edge at 1 ns, whose injection pulse pulls the injected node low and starts the ring the same way in every run. With the ring's first bias lines the period then drifted from 979 ps to 1028 ps over 30 ns, so the bench fits a quadratic in edge count around each pulse rather than a straight line. With the faster bias lines of the current ring it waits 12 ns before the first pulse, and the band search reads the frequency from 3 to 10 ns after the start.
