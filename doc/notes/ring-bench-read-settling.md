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
which leaves at most 0.073 %. Six cycles keep the run about as long as before at the bands near the targets, so
the CPU of a run hardly changes. The drawn bench of signoff/ring.toml shares this read. The ring bench's figures
before and after are in doc/blocks/ring.md.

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
read 0.06 to 0.23 % fast from 6 ns. They only place the balance runs, and they were not changed.
