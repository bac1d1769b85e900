# Ring bench: long deck stalled at the fast corner

At ff_m40c_1v89 the ring bench ran for more than 8 min of CPU time in its second deck, which measured the band ends and then, after alterparam and reset, the capacitance probe at band 0 and the margin search. The same runs at tt_27c_1v80 and ss_125c_1v71 finished within about 3 min. With the KLU solver the operating point of band 0 at this corner failed in dynamic gmin, true gmin and source stepping and fell back to a transient operating point, which the sparse solver got past only by true gmin stepping. With the sparse solver, in turn, the band-end runs at this corner did not finish in 4 min of CPU time, while KLU ran all of them in 100 s. The bench now runs the capacitance probe and the band search with the sparse solver on a fresh circuit, the band ends with KLU, and the margin runs (0.3 C0 on every node) as decks of their own with the extra capacitance set as a parameter, so that no reset follows a long series of runs. The underlying cause, an operating point that converges only with help at -40 C, is not found yet.

The loop benches met the same fallback in their free-running ring decks, and its cause there was div45 with a
static clock, whose dynamic nodes are left to leakage (see the note "Loop: the free-running ring decks had no
operating point at ff"). The ring bench holds no div45. Its band 0 deck at ff_m40c_1v89, rerun as an operating
point alone on the cells of commit 5797a74, was found by dynamic gmin stepping with both solvers, in under 2 s
of CPU each.
