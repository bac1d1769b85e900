# pre32 losing count at low input frequency when hot

With minimum-length devices in every stage, pre32 divided by 16 instead of 32 at 0.3 GHz input at ff, 125 C and 1.89 V, and failed at 0.2 GHz at 1.71 V, in scratch runs of the dividers bench circuit with the bench's drivers and load. Stage 4 and stage 5 are clocked at one eighth and one sixteenth of the input, so their hold and precharge nodes float for up to 40 ns at 0.2 GHz. Leakage through the off clock transistors pulled the floating hold node up by 0.2 V in 10 ns, the precharge node drooped and qbar settled at mid-rail. At 0.5 GHz, the slowest ring, the margin was less than a factor of two. Stages 3 to 5 now use 0.3 um channels, which cut the leakage enough that pre32 divides exactly down to 0.1 GHz at ff, 125 C and both 1.71 V and 1.89 V, and still toggles at 4.0 GHz at ss_125c_1v71.
