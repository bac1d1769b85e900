# Layout: folded degeneration resistor failed DRC and read short

The degeneration resistor (sky130_fd_pr__res_high_po, 0.35 um x 150 um) was drawn by the kit's generator as six segments of 25 um in series. LVS read 148.1 um against 150 um, because each bend counts as about 2 w of length, and segments lengthened by that amount (25.583 um) gave Magic errors at every bend (poly.9, P+ poly.1a), since the length was off the 5 nm grid.

Each segment is now (l + 2 w (segments - 1)) / segments, rounded to 0.01 um. LVS matches and both DRC decks pass.
