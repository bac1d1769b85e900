# One neighbour short of the nearest band at the fast corner

The long stage of the band search compares the band found with one neighbour. In the model bench at ff_m40c_1v89 (`signoff sim signoff/ammolite.toml model --corner ff_m40c_1v89 --samples 0 -j 1`, RTL of commit 933df13, cells of commit fc694c5), the sweep with every band 1/2 of a step faster ended on code 36 from code 63 at both count phases. That band runs at -0.96 % at vpreset, while code 34 runs at +0.13 %, so search_sweep_excess_pct read 0.83 % and search_sweep_band_error_pct 0.96 %. The same sweep read 0 and 0.013 % of excess at tt_27c_1v80 and ss_125c_1v71. The bench's lock runs at N = 8 and ff show it too: the search from code 0 ended on code 57 (+0.64 % from 800 MHz) and the one from code 63 on code 60 (-1.00 %), while code 58 runs at -0.11 %.

The cause is the drawn ring's uneven steps beside 1.0 GHz at ff: 0.80 % from code 37 to 36, 0.28 % from 36 to 35 and 0.82 % from 35 to 34 in the scaled table. The short stage stopped on code 37 (158, -1.76 %) and the long counts moved it to code 36, but codes 35 (-0.68 %) and 34 (+0.13 %) both lie nearer, and the long stage compares one neighbour only. The same happens with equal steps under 1.25 % at N = 10 or 1.56 % at N = 8, such as the slow end of a 2.6:1 bank.

A variant that keeps stepping toward the error while each new long count is nearer 64·N and still on the same side of it, and then keeps the nearer of the last two, was run in a copy of the RTL (eleven changed lines in ctrl_sequencer.sv) through the same model bench. At ff_m40c_1v89 both N = 8 searches ended on code 58, and it ended every sweep run on the nearest band or on one whose error exceeds the nearest band's by 0.034 %, less than one long count (search_sweep_band_error_pct 0.20 %), and lock_time_us rose from 281.8 to 307.3 us (N = 8 from code 0, one more step). At ss_125c_1v71 every figure was unchanged. The variant changes the search that the architecture describes, so it is not built into the RTL.
