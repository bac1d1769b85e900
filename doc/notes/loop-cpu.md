# Loop: a transistor loop step costs 12 ms

The whole transistor loop (about 410 MOSFETs) costs about 12 ms of CPU for each time step, and every ngspice
start costs about 12 s of model parsing, measured at tt_27c_1v80 with the settle bench's own decks. A first
plan that ran every loop deck at 200 steps per output cycle and re-locked the ring for 14 reference cycles in
every run would have taken about 100 minutes. The settle bench now finds the band on the ring alone, places
the first reference edge of each short run where the free-running ring already is (so the ring locks within
four cycles), runs at a 20 ps maximum step, and forces 5 ps time points only over the last 23 reference
cycles, where the stop rule and the spur are read.
