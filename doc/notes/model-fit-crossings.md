# Model: band-law runs too short or too coarse at the crossings

At the crossings (`make crossings`) the model bench stopped in its band law at all four corners. Each law
run's time step comes from an expected frequency, 2.2 GHz at code 0 falling as 1/(1 + 0.036 code), and its
length from 3 ns of settling and a window of at least 6 ns. At ff_125c_1v71 band 0 ran at 2.333 GHz, and at
ss_125c_1v71 with low resistors and capacitors band 63 at 0.730 GHz, both past the frequency that their step
allowed. At ss_m40c_1v71 band 8 had not settled within 3 ns (its periods spread 22 ps) and band 32 made two
edges in its window, and at ff_m40c_1v89 with high resistors and capacitors band 63 made two edges. The ring's
current from the bias block is 13.6 to 31.1 uA at these corners, against about 20 uA at the named ones, and
the ring takes longer to settle where that current is low.

A law run that had not settled or made too few edges is now repeated once in a second deck with four times
the settling time and window, and a run too fast for its step is repeated with a step for 1.2 times its
measured frequency. A run that fails its second deck still stops the fit. No run at the named corners is
repeated. The fits past the band law at the crossings are recorded in doc/crossings.md.
