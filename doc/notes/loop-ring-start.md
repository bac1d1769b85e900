# Loop: the ring did not start from its operating point

The three-stage ring settles at its balanced operating point, where every node sits mid-rail, and ngspice
never leaves it. Holding one ring node low with .ic made the operating point fail gmin and source stepping
and fall back to a transient operating point, which took minutes for each run of the settle bench at
tt_27c_1v80. Every loop and ring deck now starts the ring with one injection pulse 0.3 ns after the start
(an early reference pulse in the loop decks, a pulse on inj in the ring-only decks), so the ring's phase
before the first counted reference edge is the same in every run.
