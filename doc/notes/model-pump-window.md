# Model: pump charge wrong by up to 0.2 fC with a coarse time step

The first charge-against-offset run forced a time point every 2 ps from 100 ps before to 900 ps after each
pair of refd and fb edges, held two more pumps for the static currents, and took 106 s of CPU at
tt_27c_1v80, most of the fit's budget. Without forced points and with a 20 ps step the same run read
-0.41 fC at -20 ps and +0.53 fC at +20 ps, against -0.31 and +0.34 fC. Forced 2 ps points only at the clock
edges and at the pump pulses, with 50 ps steps in the 430 ps between them, were worse still, because the PFD's
reset loop and lag chain switch in that gap (up rises about 630 ps after refd at tt). The run now forces a
point every 4 ps from 50 ps before each pair of edges to 1.3 ns after it, which leaves room for the slower
gates of the slow corner, lets the step grow to 50 ps in the rest of the cycle, and takes the static currents
from an operating point of their own. At tt_27c_1v80 it agrees with the first run within 0.002 fC at every
offset and takes about 35 s. The fit fails if an up or dn edge falls outside the forced windows.
