# injpulse: PRC bench too slow with one ring per phase

The first prc bench placed 41 copies of the ring, the pulse generator and the tap loads in one deck, one unperturbed and one for each phase. At tt_27c_1v80 ngspice spent 131 s expanding the kit's model subcircuits for 8 copies, and still 44 s for 16 copies with the kit's `ngbehavior=hsa` setting, so the expansion grew with the square of the instance count and 41 copies could not fit the three-minute budget. The bench now writes `set ngbehavior=hsa` into a `.spiceinit` in its run folder and fires all 40 pulses into one ring, one every six cycles, so the netlist holds a single copy. Each shift is read from the settled edges before and after its pulse, to which a quadratic in edge count with a step at the pulse fits within 3 ps. The prescaler and the output buffer are represented in this bench by kit gates the size of their first stages, because the taps are buffered inside the ring and the two blocks cost as much time as the ring itself. A run at tt_27c_1v80 takes 160 to 180 s of CPU time for both N on a shared machine.
