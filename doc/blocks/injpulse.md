# Injection pulse generator (injpulse)

The injection pulse generator turns each rising edge of the 100 MHz reference into a pulse on inj, which drives the gate of the ring's NMOS injection switch, and it sends the reference on to the PFD as refd. The pulse ends when a chain of replica ring stages, biased from the ring's own bias lines and loaded by a copy of the ring's band bank, has passed its edge through two stages. The width therefore follows the ring's period over corners, bands and vctrl, at about 0.3 of it. refd passes the same gate types as the edge that the divider counts.

## Ports

| port | direction | function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| ref | input | 100 MHz reference, rising edge counts |
| inj_en | input | 1 enables the pulse, 0 holds inj low |
| nsel | input | 1 for N = 10, 0 for N = 8, which adds a small MIM to the second replica node |
| vbp, vbn | bias | the ring's starving bias lines, taken through filters |
| band5 to band0 | input | band code, the same as the ring's |
| inj | output | pulse to the injection switch gate |
| refd | output | reference edge for the PFD |

## Pulse width

The reference is buffered once into ref_b. From ref_b a strong inverter (ref_drive) drives the first replica stage and one inverter (start) starts the pulse, so the start path and the replica drive have the same length. The replica stage (injpulse_stage) is a ring stage whose inverter is scaled to a quarter and whose starving devices are scaled to 3/8. Every device keeps the ring's finger width.

| device | ring stage | replica stage |
|---|---|---|
| starving pfet, l = 0.35 um | 24 half fingers of 4.375 um (105 um) | 9 half fingers (39.375 um), 3/8 |
| inverter pfet | 8 fingers of 8 um | 2 fingers, a quarter |
| inverter nfet | 8 fingers of 4 um | 2 fingers, a quarter |
| starving nfet, l = 0.35 um | 8 fingers of 5.25 um | 3 fingers (15.75 um), 3/8 |

Each replica node carries a quarter of what a drawn ring node carries in every code. It holds a copy of the band bank (injpulse_bank) driven by the same band code, a dummy injection switch of 1.5 um (a quarter of the three 2 um devices), a tap inverter, the gates of the next replica stage (a third stage on the second node) and a wire estimate (6 fF on replica_1, 3.5 fF on replica_2). The bank copy is a quarter of the ring bank's capacitance, not of its devices, and uses only MIMs that the kit can draw. Bits 5, 4 and 3 are two, one and a half of the ring's 2 um x 4.2 um units, each with the ring unit's own switch and keeper. Bits 2 to 0 would need MIMs below the kit's smallest, so each hangs its switched MIM behind a 2 um x 2.1 um MIM from the node, and bits 1 and 0 share one such middle plate. The middle plates are held at vdd less a threshold and their switched plates are lifted like the ring's bit 0, so none swings below ground.

A replica delay is its node's charge over its starving current. The node is a quarter of the ring's and the current 3/8, so each replica delay is about 2/3 of a ring stage delay and follows it over corners, bands and vctrl. The starving devices' junctions lie off the node, so their larger size leaves the node a quarter. A whole stage at 3/8 on a quarter node was ruled out, because its own junctions and the next stage's gates would take 69.5 of the 71.8 fF that a quarter of the drawn node holds at code 0 (doc/notes/injpulse-replica-quarter-width.md).

The pulse ends when the edge has passed both replica stages and the end inverter (late_b) has switched the NAND. late_b is skewed low (0.84 um nfet, 0.42 um pfet) so that it switches early on the slow rise of replica_2, and the NAND's pull-up on late_b is 5 um wide. The fixed gates of the start path and the end path are then nearly equal, and the width is made almost entirely by the two replica delays. At nsel = 0 a switched MIM (2 um x 2 um behind a 2 um x 2 um MIM, built as bank bit 2) is added to the second replica node.

The replica node figures below come from the small-signal deck of scripts/replica_caps.py at tt_27c_1v80, on the extraction of commit f3a7fc6 and the cells of commit 5a460c8. The devices put 49.29 and 49.17 fF on the two replica nodes, and 175.63 fF on a ring node.

| code | replica node over a quarter of the drawn node |
|---|---|
| 0 | 1.029 |
| 32 | 1.019 |
| 63 | 1.012 |

The worst ratio over every code is 1.031 (N = 10). tests/test_replica.py derives the replica stage from the ring stage by each device's own factor and compares them device for device, together with the refd path's tap, and holds the replica node within 3 % of a quarter of the drawn node at codes 0, 32 and 63. Trimming the wire estimates by 2.3 fF brought the nodes to 0.988 to 0.998 of a quarter but cost the slow corner's slope (beta 0.285 at N = 10 at ss_125c_1v71), so the estimates were kept.

The replica chain is driven from ref and has no path back to its input, so it cannot oscillate by itself, and each reference edge overwrites whatever state it held. With the ring's bias off the replica stages do not switch, and a pulse enabled by inj_en then lasts as long as ref is high, so injection must be enabled only once the ring runs.

## Replica bias

The replica stages and the pulse source do not sit on the ring's bias lines themselves. Each takes its line through a 100 kohm res_high_po strip and holds it on 2.5 pF of MIM. No DC current flows in the strips, so the held lines carry the ring's levels, and the charge that a replica stage kicks into its starving gates stays on the MIM (doc/notes/injpulse-bias-kick.md). The filters settle in about 1 us, which is short against the tracking loop's time constants.

## Pulse level

The NAND's output switches the driver. During the pulse a 12 um pfet connects inj to a source node that sits at vdd between pulses and is fed by a pfet of a third of the ring stage's starving pfet (four fingers of 8.75 um at l = 0.35 um) on the filtered vbp. inj first rises by charge sharing with the source node and then settles where a diode-connected nfet of four 0.42 um fingers takes the source current. A 4 um nfet ends the pulse. With inj_en = 0 the NAND holds the driver off and inj stays within a millivolt of ground.

In a transient of the injpulse bench's N = 10 deck on the extraction of commit f3a7fc6 (cells of commit 5a460c8) the level sat at 1.39 V at tt_27c_1v80, 1.37 V at ss_125c_1v71 and 1.39 V at ff_m40c_1v89 in the middle of the pulse, with peaks of 1.44, 1.44 and 1.43 V. The level therefore does not follow the switch's strength over these corners. The width's rise at ss_125c_1v71 is what holds beta there.

## refd path

refd follows the counted edge through copies of its gates: the pulse NAND and driver (with the switch's gate and the inj route as load), an inverter that stands for the injected node's fall (a 0.84 um nfet on a 3 um x 4.8 um MIM), a copy of the ring tap with the out_div wire and the gates of div2's input buffer, a copy of div45's tap buffer, and a TSPC flip-flop of the dividers' type with div45's output inverter (0.84/1.68 um), whose load is the PFD input and its route as for fb. The flip-flop has its data input tied high and is reset while ref is low, so each rising reference edge makes one rising edge of refd. As in div45, where the retime flip-flop is clocked from the tap, div2 and the counter are not on the path. Because refd is not gated by inj_en, the PFD has its reference edge with injection off, as the start-up sequence needs.

The stand-in's nfet and MIM set the remaining offset between refd and fb (delta t, refd's arrival less that of fb with the ring edge at the operating point of the phase response). The rebuilt ring's node falls later under the injection switch than the first stand-in (3 um x 3.5 um) did, and the corner bench at tt_27c_1v80 read delta t -28.9 ps. In the injpulse bench at tt_27c_1v80 refd_delay_ps read 830.9 ps with the stand-in's MIM 3.5 um long and 886.5 ps with it 6 um long, so the 1.3 um added (commit 695db4d) moves refd by about 29 ps later (doc/notes/loop-refd-stand-in-rebuilt-ring.md). The corner bench was not run again on the lengthened stand-in. The paths' budget is 10 ps, and the PFD and pump offset has its own 5 ps.

## Testbenches

Both benches feed the ring from the bias block's schematic on a supply of its own, through a meter at ibias_ring, and hold vctrl at 0.9 V. ref is driven from a pulse source through 50 ohm and a kit inverter (1 um n, 2 um p) with 50 ps edges. inj carries the top level's 8 fF route, and refd the gates of the PFD's refd input (3 um of nfet and 2.34 um of pfet gate) with 11 fF of wire. The taps other than out_div carry kit gates the size of the first stages of pre32 and outbuf. The taps are buffered inside the ring, and on the schematic ring these gates changed the width by at most 0.0001 of the period against the full loads.

The injpulse bench measures codes 0, 32 and 63 free-running and places every other code between them by the drawn bank's bit weights. From that table it takes, for N = 10 at 1.0 GHz and N = 8 at 800 MHz, the chosen band (nearest the target) and both end bands, the lowest and the highest code whose frequency lies within half the 8 % fine range of the target. Each of these six rings runs with its own generator in a deck of its own, with two reference edges, and its period is read from out_div between the two pulses. A ring whose band moves once its own period is added to the table is run again, in at most two rounds. A seventh ring with inj_en = 0 must keep inj below 10 % of vdd. The width, the delays and the power are taken at the second reference edge. The power is the average of the generator's own supply over one reference period and includes the charge for the PFD input and its wire on refd.

The prc bench finds the bands nearest 1.0 GHz and 800 MHz by a bracketing search and fires single pulses into one free-running ring. A first run places 24 pulses, six ring cycles apart, at frac(0.618 k(k+1)/2) of a cycle, which spreads them over the cycle. The unperturbed edge train around each pulse is a quadratic in edge count fitted to up to three settled out_div edges on each side, with a step at the pulse, and the step is the shift (positive is an advance). Lateness is the time from inj's rising edge to the unperturbed out_div edge nearest it. A second run aims 24 more pulses within 10 % of a period of the crossing that the first run found, each placed from the first run's edges and local period and from the shift that its curve predicts for the pulse before. beta is the derivative at the crossing of a quadratic fitted to the points within 10 % of a period of it, and the least slope is the smallest slope of straight lines through the points within 2 % of a period of each point within 8 % of the crossing. The fit residual must stay below 3 ps and the curve must have one stable crossing. The curves are written to prc.csv.

| figure | meaning |
|---|---|
| width_over_t, width_over_t_n8 | inj above vdd/2, over the ring's period in the same run |
| width_over_t_low, width_over_t_high (and _n8) | the same in the lowest and highest band within 4 % of the target |
| inj_delay_ps, inj_delay_n8_ps | ref to inj rising, at vdd/2 |
| refd_delay_ps, refd_delay_n8_ps | ref to refd rising, at vdd/2 |
| injpulse_power_uw, injpulse_power_n8_uw | generator supply over one reference period |
| beta, beta_n8 | slope of the phase response at its operating point |
| prc_least_slope, prc_least_slope_n8 | least slope near the operating point, which shows a flat zone |
| prc_lateness_ps, prc_lateness_n8_ps | lateness of the operating point |
| prc_max_advance_ps, prc_max_delay_ps | extremes of the N = 10 curve |

## Results

One run of each bench at each corner on the extracted ring of commit f3a7fc6 and the cells of commit 5a460c8, `signoff sim signoff/ammolite.toml injpulse --corner C --samples 0 -j 1` and the same for prc (runs replica3_d_tt, replica3_c_ss and replica3_c_ff for injpulse, replica3_c_prc_C for prc). The ss and ff injpulse runs used a copy of the cells that differs from commit 5a460c8 only in the start inverter's instance name. The CPU times are each bench's own report, with one ngspice thread on a shared machine.

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| width_over_t, low / chosen / high band | 0.3001 / 0.2973 / 0.2988 | 0.3090 / 0.3128 / 0.3117 | 0.2903 / 0.2884 / 0.2865 |
| band, low / chosen / high, N = 10 | 16 / 18 / 21 | 3 / 6 / 8 | 34 / 37 / 41 |
| width_over_t_n8, low / chosen / high band | 0.2947 / 0.2934 / 0.2908 | 0.3057 / 0.3069 / 0.3053 | 0.2842 / 0.2827 / 0.2812 |
| band, low / chosen / high, N = 8 | 34 / 37 / 40 | 19 / 22 / 24 | 57 / 62 / 63 |
| injpulse_power_uw, N = 10 / 8 | 179.1 / 199.4 | 155.4 / 173.6 | 208.5 / 232.9 |
| beta, N = 10 / 8 | 0.366 / 0.341 | 0.306 / 0.342 | 0.442 / 0.392 |
| prc_least_slope, N = 10 / 8 | 0.211 / 0.217 | 0.218 / 0.251 | 0.276 / 0.204 |
| prc_lateness_ps, N = 10 / 8 | 288.2 / 293.1 | 364.0 / 379.2 | 231.6 / 228.2 |
| injpulse CPU (s) | 86.5 | 88.7 | 65.0 |
| prc CPU (s) | 277 | 251 | 275 |

At tt_27c_1v80 inj_delay_ps read 237.6 and refd_delay_ps 699.2. The delays at the other corners and prc_max_advance_ps and prc_max_delay_ps are in the runs and were not copied here.

The width stays within 0.28 to 0.32 of the period in every band that the loop can use at the three corners, and it is widest at ss_125c_1v71, where the injection switch is weakest, so it works against the switch's spread. Every width, slope and flat-zone row is met at the three corners. Beta at N = 10 at ss_125c_1v71 has 0.006 of margin. The power holds the 200 uW budget at N = 10 at tt_27c_1v80, but the generator draws 208.5 and 232.9 uW at ff_m40c_1v89, because the larger starving devices and the N = 8 extension add to the fast corner's switching.

## Crossings

The injpulse and prc benches were not run at the crossings of the specification's ranges on the rebuilt ring and this generator. On the previous ring and the first generator, beta at N = 10 read 0.274 with ss devices at -40 C and 0.534 with ff devices at 125 C and 1.71 V, outside 0.3 to 0.5 (doc/crossings.md).
