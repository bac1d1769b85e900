# Dip on the fb output of the first div45

The first div45 retimed count1 directly, so fb was low for three of five clock periods (N = 10). Whenever a TSPC flop samples a low input again, its precharge node must fall while the clocked output stack is already on, and qbar dips until the precharge node gets there. In a scratch run of div2 and div45 at 1.0 GHz (the dividers bench circuit, tt_27c_1v80) the retiming flop's qbar fell to 0.66 V and fb rose to 0.24 V at every clock edge that kept it low. That is below the threshold of the PFD's NAND input, but it is a spurious pulse on the loop's timing edge and it grows with a weaker precharge stage. The fix decodes the end of the count (state 101, low for exactly one clock period) and retimes that, so the retiming flop's qbar is high for one period and never holds a high level across an edge. fb now stays within 4 mV of its rail at tt, ss and ff, and it is low for one clock period in each output period.
