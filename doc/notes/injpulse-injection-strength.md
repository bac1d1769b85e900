# injpulse: a full-swing pulse gave a slope that moved with the switch strength

With the width taken from replica stages and a full-swing driver, the prc bench at tt_27c_1v80 read beta 0.66 at a width of 0.32 of the period, and a width near 0.26 would have been needed for 0.45, at the bottom of the width window. Runs with an ideal pulse of 0.3 of the period in place of the generator (exploration only) showed why no single width serves: at full swing beta was 0.64 at tt and 0.54 at ss, and at ff the ring lost its edges altogether, while at a 1.3 V level beta was 0.37 at tt, 0.36 at ss and 0.60 at ff. The ring's current in lock is set by its period and hardly moves over corners, but the switch's current at a given gate voltage does (323, 411 and 512 uA at 1.3 V for ss, tt and ff), and the ring's pull-up is relatively weakest at ff.

The driver now holds inj at a level set by a narrow-fingered diode that takes a copy of the ring's starving current, which gives 1.37 V at ss, 1.31 V at tt and 1.21 V at ff. The end of the pulse passes through more gate delay than its start, so the pulse is wider at ss (0.32 of the period) and narrower at ff (0.27) on top of the part that the replica stages set. Together these held beta between 0.37 and 0.44 in the bench runs recorded in the block document.
