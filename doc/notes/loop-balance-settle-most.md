# Balance run that settles for its longest allowed time

On the rebuilt ring the injection-locked loop settles more slowly (an effective beta of about 0.22 at
tt_27c_1v80 and N = 10 in the corner bench's long runs, against 0.35 to 0.37 in the prc bench), so a balance run
of the corner bench at tt_27c_1v80 kept settling for all of SETTLE_MOST cycles. Its read cycles then ran one
reference cycle past the last reference edge of the run's schedule, and the bench stopped with an index error
(run lead_corner_tt4 of this rebuild, before the fix).

The schedule held SETTLE_MOST plus the read cycles, but a run that settles for all SETTLE_MOST cycles reads from
the cycle after them, and its last read cycle needs the edge that ends it. The schedule now holds one cycle more.
No run that settled earlier changes.
