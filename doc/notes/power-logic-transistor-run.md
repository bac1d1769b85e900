# Power: transistor run of the logic

The plan gave the logic's power to a transistor run of the synthesised netlist at the reference rate, on the
kit's cell netlists. The netlist holds 1293 cells with 218 flip-flops (yosys, sky130_fd_sc_hd at
tt_025C_1v80), about 9,000 transistors, and that run does not fit the bench's budget of 480 s.

Cause. With the models that the signoff header names (libs.tech/combined, continuous binning) ngspice holds
about 8.1 GB for the deck, about 1 MB a device instance, and its operating point needed dynamic gmin stepping
(96 s) even with every net and every flip-flop's storage nodes set by .ic from the gate-level run. A 5 ns
transient had not ended after a further 100 s. With the kit's ngspice library at tt the deck held 1.2 GB, and
the same 5 ns had not ended after 133 s, with or without uic. The read window needs 360 ns (32 reference
cycles after 4 that settle), so either run would take hours for each mode. These runs were made once at
tt_27c_1v80 on a shared machine and stopped by hand.

The sequencer also reaches its modes only after 12,000 reference cycles of preset, so a transistor run must
start from the gate-level state in any case.

Fix. The bench runs the mapped netlist in Icarus with the kit's functional models (unit delay), from reset
with the register port left on STATUS, and checks the sequencer's state at both ends of one whole count window
(512 reference cycles). OpenSTA then reports the power from the kit's Liberty with that window's activity.
The transistor run stays as an option (`benches/power.py --logic-transistors`), started from the gate-level
state through .ic, for a run outside CI; it has not been run to its end.

The bench also runs the flip-flop that carries most of the logic's power (sky130_fd_sc_hd__dfrtp_1, 196 of
the 218) alone at 100 MHz with D low, on the kit's cell netlist with the header's models, and from the
Liberty with the same activity. At tt_27c_1v80 it drew 1.68 uW from its supply and 0.60 uW to charge its clock
pin through 50 ohm with 100 ps edges, 2.28 uW in all, against 4.13 uW from the Liberty. The Liberty's
sequential internal power is 96 % of the logic's figure, so that figure (0.84 mW) is likely high by up to about
1.8 times.

The Liberty figure leaves out two things. Unit delay shows no glitches, and the netlist has no clock tree, so
clk_ref drives 196 flip-flop clock pins directly. A tree of kit clock buffers adds about C·V²·f for the clock
pins and wiring, some 0.2 mW for 0.5 to 0.6 pF at 100 MHz.
