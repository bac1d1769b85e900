# Loop: the free-running ring decks had no operating point at ff

At ff_m40c_1v89 the operating point of every free-running ring deck of the loop benches (band search and fine
gain) failed dynamic gmin, true gmin and source stepping, and fell back to a transient operating point that
took about 11 minutes of CPU a deck. The loop decks themselves, which start with the divider in reset, found
their operating point by dynamic gmin stepping.

The cause is div45 with a static clock. At the operating point the ring sits at its balanced state, so the
tap buffer drives out_div to a rail and div2 holds div2_out still. With the clock high, the precharge and qbar
nodes of the TSPC stages in div45 are driven by no device, and only junction and subthreshold leakage sets
their level. At -40 C that leakage is so small that the Newton matrix is nearly singular. Operating points
of the parts alone, run by `scripts/ff_operating_point.py` on the cells of the corner bench at ff_m40c_1v89:

| deck | outcome |
|---|---|
| div45 alone, clock low | direct Newton |
| div45 alone, clock high | every stepping fails, transient operating point |
| div45 alone, clock high, reset held | direct Newton |
| ring deck with bias, dividers running | every stepping fails, transient operating point |
| ring deck with bias, dividers in reset | dynamic gmin |
| ring deck with an ideal bias current and no divider | direct Newton |
| ring deck with the bias block and no divider | direct Newton |

At tt_27c_1v80 div45 with its clock held high still needed source stepping. The bias block and the off bank
plates were not the cause: the ring with the bias block and every band switch off found its operating point
directly. The free-running ring decks now hold div2 and div45 in reset, as the band search does in the IP,
which loads the taps with the same input stages. The operating point of a band deck at ff_m40c_1v89 then
takes dynamic gmin stepping, and each band run about 25 s of CPU instead of 11 minutes.
