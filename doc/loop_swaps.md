# Loop runs from behavioural blocks to transistors

The loop was first closed with every block behavioural (`behavioural/`), then with the transistor blocks
swapped in. Each step is the settle bench at tt_27c_1v80 with some blocks given their behavioural views, run by
`scripts/swaps.py` (`python3 scripts/swaps.py HEADER NETLIST`, folders under build/swaps/). The table keeps the
runs of the bench and cells of this commit. The behavioural views are not fitted to the transistor blocks yet,
so their delays and injection strength are first guesses, and a mixed loop balances wherever those guesses put
it.

| step | transistor blocks | result | spur (dBc) | correction (ps) | beta | CPU (s) |
|---|---|---|---|---|---|---|
| behavioural | none | locked, 10 cycles in each of the last 20 reference cycles | -26.7 | -45.3 | 0.20 | 62 |
| pulse, pump, bias, buffer | bias, injpulse, pfd, cp, lpf, outbuf | balanced at 0.829 V, then slipped one cycle after the 100 ps step | | | | |
| all but the buffer | all but outbuf | balanced at 0.895 V, 10 cycles per reference cycle, but the correction read from the behavioural buffer's edges never stayed within 0.5 ps for 20 cycles in 56 cycles | | | | |
| all transistors | every block | the settle bench itself, see the README | | | | |

The behavioural run balances 186 ps away from the ideal alignment, because the behavioural pulse generator's
delays are untrimmed guesses, and its spur says nothing of the design. The slip in the second step comes from
the behavioural ring's injection strength, which was not fitted to the transistor ring's phase response: the
offset of 410 ps between refd and the divided edge needed a correction that the behavioural ring could hold only
at small errors. Fitting each behavioural view to its block's bench at each corner belongs to the corner
bench, which is not built yet.
