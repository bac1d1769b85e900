# Loop: the divider reset was released on a ring edge

The settle bench aligns the divider by moving the release of div_rst in whole ring periods until fb lands
within half a period of refd. The first version placed the release half a period after the reference edge,
which at tt_27c_1v80 fell 20 ps from the counted ring edge. A move of one period then shifted fb by 1.9 ns
and the search alternated between two slots without converging. The release is now placed midway between
two ring edges, half a period after the locked offset of the counted edge, and one period of movement moves
fb by exactly one period.
