# Agree: the injection-on run had not settled before its step

In the CI run of commit 4888dcb the agree bench stopped at tt_27c_1v80 with "the cycles before the step spread
by 2.01e-12, more than 5% of the response's peak 3.43e-11". The injection-on run of the transistor loop, rerun
from its deck, read the counted edge at +1497.33, +1499.05 and +1499.33 ps from the reference in the three
cycles before the step (cycles 5 to 7 after its start), and near +1500.2 ps once the step had died away. The
run starts with its first reference edge where the free-running ring already is, so the injection still
pulled the ring in over its first cycles, and the 50 ps step's response peaks at 34 ps, against which 2 ps is
6 %. The bench passed at ss_125c_1v71 and ff_m40c_1v89 in the same CI run.

Both loops now take the step on reference edge 12, as the settle bench does, so that the settled cycles are 9
to 11. Each transistor step run is four reference cycles longer.
