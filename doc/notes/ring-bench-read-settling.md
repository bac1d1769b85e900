# Ring: the ring bench read the ring before it had settled

The ring bench started each band with one injection kick from the balanced operating point and read ten cycles
of ring1 from the first rising edge after 3 ns. The model's fits had found that window 0.3 to 0.5 % fast with
the bias block (doc/notes/model-ring-settling.md), and the ring bench, which feeds the ring an ideal 20 uA,
had not been checked.

The ring bench's own deck (benches/ring.circuit, the extracted ring, div2, pre32 and outbuf with the 0.5 pF
spine) was run for 40 ns at the bench's time step, in the band nearest each target and its two neighbours, at
vctrl 0.5, 0.9 and 1.3 V, 18 runs a corner (`python3 scripts/ring_read.py HEADER NETLIST VDD FOLDER --codes ...
--target ...`, commit f350736, the model bench's netlist and each corner's header, about 37 s of CPU for nine
runs). Each read is compared with the mean frequency from 20 to 40 ns, and the table gives the range of its
error over the 18 runs. The error falls with a time constant of about 3 ns, as with the bias block.

| read | tt_27c_1v80 (%) | ss_125c_1v71 (%) | ff_m40c_1v89 (%) |
|---|---|---|---|
| 10 cycles from 3 ns (the bench's read) | +0.188 to +0.283 | +0.118 to +0.192 | +0.207 to +0.442 |
| 10 cycles from 6 ns | +0.058 to +0.107 | +0.055 to +0.072 | +0.043 to +0.166 |
| 10 cycles from 9 ns | +0.024 to +0.045 | +0.021 to +0.031 | +0.017 to +0.076 |
| 10 cycles from 12 ns | +0.007 to +0.018 | +0.008 to +0.014 | +0.005 to +0.030 |
| 6 cycles from 10 ns (the bench's read now) | +0.025 to +0.045 | +0.027 to +0.034 | +0.017 to +0.073 |

The bands were 14 to 16 and 31 to 33 at tt_27c_1v80, 1 to 3 and 17 to 19 at ss_125c_1v71, and 27 to 29 and 48
to 50 at ff_m40c_1v89. The error is largest at vctrl 1.3 V at ff_m40c_1v89. A common error of 0.2 % hardly moves
an overlap, but the band nearest a target is chosen by comparing reads of two bands, and the band ends at 0.5
and 1.3 V carry errors that differ by up to 0.23 %.

## Fix

The bench now reads six cycles from the first rising edge after 10 ns (SKIP and CYCLES in benches/ring.py),
which leaves at most 0.073 %. Six cycles keep each transient 2.5 ns longer than before at 1.0 GHz and as long
in the margin runs, and the bench's CPU changed by -1 to +10 % (below). The drawn bench of signoff/ring.toml
shares this read.

The ring bench (`signoff sim signoff/ammolite.toml ring --corner C --samples 0 -j 1`) on commit f350736 (runs
fits_ring_C_before) and with the new read (runs fits_ring_C) printed:

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| best_band_800 | 32 | 32 | 18 | 17 | 49 | 49 |
| inband_800_pct | 4.266 | 4.473 | 2.547 | 1.557 | 3.777 | 3.977 |
| overlap_800_pct | 10.70 | 10.77 | 5.833 | 5.903 | 22.79 | 22.72 |
| best_band_1000 | 15 | 14 | 2 | 2 | 28 | 27 |
| inband_1000_pct | 3.082 | 2.301 | 1.492 | 1.636 | 3.828 | 3.912 |
| overlap_1000_pct | 9.279 | 12.85 | 5.336 | 5.350 | 22.26 | 22.27 |
| kvco_mhz_per_v | 126.5 | 125.4 | 75.47 | 75.34 | 135.9 | 136.1 |
| fine_range_pct | 14.08 | 13.97 | 6.422 | 6.444 | 23.36 | 23.28 |
| power_mw | 4.096 | 4.087 | 3.400 | 3.396 | 4.837 | 4.840 |
| c0_ff | 239.5 | 240.7 | 257.1 | 257.8 | 219.4 | 220.4 |
| inband_800_extra_pct | 3.179 | 2.520 | 2.888 | 2.699 | 3.786 | 4.058 |
| inband_1000_extra_pct | 2.248 | 1.936 | -17.66 | -17.81 | 3.405 | 3.686 |
| cpu_s | 86.4 | 85.4 | 85.4 | 86.2 | 98.0 | 108.2 |

The settled reads moved the band nearest a target by one code in three of the six cases, each time to the
band that the 40 ns runs put nearer: band 14 runs at +0.43 % and band 15 at -0.57 % of 1.0 GHz at tt_27c_1v80,
band 17 at +0.47 % and band 18 at -0.68 % of 800 MHz at ss_125c_1v71. Two mismatch samples at tt_27c_1v80 with
the new read (`--samples 2`, run fits_ring_mc, 50 and 51 s of CPU a sample) chose band 14 and bands 31 and 32,
with overlaps of at least 10.47 % (800 MHz) and 12.56 % (1.0 GHz). In sample 1 the old read was 0.21 to 0.29 %
fast in bands 14 and 31 and the new one 0.031 to 0.048 %. The eight-sample run was not repeated.

The planted band-bit fault (tests/faults/band_bit4_polarity.patch, applied to a copy of this commit with
`make -B extracted`, then the ring bench) now reads band_1000_overlap of +12.85 % at tt_27c_1v80, +5.35 % at
ss_125c_1v71 and -15.49 % at ff_m40c_1v89, so it fails its row at ff_m40c_1v89 alone (and band_800_overlap at
-27.2 and -104.4 % at tt and ss). At tt_27c_1v80 it read -96.9 % before (doc/notes/ring-bench-non-monotonic.md):
the band nearest 1.0 GHz there is now 14, whose neighbours 13 and 15 share its bit 4, so the inverted bit only
renumbers the three (codes 29 to 31), where band 15 had band 16 beside it. Whether this fault reaches the
1.0 GHz row depends on where the target falls among the codes; a sweep of every code would catch it wherever
the target falls.

The drawn bench (`signoff sim signoff/ring.toml drawn --corner C --samples 0 -j 1`) read span_margin_pct 27.39,
6.831 and 12.64 % before (runs fits_drawn_C_before) and 27.48, 6.692 and 12.78 % after (runs fits_drawn_C) at
tt, ss and ff, with 17 to 21 s of CPU a run against 20 to 25 s.

## The ring's bias in the ring bench

The same runs with the bias block in place of the ideal source (`--bias`: xbias with a 0.6 V load on
ibias_cp and a 0 V meter into ibias_ring), in the band nearest 1.0 GHz, measured the bias block's current
into the ring and the settled frequency against the ideal 20 uA:

| corner | band | bias block's current (uA) | frequency at 0.5 / 0.9 / 1.3 V against 20 uA (%) |
|---|---|---|---|
| tt_27c_1v80 | 15 | 19.93 to 19.98 | -0.07 / -0.08 / -0.12 |
| ss_125c_1v71 | 2 | 21.05 to 21.09 | +1.68 / +1.54 / +1.04 |
| ff_m40c_1v89 | 28 | 20.05 to 20.10 | +0.36 / +0.31 / +0.11 |

The ring bench therefore reads the slow corner's ring 1.0 to 1.7 % slower than it runs on its own bias block,
and the ring with the bias block settles like the bench's (+0.14 to +0.43 % at 3 ns, at most +0.071 % in six
cycles from 10 ns). At the crossings the bias block's current spreads much further (13.8 uA at ss_m40c_1v71,
31.1 uA at ss_125c_1v71 with low R and C, doc/crossings.md). The source was not changed here.

The loop benches' ring-alone runs (ammolite/balance.py) read from 5 ns with the bias block, where the runs above
with the bias block read 0.06 to 0.17 % fast over ten cycles from 6 ns. They only place the balance runs, and
they were not changed.
