# PFD and pump: no output pulse with slow hot devices and low resistors

At ss_125c_1v71 with low resistors and capacitors (`make crossings`, cells of commit 4888dcb) the pfdcp bench
measured no up or down pulse after 40 ns, and a net charge of 0.13 aC a cycle at every offset from -20 to
+20 ps, so the tracking loop has no phase detector there. Each output starts once its lag chain, a chain of
weak long devices, has passed the flip-flop's edge, and ends on clear_b, which follows the reset gate through a
25 um sky130_fd_pr__res_high_po strip. The overlap that the outputs keep is a resistor delay less a device
delay, so it shrinks where devices are slow and resistors low, and grows the other way: 151 ps at ss_m40c_1v71
and 175 ps at ff_m40c_1v89 with high resistors and capacitors, against 110 to 129 ps at the named corners.

The fix is a reset delay built from devices that track the lag chain, so that the overlap stays a fixed share
of the same device delay. It is not made yet and is listed in signoff/pending as ammolite-crossing-pfd-reset.
