# Pump offset under mismatch set by the steering node, not by the mirrors

The first estimate of the pump's offset under mismatch (3.9 ps) counted only the up and down mirrors and the lag chains. Scratch runs of the charge pump alone, driven by ideal-edge pulses through kit inverters at 100 MHz with MC_MM_SWITCH = 1 and eight seeds at tt_27c_1v80, gave a charge at zero offset that spread with a standard deviation of 0.29 fC with the first cut's topology and 10 uA, about 28 ps of offset. The mirrors alone account for 1 ps.

The cause is the node behind the steering switches. Each switch moves it by the difference between vctrl and dump, which the dump buffer's offset sets (up to 6 mV in these runs), and by the mismatch of the two switches of a pair. The standard pmos switch conducts 5 to 10 uA with its gate at 0 V and its source only about 1 V, so it works near its threshold and the node sits a threshold above the gate: the pair's threshold mismatch, 20 to 40 mV in the runs, appears in full. Every switch event moves the node's capacitance through that voltage, and in the first cut the node carried the mirror's drain as well, about 25 fF.

Three changes were tried. Cascodes driven from their own bias (the enable devices, now biased from weak diodes) keep the mirror drains off the node, which cut the spread to 0.08 fC with the same switches. Low-threshold transmission gates as switches cut it further, to 0.06 fC, but their channel charge put a steady -0.49 fC a cycle into vctrl with the PFD's own edges (see the note on the low-threshold steering), so the standard switches were kept. A larger dump buffer input pair lowered its offset only a little. The design keeps the cascodes and the standard switches. The pfdcp bench with eight samples at tt_27c_1v80 reads offsets from -22.7 to 15.7 ps (standard deviation 12.3 ps at 5 uA), so the row cp_offset_mismatch is not met. A smaller steering node, or a switch pair that works well above its threshold at mid-range vctrl without the channel charge of the transmission gates, is the next step.
