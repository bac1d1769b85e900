# Ring: codes 15 and 16 overlap by less than 3 % at the slow corner

The ring bench now sweeps every band code at vctrl 0.5 and 1.3 V. At ss_125c_1v71 codes 15 and 16 share only
1.41 % of their mean frequency (code 15 runs 853.0 to 908.3 MHz, code 16 810.3 to 865.1 MHz), against the 3 %
of ring_code_overlap. Codes 31 and 32 share 2.41 %, and every other pair at least 4.78 %. At tt_27c_1v80 the
least pair is the same one at 9.05 % (runs bench_ss and bench_tt, cells of commit d74ce2f).

## Cause

The bank is not binary (design review, finding X4). Each bit's plate carries its own fixed stray capacitance, so
bit 4 weighs more than bits 0 to 3 together and the step from code 15 to 16 is 5.0 % at 0.5 V, where the fine
range at this corner is 5.9 %. The step from code 31 to 32 (bit 5 against bits 0 to 4) is 4.0 %.

## Fix

Every bit built from identical unit cells, with the least significant bits re-made to the same rule and the bank
re-centred, as the ring's rebuild plans (X4). The fine range of at least 8 % at every corner (finding X3) widens
the overlap of every pair as well. The row stays as it is until the rebuilt ring is run.
