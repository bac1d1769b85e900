# Ring: band steps of bits 0 and 1 under mismatch

Bits 0 and 1 divide one and two unit MIMs against MIMs to vss, so that they weigh about a quarter and a
half of bit 2. In the first cut the dividers were two and four units, and the two cells together weighed
about 0.8 of bit 2. That left about 0.2 of a unit for every step from a code ending in 11 to the next code
ending in 00, and mismatch removed it: in the ring bench's mismatch runs at tt_27c_1v80, codes 27 and 28
ran at the same frequency in sample 5 (band_800_overlap_mismatch -10.0 %), and in the run of commit
5e60d63 without the wire estimates (build/runs/lead_ring7) codes 35 and 36 did so in sample 1.

## Cause

The weight of a divided cell is set by its switch as much as by its MIMs. The switch grounds a plate that
carries both the cell's MIM and its divider, and its resistance against that capacitance is a sizeable
part of a ring cycle. The weight therefore falls at the slow corner and in the faster bands, and it moves
with the switch's threshold from one mismatch sample to the next.

## Fix

The dividers are three and six units (xdivider0 mult=3, xdivider1 mult=6), which takes the two cells to
about 0.23 and 0.47 of bit 2 at tt_27c_1v80. Their switches are 1.5 times the unit width (1.26 and
2.52 um), so that the cells keep most of that weight at ss_125c_1v71. The replica bank injpulse_bank
carries the same change.

## Attempts

| commit | bits 0 and 1 | result |
|---|---|---|
| 59b387b | dividers of three and six units, switches of 0.84 and 1.68 um | met at tt_27c_1v80, missed band_1000_overlap at ss_125c_1v71 |
| 0cea900 | the same dividers, switches of 1.26 and 2.52 um | every band row met |

With the dividers alone, the step from code 27 to 28 at tt_27c_1v80 rose to 2.1 % (1.6 % for bit 0), and
samples 1 and 2 of the mismatch run read 6.46 and 5.70 % of overlap at 800 MHz (build/runs/ringfix_mc,
tuning of commit a78e22a, stopped after two samples). At ss_125c_1v71 the cells fell to about 0.15 and
0.32 of bit 2, and the step from code 11 to 12 grew to 5.3 %. band_1000_overlap read 1.24 % there with the
first-cut tuning and 2.87 % with the tuning of commit a78e22a (build/runs/ringfix_ss_125c_1v71, the same
folder for both runs).

With the wider switches, scratch transients at vctrl = 0.3 V (build/ringfix) gave a step of 3.5 % from
code 11 to 12 at ss_125c_1v71 with 2.2 % for bit 0, and 1.7 % from 27 to 28 at tt_27c_1v80 with 1.8 % for
bit 0. The ring bench on commit 0cea900 read:

| row | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| band_800_overlap (%) | 9.02 | 7.07 | 10.44 |
| band_1000_overlap (%) | 7.06 | 4.96 | 6.82 |
| band_800_inside (%) | 4.73 | 3.98 | 5.33 |
| band_1000_inside (%) | 4.34 | 4.16 | 4.31 |

The mismatch run of the ring bench at tt_27c_1v80 on the same commit (8 samples, build/runs/ringfix2_mc)
read band_800_overlap from 6.64 % (sample 2) to 9.30 % and band_1000_overlap from 4.90 % (sample 4) to
7.22 %, with no neighbouring bands out of order. The bench only measures the bands next to each target.
Scratch transients of the same ring at vctrl = 0.9 V over every code in two mismatch samples of their own
(seeds 1 and 2, build/ringfix, all_mc1 and all_mc2) found every step from code 0 to code 42 in the right
direction, the smallest 1.33 % (code 35 to 36). Codes above 42 run below 680 MHz, slower than those
transients could measure, and were not checked.
