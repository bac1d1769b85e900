# Search ending on the farther of two bands inside the window

The band search ended on the first code whose count over one window lay inside 16·N ± 2. Where the band step is under about 2.5 % at N = 10 (3.1 % at N = 8), two adjacent codes can both read inside that window, and a search coming from one side stops on the first of them, which can be the farther from N·fref. The logic bench's 1/C tables with 16·N placed 0.3 of a step (1.43 to 1.50 %) from the nearer code show this. Run against the model with its nominal parameters at eight count phases, the sequencer of commit fc694c5 ended on the farther code in all 32 runs: code 28 instead of 29 from code 0 and code 31 instead of 30 from code 63 at N = 10, and code 27 instead of 28 from code 0 and code 28 instead of 27 from code 63 at N = 8. Each of those bands is about 1.0 % from N·fref where the nearer one is 0.45 %, and the difference is fine range that the ring's drift after the search no longer has.

One more window of each band does not settle it, because a count is quantized to 0.63 % at N = 10 and 0.78 % at N = 8. The sequencer now counts the code found over four windows and then its neighbour toward the error over four more, discards the window in which the step to the neighbour reaches the ring, and keeps the code whose sum is nearer 64·N (the code found on a tie). With the fitted typical model the same four tables end on the nearer code at all eight phases, with long counts 2 or 3 from 64·N on the nearer code and 5 to 7 on the farther (doc/blocks/logic.md, Results). The long stage adds nine windows (46.1 us) to the lock time.
