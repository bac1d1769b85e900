# Ring: 1.0 GHz margin at the slow corner on the multi-finger stage

The extracted ring with the finished current control and the multi-finger stage (layout of commit 03f95a9, ring of commit ca7efea) misses band_1000_extraction_margin at ss_125c_1v71 with -12.2 %. With 0.3 C0 more on every node, code 0 reaches only 878 MHz at vctrl 1.3 V there. Without it, 1.0 GHz lies at code 7 of 63. At ff_m40c_1v89 800 MHz lies at code 63, 3.1 % above the bottom of that band (ring bench runs bank3_ring_ss_125c_1v71 and bank3_ring_ff_m40c_1v89).

## Cause

The corners spread the ring's frequency by more than the bank's span leaves room for. Code 63 carries 1.93 times C0 at ff_m40c_1v89 and 2.11 times at ss_125c_1v71. Code 0 at ss_125c_1v71 needs to run about 14 % faster, while code 63 at ff_m40c_1v89 must not. The ring's frequency follows its current as its power 0.65 at ss_125c_1v71 and 0.90 at ff_m40c_1v89 (dlnf_dlni), so more current alone lifts the fast corner more than the slow one.

## Fix

Not built, because both changes lie outside the layout. The estimates below scale the bench's figures and were not simulated.

| change | ring current | switched capacitance of the bank | C0 | power |
|---|---|---|---|---|
| more current and a wider bank | about 1.22 times | about 1.35 times (units of about 2 um x 5.4 um) | slightly more | about 1.2 times |
| less fixed capacitance | unchanged | about 1.09 times | about 31 fF less at ss_125c_1v71 (12 %) | about the same |

Most of C0 at ss_125c_1v71 (250.8 fF) lies in the devices. The extraction puts 61.7 to 70.9 fF of wiring and 41.0 fF of the bank at code 0 on each node, so the second way needs a narrower inverter than the present 64 um and 32 um. The fine range at ss_125c_1v71 (7.86 % against 8 %) is set by the tuning pair and is not changed by either.
