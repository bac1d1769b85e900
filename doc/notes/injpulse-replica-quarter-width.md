# injpulse: the gate paths around a quarter replica widened the pulse to 0.36 to 0.46 of the period

The replica nodes carry a quarter of the drawn ring node's capacitance in every code, so the two replica delays follow the ring's stage delay. The pulse is longer than those two delays by the gates that end it less the gates that start it. On the old stage this put the width at 0.37 to 0.39 of the period. On the rebuilt stage (both edges starved, layout of commit 03f95a9) the unchanged pulse generator read 0.455 at N = 10 and 0.444 at N = 8 at tt (`signoff sim` of the injpulse bench on the extracted ring, cells of commit 9dba335, run replica2_drawnbase_tt).

A transient of one ring at tt with the internal nets written out showed where the time goes, from the edge of ref_drive to the fall of inj: 146 ps in the first replica stage, 207 ps in the second, 93 ps in the minimum inverter that makes late_b from the slow rise of replica_2, 71 ps in the pulse NAND's 2 um pull-up into the driver's gates and 19 ps in the driver. The start path (ref to inj rising) took 302 ps against 126 ps for ref to ref_drive.

## Fix

| change | reason |
|---|---|
| late_b inverter skewed low (nfet 0.84 um, pfet 0.42 um), the same gate area on replica_2 | switches earlier on the slow rise and pulls late_b down harder |
| NAND pull-up on late_b widened from 2 um to 5 um | drives the driver's gates faster |
| two inverters (0.84 um and 1.68 um) added between start_b and start | the pulse starts about 60 ps later at tt |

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

## Bench time

The bench took 310 to 405 s of CPU a corner with a bracketing band search for six frequencies and one deck of seven rings. It now measures codes 0, 32 and 63 free-running, places every other code between them by the drawn bank's bit weights (0.269, 0.500, 1, 2.041, 4.118 and 8.264 units), runs each chosen and end band in a deck of its own, and runs once more the rings whose band moved when their own periods are added to the table (at most two rounds). A deck of one ring took 6 s of CPU at tt where the seven-ring deck took 106 s. The taps carry kit gates of the size of pre32's and outbuf's first stages instead of those blocks, as in the prc bench; on the schematic ring this changed the width by at most 0.0001 of the period against the full loads (runs replica2_base_tt and replica2_cut_tt).
