# Jitter: the model bench stopped on a node of the earlier pulse generator

In the CI runs of commits e9f4b91 and 2028428 the model bench at tt_27c_1v80 exited with 1 after its loop
figures, so every row that it holds at tt_27c_1v80 gave no value. Its log carried one line: "model bench
failed: the injection stage xpulse.ref_buf has no drive or no capacitance".

Cause: the jitter estimate times the pulse's start edge through a list of gate stages named by their nodes.
The list still named the earlier pulse generator's reference buffer (ref_b, ref_buf, start_b, start). The
final pulse generator has one inverter from ref_b to start, so the node ref_buf no longer exists. The stage
probe then drove a floating node of its own and read no current.

Fix: the stage list follows cells/injpulse.spice again, from ref through ref_b, start and inj_b to inj. The CI run's
stage deck of commit 2028428, with start in place of ref_buf, reads a drive of 243 uA and 12.4 fF at
tt_27c_1v80. The whole estimate with the fix is first read in the CI run of the commit that makes it.
