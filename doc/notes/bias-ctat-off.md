# Bias: the falling branch stayed on with the block disabled

With en = 0 the falling branch's follower stayed on and the block drew 6.06 uA at ff_m40c_1v89 (off current, bias bench), because the follower's gate node (ctat_gate) had no pull-down.

## Fix

An nfet on enb now pulls ctat_gate low when the block is disabled, and the off current reads 0.19 uA at ff_m40c_1v89.
