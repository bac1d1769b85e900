# Jitter: the kicked ring drifted by more than a kick moves it

The first sensitivity run kicked the extracted ring every four periods from 15 ns after its start and fitted
one period to all edges between kicks. The shifts came out near 10 ps for every kick of 4 fC, with 38 ps rms
of residual, where a kick can move the ring by at most a few picoseconds. With a period that drifts linearly
the residual fell to 67 fs, but the shifts still changed by 0.25 to 0.45 ps when the edges read after each kick
started 2 periods rather than 1.25 periods after it, on shifts of 0.1 to 1.8 ps.

A run with three kicks 20 ns apart showed why. The ring's period still moved by about 0.5 ps a cycle from 35 to
100 ns after the start, as the bias block and the bias lines settled, and a quadratic trend fitted before the
first kick missed the later edges by up to 29 ps. The same kicks against a quiet copy of the ring in the same
transient, read edge for edge, settled to within 1 fs: the first kick's lateness went from -0.195 ps one period
after the kick to -0.122 ps, with a tail of about 2.3 periods from the bias lines that the kick also moves.

The sensitivity run therefore holds a kicked and a quiet copy of the ring (twice the CPU, about 130 s at
tt_27c_1v80), kicks every 5 periods, and reads each segment's final lateness from a + b exp(-t/τ) fitted to all
six edge series with one τ. The fit's residual is 8 fs, and shifts read from 1.25 or 2 periods after each kick,
with τ free or fixed at 2.3 periods, agree within 0.03 ps.
