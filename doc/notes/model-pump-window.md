# Model: pump charge wrong by up to 0.2 fC with a coarse time step

The charge-against-offset run with a 2 ps step all through took 106 s of CPU, most of the fit's budget. With a
20 ps step and no forced points it read -0.41 fC at -20 ps and +0.53 fC at +20 ps, against -0.31 and +0.34 fC
with the 2 ps step. Forced 2 ps points only at the clock edges and at the pump pulses, with 50 ps steps in the
400 ps between them, were worse still, because the PFD's reset loop and lag chain run in that gap. The run now
forces a point every 4 ps from 50 ps before each pair of edges to 1.3 ns after it, which covers the reset loop
and both pulses at the slow corner, and lets the step grow to 50 ps in the rest of the cycle. At tt_27c_1v80
it agrees with the 2 ps run within 0.002 fC at every offset and takes about 35 s. The fit fails if an up or dn
edge falls outside these windows.
