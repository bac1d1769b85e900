# Reference watchdog: late after a loss, and tripped by a band step

The first watchdog set ref_lost when the pre_clk count since the last window toggle reached twice the last whole window plus four. In the logic bench, with the reference stopped just after a window toggle at N = 10, ref_lost rose 2.26 windows after the stop, against the requirement of two. A stop just after a toggle leaves the whole limit to run after the stop, and once the reference is gone the PFD drives vctrl to a rail, so the ring slows and each counted cycle takes longer.

The limit was then cut to one and a half times the last whole window, which flagged the same loss 1.65 windows after the stop. That version failed the bench's band table with a gap (codes up to 31 above 1.3 GHz, codes from 32 below 0.75 GHz). The coarse step from code 32 (count 120) to code 28 (count 211) raised the count by three quarters, the watchdog set ref_lost inside the first window at code 28, and the sequencer was reset. The window that cleared ref_lost was not taken as the new measure, so every later window at code 28 tripped it again and the logic never left reset.

The limit now depends on whether the tracking loop is closed, which the watchdog takes from ftl_en through a synchroniser. With the loop closed the band is fixed and the count moves by a few percent at most, so the limit is one and a half times the last whole window. Before that, while the band can step, the limit is 768 cycles, one and a half windows of a 100 MHz pre_clk, which no band of the ring reaches. Every window, the one that ends a loss included, becomes the new measure. Both failing cases pass in the bench, and every case that does not stop the reference checks that ref_lost never rises.
