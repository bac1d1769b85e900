# Layout: the drawn ring nodes carry twice the schematic's capacitance

The first layout placed the three stages, taps and banks side by side over one channel, with the ring nodes on metal2 tracks across the whole block between vss tracks, so that all three were alike. Magic's extraction put 150.6 fF of wiring on each node, 92 fF of it to vss, and band 0 ran at about 0.66 GHz at tt_27c_1v80 against 1.70 GHz on the schematic. The tracks were 370 um long, and most of their capacitance was to the shielding vss tracks beside them.

Rows of one node each (bank, stage and tap over their own channel) brought the wiring down to 98 fF a node, and mirroring the banks so that their ports face a gap that carries the ring risers, putting the node keepers first in the bank and joining the upper MIM units straight down to the lower ones brought it to 80.6 fF. With the tuning branch of commit 0cea900, band 0 then ran at 0.715 GHz at tt_27c_1v80, 0.623 GHz at ss_125c_1v71 and 0.857 GHz at ff_m40c_1v89 (drawn bench, layout of commit f3d7a9d), and drawn_span reads -28.5, -37.7 and -14.3 %.

About 13 fF of each node comes with the kit's 2 um x 2 um MIM units as Magic extracts them, and a further 25 fF with the stages, taps and bank devices that the node joins. Taking the period as proportional to the node capacitance, the schematic's band 0 (1.642 GHz at tt_27c_1v80, 1.392 GHz at ss_125c_1v71) corresponds to about 62 fF a node, and even 40 fF of wiring would leave band 0 near 0.85 GHz at ss_125c_1v71. The miss stays open until the bank is re-centred from this extraction.
