# injpulse: the gate paths around a quarter replica widened the pulse to 0.36 to 0.46 of the period

The replica nodes carry a quarter of the drawn ring node's capacitance in every code, so the two replica delays follow the ring's stage delay. The pulse is longer than those two delays by the gates that end it less the gates that start it. On the old stage this put the width at 0.37 to 0.39 of the period. On the rebuilt stage (both edges starved, layout of commit 03f95a9) the unchanged pulse generator read 0.455 at N = 10 and 0.444 at N = 8 at tt (`signoff sim` of the injpulse bench on the extracted ring, cells of commit 9dba335, run replica2_drawnbase_tt).

A transient of one ring at tt with the internal nets written out showed where the time goes, from the edge of ref_drive to the fall of inj: 146 ps in the first replica stage, 207 ps in the second, 93 ps in the minimum inverter that makes late_b from the slow rise of replica_2, 71 ps in the pulse NAND's 2 um pull-up into the driver's gates and 19 ps in the driver. The start path (ref to inj rising) took 302 ps against 126 ps for ref to ref_drive.

## Fix

| change | reason |
|---|---|
| late_b inverter skewed low (nfet 0.84 um, pfet 0.42 um), the same gate area on replica_2 | switches earlier on the slow rise and pulls late_b down harder |
| NAND pull-up on late_b widened from 2 um to 5 um | drives the driver's gates faster |
| two inverters (0.84 um and 1.68 um) added between start_b and start | the pulse starts about 60 ps later at tt (removed again, see below) |

The first two took the width at tt from 0.455 to 0.361 at N = 10 and from 0.444 to 0.366 at N = 8 (run replica2_d1_tt), and the start delay took it to 0.30 and 0.32.

The replica nodes stay a quarter of the drawn node: 71.26, 107.32 and 141.37 fF at codes 0, 32 and 63 against a quarter of 286.8, 430.7 and 568.7 fF, 0.984 at worst over every code (`python3 scripts/replica_caps.py build/extracted/ring.spice cells/injpulse.spice --ring-gates 175.63 --replica-gates 46.95 46.84`, device figures from the script's small-signal deck at tt). The wire estimates were not changed.

The injpulse bench on the extracted ring (cells of commit 70263d5, layout of commit 03f95a9, runs replica2_d3_C) read:

| corner | N = 10, low / chosen / high band | N = 8, low / chosen / high band | power, N = 10 / 8 (uW) | CPU (s) |
|---|---|---|---|---|
| tt_27c_1v80 | 0.2971 (18) / 0.2994 (20) / 0.2994 (23) | 0.3190 (37) / 0.3170 (40) / 0.3164 (43) | 187.4 / 212.4 | 62.6 |
| ss_125c_1v71 | 0.2539 (5) / 0.2515 (7) / 0.2611 (10) | 0.2886 (22) / 0.2883 (24) / 0.2885 (27) | 159.3 / 183.7 | 79.8 |
| ff_m40c_1v89 | 0.3248 (37) / 0.3232 (40) / 0.3259 (44) | 0.3354 (62) / 0.3334 (63) / 0.3334 (63) | 222.8 / 244.2 | 62.7 |

The added start delay is made of plain gates, so it grows at ss_125c_1v71 against a period that the band choice holds at 1 ns, and the width spreads by 0.07 from ss to ff at N = 10. The N = 10 width at ss_125c_1v71 has 0.002 of margin. A start delay that follows the band code, or a replica of the start and end gates on the other side, would narrow this spread; neither was tried. The start delay also moves refd, which passes the same start net, by the same time as inj.

## Slope of the phase response

The prc bench on the same cells and layout (`signoff sim signoff/ammolite.toml prc --corner C --samples 0 -j 1`, runs replica2_prc_C) read:

| corner | beta, N = 10 / 8 | least slope, N = 10 / 8 | CPU (s) |
|---|---|---|---|
| tt_27c_1v80 | 0.346 / 0.421 | 0.186 / 0.282 | 187 |
| ss_125c_1v71 | 0.177 / 0.284 | 0.089 / 0.156 | 193 |
| ff_m40c_1v89 | 0.556 / 0.572 | 0.405 / 0.465 | 203 |

Beta misses 0.3 to 0.5 at ss_125c_1v71 (both N) and at ff_m40c_1v89 (both N), and the flat zone misses 0.1 at ss_125c_1v71 for N = 10. The width falls from ff to ss while the switch also weakens, so both move beta the same way. A width that grows at the slow corner would work against the switch's spread: the start taken from the first replica node's tap and a gate delay added to the end path, so that the width is one replica delay plus gates. A first transient of that arrangement at tt did not finish and was stopped, so it is untried.

## Width that follows the period

The start delay of plain gates does not follow the ring, so the width fell to 0.25 of the period at ss_125c_1v71 and rose to 0.33 at ff_m40c_1v89, and beta followed it. Scaling the whole replica stage to 3/8 of the ring stage on a quarter node was ruled out by the node's capacitance. The stage's own junctions and the next stage's gates then take 69.5 fF of the 71.8 fF that a quarter of the drawn node holds at code 0 (small-signal deck of scripts/replica_caps.py at tt), and the bank copy's off units alone carry more than the rest.

The replica stage now keeps a quarter of the ring's inverter, so the bank copy and wire estimates of a quarter node stay as they were. Only its starving devices, whose junctions lie off the node, are 3/8 of the ring's (the pfet as 9 of 24 half fingers of 4.375 um, the nfet as 3 of 8 fingers). Each replica delay is then about 2/3 of a ring stage delay. The start delay was removed, and the start path was cut to one inverter from ref_b, the gate that also drives ref_drive. The fixed gates of the start and end paths are then nearly equal, and the width is made almost entirely by the replica delays.

| variant at tt_27c_1v80 | width over period, N = 10 / 8 |
|---|---|
| starving devices at 3/8, start path of two inverters | 0.226 / 0.237 |
| starving devices at 1/2, start path of two inverters | 0.165 / 0.176 |
| starving devices at 7/24 and 5/16, start path of two inverters | 0.299 / 0.309 |
| starving devices at 3/8, start path of one inverter | 0.297 / 0.293 |

The second pair of rows was also run at ss_125c_1v71 and ff_m40c_1v89. The 7/24 and 5/16 variant (commit 87b2f13) read 0.278 / 0.295 at ss and 0.310 / 0.313 at ff, so the two extra start gates still made the slow corner the narrowest. It gave beta 0.226 / 0.298 at ss, both below 0.3. The 3/8 variant with the short start path (commit 5a460c8) reads:

| corner | N = 10, low / chosen / high band | N = 8, low / chosen / high band | power, N = 10 / 8 (uW) |
|---|---|---|---|
| tt_27c_1v80 | 0.3001 (16) / 0.2973 (18) / 0.2988 (21) | 0.2947 (34) / 0.2934 (37) / 0.2908 (40) | 179.1 / 199.4 |
| ss_125c_1v71 | 0.3090 (3) / 0.3128 (6) / 0.3117 (8) | 0.3057 (19) / 0.3069 (22) / 0.3053 (24) | 155.4 / 173.6 |
| ff_m40c_1v89 | 0.2903 (34) / 0.2884 (37) / 0.2865 (41) | 0.2842 (57) / 0.2827 (62) / 0.2812 (63) | 208.5 / 232.9 |

The width now rises slightly at the slow corner, where the injection switch is weakest, so it works against the switch's spread. The pulse starts about 70 ps earlier at tt (inj_delay_ps 237.6 against 308.5), and refd, which takes the same start net, moves with it (refd_delay_ps 699.2 against 770.1). The prc bench on the same cells read:

| corner | beta, N = 10 / 8 | least slope, N = 10 / 8 | lateness, N = 10 / 8 (ps) | CPU (s) |
|---|---|---|---|---|
| tt_27c_1v80 | 0.366 / 0.341 | 0.211 / 0.217 | 288.2 / 293.1 | 277 |
| ss_125c_1v71 | 0.306 / 0.342 | 0.218 / 0.251 | 364.0 / 379.2 | 251 |
| ff_m40c_1v89 | 0.442 / 0.392 | 0.276 / 0.204 | 231.6 / 228.2 | 275 |

Every slope and flat-zone row is met at the three corners. Beta at N = 10 at ss_125c_1v71 has 0.006 of margin. The pulse level was read in a transient of the injpulse bench's N = 10 deck at each corner: its middle sits at 1.39 V at tt, 1.37 V at ss and 1.39 V at ff (peaks 1.44, 1.44 and 1.43 V), so it does not follow the switch's strength over these corners, and the width's rise at ss is what holds beta there.

The larger starving pfet's junction at the stage's top node shows on the replica node through the conducting pfet, so the small-signal deck of scripts/replica_caps.py now reads 49.29 and 49.17 fF of devices on the two replica nodes at tt (46.95 and 46.84 fF before). Each node is then 1.029, 1.019 and 1.012 of a quarter of the drawn node at codes 0, 32 and 63 (1.031 at worst, N = 10), inside the 3 % that tests/test_replica.py allows. Trimming the wire estimates by 2.3 fF (3.7 and 1.2 fF) brought the nodes to 0.988 to 0.998 of a quarter, but took the width at ss_125c_1v71 to 0.304 / 0.300 and at ff_m40c_1v89 to 0.282 / 0.277, and beta at ss_125c_1v71 to 0.285 / 0.322 (least slope 0.180 / 0.225, runs replica3_e_ss and replica3_e_prc_ss), so the trim was not kept.

The runs were `signoff sim signoff/ammolite.toml injpulse --corner C --samples 0 -j 1` and the same for prc, on the extracted ring of commit f3a7fc6 (runs replica3_c_prc_C, and for injpulse replica3_d_tt and replica3_c_ss and replica3_c_ff, the last two from a copy of the cells that differs from commit 5a460c8 only in the start inverter's instance name). The injpulse runs took 86.5, 88.7 and 65.0 s of CPU at tt, ss and ff.

## Bench time

The bench took 310 to 405 s of CPU a corner with a bracketing band search for six frequencies and one deck of seven rings. It now measures codes 0, 32 and 63 free-running, places every other code between them by the drawn bank's bit weights (0.269, 0.500, 1, 2.041, 4.118 and 8.264 units), runs each chosen and end band in a deck of its own, and runs once more the rings whose band moved when their own periods are added to the table (at most two rounds). A deck of one ring took 6 s of CPU at tt where the seven-ring deck took 106 s. The taps carry kit gates of the size of pre32's and outbuf's first stages instead of those blocks, as in the prc bench; on the schematic ring this changed the width by at most 0.0001 of the period against the full loads (runs replica2_base_tt and replica2_cut_tt).
