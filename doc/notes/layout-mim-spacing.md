# Layout: MIM units too close to other metal3

The first bank array placed the 2 um x 2 um MIM units 4.4 um apart with the plate risers beside the capacitors. Both DRC decks refused it: the bottom plates of different bits were closer than 1.2 um (capm.2b, capm.2b_a in the kit's KLayout deck), and Magic found 1062 places where metal3 of another net came within 1.34 um of a capacitor (capm.11). The generator draws the capacitor in the left part of its 3.86 um plate, not in the middle, so the bit 2 exit on the bank's left edge and the via of the node strap sat about 1 um from a capacitor.

The units are now 5.4 um apart, the node strap lies 2.6 um below the lower row, the bit 2 unit sits 0.8 um higher than the other upper units so that its plate is 1.4 um from the bit 0 plate below it, and the array starts 1 um further from the bit 2 exit. Both decks then reported no error.
