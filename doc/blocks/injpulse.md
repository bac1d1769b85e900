# Injection pulse generator (injpulse)

The injection pulse generator turns each rising edge of the 100 MHz reference into a pulse on inj, which drives the gate of the ring's NMOS injection switch, and it sends the reference on to the PFD as refd. The pulse ends when a chain of replica ring stages, biased from the ring's own bias lines and loaded by a copy of the ring's band bank, has passed its edge through two stages. The width therefore follows the ring's period over corners, bands and vctrl. The pulse is held at a level that follows the strength of the injection switch, and refd passes the same gate types as the edge that the divider counts.

## Ports

| port | direction | function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| ref | input | 100 MHz reference, rising edge counts |
| inj_en | input | 1 enables the pulse, 0 holds inj low |
| nsel | input | 1 for N = 10, 0 for N = 8, which widens the pulse by about 2 % of the period |
| vbp, vbn | bias | the ring's starving bias lines, taken through filters |
| band5 to band0 | input | band code, the same as the ring's |
| inj | output | pulse to the injection switch gate |
| refd | output | reference edge for the PFD |

## Pulse width

The reference is buffered twice. A strong inverter (ref_drive) drives the first replica stage, and a slower branch through two small inverters (start) starts the pulse. Both replica stages (injpulse_stage) are the ring stage at a quarter of its scale: each device keeps its finger width and has a quarter of the ring stage's fingers (7 of the starving pfet's 28, one of each inverter device's four, 2 of the starving nfet's 8). Each replica node carries a quarter of what a ring node carries: a quarter-scale copy of the band bank (injpulse_bank, MIM units of 2 um x 1 um, switches a quarter as wide but no narrower than 0.42 um) driven by the same band code, a dummy injection switch of 1.5 um, a tap inverter, on the second node the gates of a further quarter stage, and a wire estimate. A stage's delay is its node's charge over its starving current, and both are a quarter of the ring's, so the replica follows the ring's stage delay at a quarter of the power (doc/notes/injpulse-drawn-ring-power.md). The wire estimate (6 fF on each node) is not a quarter of the drawn node's 105 fF but sets the width: with 16 fF, and a further 0.9 um gate on the start inverter, the pulse was 0.315 to 0.348 of the period. A copy of the ring tap's first inverter on the second node ends the pulse through the NAND. tests/test_replica.py derives the quarter-scale stage and bank from the ring's subcircuits by this rule and compares them, and the refd path's tap, with the ring device for device.

The rest of the width is gate delay of the end path (the tap inverter on a slow node and the NAND) less that of the start path. At nsel = 0 a small MIM (1 um x 0.5 um), switched like a band bit, is added to the second replica node, which widens the N = 8 pulse.

The replica chain is driven from ref and has no path back to its input, so it cannot oscillate by itself, and each reference edge overwrites whatever state it held. With the ring's bias off the replica stages do not switch, and a pulse enabled by inj_en then lasts as long as ref is high, so injection must be enabled only once the ring runs.

## Replica bias

The replica stages and the pulse source do not sit on the ring's bias lines themselves. Each takes its line through a 100 kohm res_high_po strip and holds it on 2.5 pF of MIM. No DC current flows in the strips, so the held lines carry the ring's levels, and the charge that a replica stage kicks into its starving gates stays on the MIM (see the note on the bias kick). The filters settle in about 1 us, which is short against the tracking loop's time constants.

## Pulse level

The NAND's output switches the driver. During the pulse a 12 um pfet connects inj to a source node that sits at vdd between pulses and is fed by a copy of the ring's starving pfet (four sevenths of its width) on the filtered vbp. inj first rises by charge sharing with the source node and then settles where a diode-connected nfet of four 0.42 um fingers takes the source current. The level follows the corner as the switch's strength does: 1.37 V at ss_125c_1v71, 1.31 V at tt_27c_1v80 and 1.21 V at ff_m40c_1v89 (peaks in the injpulse bench). A 4 um nfet ends the pulse. With inj_en = 0 the NAND holds the driver off and inj stays within a millivolt of ground.

## refd path

refd follows the counted edge through copies of its gates: the pulse NAND and driver (with the switch's gate and the inj route as load), an inverter that stands for the injected node's fall (a 0.84 um nfet on a 3 um x 3.5 um MIM, which follows the slower fall of the drawn node), a copy of the ring tap with the out_div wire and the gates of div2's input buffer, a copy of div45's tap buffer, and a TSPC flip-flop of the dividers' type with div45's output inverter (0.84/1.68 um), whose load is the PFD input and its route as for fb. The flip-flop has its data input tied high and is reset while ref is low, so each rising reference edge makes one rising edge of refd. As in div45, where the retime flip-flop is clocked from the tap, div2 and the counter are not on the path. The stand-in's nfet and MIM set the remaining offset. Because refd is not gated by inj_en, the PFD has its reference edge with injection off, as the start-up sequence needs.

The error that matters for the spur is delta t, refd's arrival less that of fb when the ring edge sits at the operating point of the phase response. From the block benches it is estimated as refd_delay_ps less the sum of inj_delay_ps (injpulse bench), the operating lateness (prc bench, measured from the injection instant to out_div) and fb_delay_ps (dividers bench, from the counted edge at div2's input to fb). The estimate leaves out the PFD and pump offset, which has its own 5 ps budget, and the corner bench measures the loop's own delta t.

| delta t estimate (ps) | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| N = 10 | +0.4 | -5.3 | -6.9 |
| N = 8 | +8.7 | -7.7 | +9.7 |

The paths' budget is 10 ps. The spread comes mostly from the operating lateness, which is 16 ps shorter at N = 8 than at N = 10 at ff and 8 ps shorter at tt.

## Testbenches

Both benches drive ref from a pulse source through 50 ohm and a kit inverter (1 um n, 2 um p) with 50 ps edges, sink 20 uA from the ring's ibias_ring, and hold vctrl at 0.9 V. Each ring is started by the pulse of one reference edge at 1 ns. inj carries the top level's 8 fF route, and refd the gates of the PFD's refd input (3 um of nfet and 2.34 um of pfet gate) with 11 fF of wire. Both benches find, by a bracketing search over the band code, the band nearest 1.0 GHz and the band nearest 800 MHz, and run N = 10 and N = 8 in those bands. The search runs long enough for four edges at 0.3 GHz in its first step, so that the slowest band at the slow corners is read and not taken for a stopped ring.

The injpulse bench runs three rings with their own generators in one transient: N = 10, N = 8 and one with inj_en = 0, which must keep inj below 10 % of vdd. Each ring carries div2, pre32 and outbuf with a 0.5 pF spine. The ring's period is read from out_div between the two pulses, and the width, the delays and the power are taken at the second reference edge. The power is the average of the generator's own supply over one reference period, and includes the charge for the PFD input and its wire on refd.

The prc bench fires single pulses into one free-running ring whose other taps carry gates the size of the first stages of pre32 and outbuf. A first run places 24 pulses, six ring cycles apart, at frac(0.618 k(k+1)/2) of a cycle, which spreads them over the cycle. The unperturbed edge train around each pulse is a quadratic in edge count fitted to up to three settled out_div edges on each side, with a step at the pulse, and the step is the shift (positive is an advance). Lateness is the time from inj's rising edge to the unperturbed out_div edge nearest it. A second run aims 24 more pulses within 10 % of a period of the crossing that the first run found, each placed from the first run's edges and local period and from the shift that its curve predicts for the pulse before. beta is the derivative at the crossing of a quadratic fitted to the points within 10 % of a period of it, and the least slope is the smallest slope of straight lines through the points within 2 % of a period of each point within 8 % of the crossing. The fit residual must stay below 3 ps and the curve must have one stable crossing. The curves are written to prc.csv.

| figure | meaning |
|---|---|
| width_over_t, width_over_t_n8 | inj above vdd/2, over the ring's period in the same run |
| inj_delay_ps, inj_delay_n8_ps | ref to inj rising, at vdd/2 |
| refd_delay_ps, refd_delay_n8_ps | ref to refd rising, at vdd/2 |
| injpulse_power_uw, injpulse_power_n8_uw | generator supply over one reference period |
| beta, beta_n8 | slope of the phase response at its operating point |
| prc_least_slope, prc_least_slope_n8 | least slope near the operating point, which shows a flat zone |
| prc_lateness_ps, prc_lateness_n8_ps | lateness of the operating point |
| prc_max_advance_ps, prc_max_delay_ps | extremes of the N = 10 curve |

## Results

Schematic, from one run of each bench at each corner on the cells committed with this document (signoff sim, 2026-12-20). The CPU times are each bench's own report, with one ngspice thread on a shared machine. The band search's first step was lengthened after these runs, for the crossing with ss devices cold, and it picks the same bands at these three corners.

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| width_over_t | 0.292 | 0.319 | 0.270 |
| width_over_t_n8 | 0.294 | 0.324 | 0.267 |
| beta | 0.382 | 0.384 | 0.447 |
| beta_n8 | 0.376 | 0.396 | 0.383 |
| prc_least_slope | 0.276 | 0.323 | 0.305 |
| prc_least_slope_n8 | 0.273 | 0.280 | 0.259 |
| prc_lateness_ps, N = 10 / 8 | 154.4 / 146.1 | 208.5 / 210.7 | 127.5 / 111.2 |
| prc_max_advance_ps | 220.8 | 166.9 | 339.6 |
| prc_max_delay_ps | 164.9 | 154.5 | 177.4 |
| inj_delay_ps (both N) | 319.4 | 431.9 | 244.4 |
| refd_delay_ps (both N) | 902.1 | 1185.6 | 709.4 |
| injpulse_power_uw | 194.0 | 175.1 | 213.4 |
| injpulse_power_n8_uw | 214.8 | 196.8 | 235.8 |
| pulse level, peak (V) | 1.31 | 1.37 | 1.21 |
| band, N = 10 / N = 8 | 16 / 26 | 9 / 18 | 26 / 39 |
| injpulse CPU (s) | 151 | 173 | 146 |
| prc CPU (s) | 317 | 288 | 322 |

The widths and slopes meet their windows at every corner and both N. The width is at its narrowest at ff (0.267 at N = 8) and its widest at ss (0.324), as intended. The power budget of 0.2 mW holds at 1.0 GHz at tt. At N = 8 the replica nodes carry more of the bank and the generator takes 215 uW at tt, and at ff_m40c_1v89 it takes 213 and 236 uW.

### Drawn ring

The table above is of the schematic ring and the first generator. On the drawn ring the node carries about 241 fF against 57 fF, the injection switch is three 2 um devices and the replica runs at a quarter scale (doc/notes/injpulse-drawn-ring-strength.md and injpulse-drawn-ring-power.md). One run of each bench at each corner on the extracted ring and the cells of commit 54208e1 (signoff sim, runs inj_prc_C and inj_pulse_C) gave:

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| width_over_t, N = 10 / 8 | 0.311 / 0.330 | 0.304 / 0.336 | 0.306 / 0.320 |
| beta, N = 10 / 8 | 0.426 / 0.480 | 0.318 / 0.441 | 0.493 / 0.529, missed at N = 8 |
| prc_least_slope, N = 10 / 8 | 0.398 / 0.420 | 0.286 / 0.395 | 0.434 / 0.348 |
| prc_lateness_ps, N = 10 / 8 | 276.3 / 285.2 | 335.2 / 365.3 | 231.8 / 233.9 |
| prc_max_advance_ps / prc_max_delay_ps | 264.9 / 140.4 | 186.0 / 116.9 | 367.4 / 139.5 |
| inj_delay_ps | 300.3 | 403.0 | 231.9 |
| refd_delay_ps | 988.0 | 1320.5 | 764.1 |
| injpulse_power_uw, N = 10 / 8 | 164.1 / 188.5 | 141.4 / 162.8 | 192.5 / 220.5 |
| pulse level, peak (V) | 1.51 | 1.47 | 1.54 |
| band, N = 10 / N = 8 | 15 / 33 | 4 / 20 | 30 / 53 |
| delta t estimate (ps), N = 10 / 8 | -16.5 / -26.2 | +31.8 / +1.8 | -43.9 / -45.8 |
| injpulse CPU (s) | 292 | 307 | 251 |
| prc CPU (s) | 659 | 647 | 674 |

The delta t estimate takes fb_delay_ps from the dividers bench's table. The quarter replica gives nearly the same width at every corner, where the first one made the slow corner the widest, and beta rises with the width by about 2.4 per unit of the period at tt and ff and 3.4 at ss. So the slope at N = 8 at ff_m40c_1v89 lies just above its window while that at N = 10 at ss_125c_1v71 lies near its lower end, and no common change of the width serves both. The delta t estimate, -123 ps at tt with the first stand-in on the drawn ring, now lies between -46 and +32 ps, outside the paths' 10 ps.

### Retimed fb and refd

With fb retimed on the tap clock and refd through one flip-flop of the same type (cells of commit 6379b14), the injpulse bench (`signoff sim signoff/ammolite.toml injpulse --corner NAME --samples 0 -j 1`) read, against the cells of commit d74ce2f in the same runs:

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| refd_delay_ps, retimed / before | 770.2 / 987.9 | 1046.8 / 1320.5 | 586.6 / 763.8 |
| inj_delay_ps, retimed / before | 297.3 / 302.3 | 397.2 / 403.9 | 229.1 / 233.1 |
| fb_delay_ps (dividers bench), retimed / before | 219.5 / 427.9 | 290.6 / 550.5 | 173.4 / 344.3 |
| change of the delta t estimate (ps) | -4.3 | -7.1 | -2.3 |
| width_over_t, N = 10 / 8 | 0.311 / 0.329 | 0.296 / 0.329 | 0.306 / 0.318 |
| injpulse_power_uw, N = 10 / 8, retimed | 152.7 / 176.0 | 130.1 / 150.4 | 176.6 / 202.6 |
| injpulse CPU (s), retimed | 73 | 66 | 75 |

The before column of fb_delay_ps is the dividers table of that commit, not rerun. refd loses 218 to 274 ps and fb 171 to 260 ps, and inj moves 4 to 7 ps earlier because ref_b resets one flip-flop in place of two. The delta t estimate moves by -4.3 ps at tt and by 2.8 ps less and 2.0 ps more at ss and ff, so the spread over the corners narrows by about 5 ps. The rest of the spread comes from the stand-in for the injected node, which the retiming does not touch. The corner bench at tt_27c_1v80 on these cells read delta t +0.44 ps at N = 10 (+2.0 ps in the CI run of commit 3f7294f) and -4.92 ps at N = 8 (`signoff sim signoff/ammolite.toml corner --corner tt_27c_1v80 --samples 0 -j 1`, spur -42.1 and -38.3 dBc, 873 s of CPU for both N).

## Crossings

The injpulse and prc benches were run once, outside CI, at the crossings of the specification's ranges, with `signoff sim signoff/ammolite.toml BENCH --corner ss_125c_1v71 --at temp=-40` (ss devices cold) and `--corner ff_m40c_1v89 --at temp=125 --at vdd=1.71` (ff devices hot at the low supply), on the cells committed with this document.

| figure | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V | window |
|---|---|---|---|
| width_over_t | 0.308 | 0.303 | 0.25 to 0.35 |
| width_over_t_n8 | 0.313 | 0.296 | 0.25 to 0.35 |
| beta | 0.274, missed | 0.534, missed | 0.3 to 0.5 |
| beta_n8 | 0.306 | 0.449 | 0.3 to 0.5 |
| prc_least_slope, N = 10 / 8 | 0.198 / 0.217 | 0.395 / 0.317 | at least 0.1 |
| prc_lateness_ps, N = 10 / 8 | 168.7 / 170.9 | 195.4 / 185.8 | |
| inj_delay_ps | 404.7 | 305.4 | |
| refd_delay_ps | 1187.0 | 843.9 | |
| injpulse_power_uw, N = 10 / 8 | 153.8 / 175.3 | 203.8 / 224.8 | 200 at tt |
| pulse level, peak (V) | 1.32 | 1.25 | |
| band, N = 10 / N = 8 | 1 / 10 | 33 / 48 | |
| injpulse CPU (s) | 214 | 215 | |
| prc CPU (s) | 391 | 389 | |

The width holds its window at both crossings, but the slope does not at N = 10: 0.27 with ss devices cold and 0.53 with ff devices hot. With ss devices cold the width (0.308) and the pulse level (1.32 V) are close to those at tt, yet the slope is 0.27 against 0.38 there, and with ff devices hot the width is 0.303 and the level 1.25 V and the slope is 0.53. The slope therefore moves with temperature through the ring itself, which neither the level nor the gate-delay part of the width follows, since both were set against the named corners, where the slow devices are hot and the fast ones cold. These two cases are not mended and stand as open items. At ss, -40 C the band nearest 1.0 GHz is band 1, next to the fast end of the bank.
