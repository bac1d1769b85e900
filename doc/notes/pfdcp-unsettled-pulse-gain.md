# Charge gain above Icp near zero phase offset

The first cut's pfdcp bench measured 0.017, 0.029 and 0.015 fC of net charge per ps of offset at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89, 1.5 to 3 times Icp. Its printed pulse widths showed the cause in the PFD: at ss the difference of the up and dn widths was twice the input offset (172 ps against 130 ps at +20 ps), and the charge per ps of width difference was a further 1.35 times Icp in the pump.

A run with a 0.25 ps maximum step (cells of commit 5797a74, ss_125c_1v71, fb 20 ps late) followed every node of both channels. The reset reached the outputs through the flip-flop node x2, whose rise took about 250 ps at ss because it carries eight gate inputs on a 1.5 um pmos, and then through qi into the output nand. The late channel's output nand node had fallen only to 0.29 V when x2 began to rise (0.20 V with no offset, 0.10 V for the early channel), so each output pulse ended from a different depth. The early channel ended later and the late channel earlier than their inputs alone would give, and the width difference grew faster than the offset. At tt the same node reached 0.06 V and the expansion was 1.5.

The fault is the timing, not the gain itself: the output pulse ended before its start edge had settled. The output nand now takes a third input, stop_b, a buffered copy of clear_b that drives only the two output gates, so both outputs end on the same edge straight from the reset line and x2 no longer lies on the output path. stop_b sits at the top of the nand's nmos stack, so turning it off leaves the stack's inner nodes behind. The lag chain was shortened to six inverters with long, weak nmos devices in its falling stages, which moved the start edge earlier and made the overlap track over corners (see the note on the reset width's corner spread). With the charge pump of the same commit the gain near zero offset fell to 1.20, 1.37 and 1.15 times Icp at tt, ss and ff in scratch runs, and the pfdcp bench with the final pump reads 1.20, 1.42 and 1.15 times its 5 uA. What remains comes from the nand node still settling at ss (its end moves about 3 ps for 20 ps of offset) and from the pump's own response to a short pulse.
