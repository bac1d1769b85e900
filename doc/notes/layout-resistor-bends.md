# Layout: folded degeneration resistor failed DRC and read short

The first tuning branch had a 0.35 um x 150 um degeneration resistor (sky130_fd_pr__res_high_po), drawn by the kit's generator as six segments of 25 um in series. LVS read 148.1 um against 150 um, because each bend counts as about 2 w of length. Segments lengthened by that amount (25.583 um) gave Magic errors at every bend (poly.9, P+ poly.1a), since the length was off the 5 nm grid. Rounding the segment to 0.01 um made LVS and both DRC decks pass.

The generator's length correction is not the same for two segments: a two-segment resistor of 2 x 5.85 um extracted as 7.67 um. The later resistors of 11 and 12 um are therefore drawn straight, so its drawn length is its length, and the wire from its upper end turns down beside its guard ring.
