# Loop: the search at N = 8 chased the 20 ps step's error

In the profile of commit 4a8b48e the corner run at N = 8 (tt_27c_1v80, band 32) took seven balance runs and
836 s of CPU. Its coarse runs put the balance between 0.99518 V (+0.226 fC a cycle) and 1.00515 V (-0.057 fC),
and three final-format runs followed at 1.00183, 1.00643 and 1.00479 V, reading +0.080, -0.044 and -0.012 fC.
The run at 1.00643 V read more charge than the coarse run at 1.00515 V, although the charge falls as vctrl
rises. The search took this for final runs that settle elsewhere than coarse ones, because they read later
cycles, and gave them a bracket of their own.

Rerunning the coarse deck of 1.00515 V, and the same deck at 1.00479 V, showed that the read cycles were not
the cause. At 1.00479 V cycles 9 to 12 read -0.020 to -0.016 fC, drifting on to the -0.014 to -0.012 fC of
cycles 17 to 26 of the final run there, while at 1.00515 V they read -0.067 to -0.058 fC: 0.042 fC apart for
0.36 mV. Both decks at a 5 ps step read 0.0075 fC apart. Every run of that search, the final ones too, stepped
at 20 ps (doc/notes/loop-read-step.md), and the charge error of that step jumps by about twice the 0.02 fC
tolerance between runs a fraction of a millivolt apart. The search ended on the first run whose error happened
to lie within the tolerance.

## Fix

Every balance run is now one kind of run: 5 ps time points from its start, the start error left to die away
until the counted edge moves by less than 0.3 ps a cycle, then the read cycles. A run is only shortened, when
its charge shows early that it is off the balance, and never read in another form. At 5 ps the same search at
N = 8 found 1.00206 V in four runs (first version of this bench, doc/blocks/loop.md), the last two within
1.1 mV reading +0.027 and +0.004 fC.
