# Ring bench: a mismatch sample without an operating point

In the CI run of commit 4888dcb the ring bench did not finish within its 30 minutes at tt_27c_1v80 sample 3,
so band_800_overlap_mismatch and band_1000_overlap_mismatch had no value there. The first deck of that sample
(the band search, sparse solver) failed dynamic gmin, true gmin and source stepping and fell back to a
transient operating point that did not end. The same deck without div2, or without pre32, found its operating
point by direct Newton iteration.

The cause is the one met in the loop benches at ff_m40c_1v89 (note "Loop: the free-running ring decks had no
operating point at ff"). At the operating point the ring sits at its balanced state and the taps clock the
dividers with a static level, which leaves dynamic nodes of their TSPC stages driven by no device. The bench
held the dividers out of reset from time zero. It now holds div2 and pre32 in reset until 1 ns, the start that
their resets give them in the IP, and releases them well before the 3 ns that the bench skips. Sample 3 then
found its operating point directly. In the 8-sample run of the ring bench at tt_27c_1v80 on the same cells,
every sample finished in 84 to 99 s of CPU, and sample 3 read 7.46 % overlap at 800 MHz and 6.52 % at 1.0 GHz.
