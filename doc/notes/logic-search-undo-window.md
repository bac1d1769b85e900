# Search stopping one code short after a coarse step

With the 1/C band table whose fastest band runs at 1.16 GHz (the review's case R2), a search from code 0 reads 186 at code 0 and, in most count phases, 169 at code 4. The coarse step from there lands on code 8, which reads 154, and the single steps back read code 7 at 157.6 on average, so 157 or 158 depending on the count phase. A sequencer that let any count inside SEARCH_LO to SEARCH_HI end the search stopped on code 7 whenever it read 158, 1.5 % slow, while code 6 reads 161. Run against the model with its nominal parameters and this table, with reset released at 24 times spaced 4 ns apart, that variant ended on code 7 in 21 of the 24 runs.

The cause is the acceptance window meeting the count quantisation: a code whose mean count lies 0.4 below the window edge still reads inside it in some phases. The sequencer therefore ignores the window while it undoes a coarse step. Only a reversal of direction between adjacent codes, or a count of exactly 16·N, ends the undo, on the nearer of the two codes. The same 24 runs of the RTL as built all ended on code 6, 21 of them after reading 158 at code 7. The logic bench repeats this table at eight count phases and requires at least one of them to take the coarse step through code 8.
