# Ring: simulation time of the extracted netlist

Magic's extraction of the drawn ring held 207 MOSFETs and 84 MIM units against about 85 and 40 instances in the schematic, because every finger of a multi-finger device and every MIM unit is a device of its own. A ring transient on it (the drawn bench's deck at tt_27c_1v80, band 0, 36 ns) took 65 s of CPU against 27 s on the schematic, and every bench that holds the ring would have slowed alike.

The fix is scripts/merge_parallel.py, which `make extracted` runs on the netlist that `signoff extract` writes. Fingers with the same gate, bulk, model, width and length between the same two nets, either way round, become one device with m and mult equal to their count, with each junction's area and perimeter averaged so that the totals are kept. MIM units with the same plates and size become one arrayed unit. Every parasitic capacitor is kept. The merged netlist is the `extracted` view of the ring in signoff/ammolite.toml, and signoff matches it against the schematic in each run.

On the same deck the merged netlist gave the same frequency and supply current to all printed digits (1.039167 GHz, 1.55749 mA) in 33 s of CPU. The ring bench on the re-centred ring still took 340 to 420 s a corner against 230 to 285 s on the schematic, because of the 635 parasitic capacitors and the larger node capacitance.
