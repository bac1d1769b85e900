# Layout: generated devices landed on top of each other

The second build of the ring's layout put every device of a stage near the cell's origin, with its wires still drawn where the devices should have been. The first build from an empty folder had been right. Magic's `load` had read the ring_stage.mag saved by the first build, so the cell already held instances named xn_a, xn_b and so on, and `magic::gencell` with an existing instance name changes that instance's parameters instead of placing a new one. The script took the position of the new device from a placement that never happened.

Each cell is now created in memory (`cellname create`) before it is loaded, and the make rule removes build/layout before Magic runs, so no saved cell is read back.
