# Injection pulse generator (injpulse)

The injection pulse generator turns each rising edge of the 100 MHz reference into a positive pulse on inj, which drives the gate of the ring's NMOS injection switch. The reference is buffered by two inverters and split into a direct path and a width chain. A three-input NAND of the buffered reference, the inverted and delayed reference and inj_en goes low for the length of the width chain, and an inverter drives inj. inj_en = 0 holds the NAND output high and inj low. The same buffered reference also feeds a replica of the NAND and the driver, loaded by a 4 um kit gate that stands for the injection switch, and a delay section of minimum inverters, which give refd for the PFD.

## Ports

| port | direction | function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| ref | input | 100 MHz reference, rising edge counts |
| inj_en | input | 1 enables the pulse, 0 holds inj low |
| nsel | input | 1 for N = 10 (T = 1.0 ns), 0 for N = 8 (T = 1.25 ns) |
| inj | output | positive pulse to the ring's injection switch gate |
| refd | output | reference edge for the PFD, delayed through the replica and the delay section |

## Pulse width

The width is set by one inverter with L = 0.45 um (0.42 um n, 1.0 um p) and by the select gates behind it. nsel = 0 routes the delayed edge through two more minimum inverters, which add a quarter of the N = 10 width, so the width over the period is nearly the same at both N. The width is set for the typical corner. Because every part of the width is a gate delay, it spreads 1.85:1 from ff to ss while the locked period does not, and the PRC slope follows the width steeply (see the note on width tracking). The slope therefore misses its budget at ss.

## refd delay section

refd passes through the same NAND and driver type as inj, with the NAND's other inputs tied high, and then through four minimum inverters and a two-stage output buffer. The four inverters are the delay section. Each adds about 40 ps at typical, 54 ps at ss and 29 ps at ff, and their number must stay even. The section is trimmed at integration so that refd reaches the PFD together with the divider's edge from the injected ring edge.

## Testbenches

Both benches drive ref from a pulse source through 50 ohm and a kit inverter (1 um n, 2 um p) with 50 ps edges, sink 20 uA from the ring's ibias_ring, hold vctrl at 0.9 V, and load refd with a kit gate pair (0.84 um n and p) in place of the PFD, which is not part of these benches. Every deck starts from the operating point and fires one reference edge at 1 ns, whose pulse starts the ring.

The injpulse bench runs three rings with their own pulse generators in one transient: N = 10, N = 8 and one with inj_en = 0, which must keep inj below 10 % of vdd. Each ring free-runs at band 32 with div2, pre32 and outbuf with a 0.5 pF spine on its taps. Width, delays and power are taken on the second reference edge, and the power is the average of the generator's own supply over one reference period.

| figure | meaning |
|---|---|
| width_over_t, width_over_t_n8 | inj above vdd/2, over 1.0 ns and 1.25 ns |
| inj_delay_ps | ref to inj rising, at vdd/2, N = 10 |
| refd_delay_ps | ref to refd rising, at vdd/2, N = 10 |
| injpulse_power_uw | generator supply, N = 10, switch gate included |

The prc bench finds the band nearest 1.0 GHz and 800 MHz at vctrl = 0.9 V by a bracketing search, then fires 40 single pulses into one free-running ring, one every six cycles after a 12 ns warm-up. Pulse k lands at frac(0.618 k(k+1)/2) of a cycle, which spreads the pulses over the cycle. The unperturbed edge train around each pulse is a quadratic in edge count fitted to up to three settled out_div edges on each side, with a step at the pulse, and the step is the phase shift (positive is an advance). Lateness is the time from inj's rising edge to the unperturbed out_div edge nearest it. beta is the slope of a straight line through the points within 6 % of a period of the zero crossing where the shift rises through zero, and the fit residual must stay below 3 ps. out_div carries div2, while out_pre and out_buf carry kit gates the size of the first stages of pre32 and outbuf, to keep the run within its CPU budget. The curves are written to prc.csv (lateness and shift in ps). prc_max_advance_ps and prc_max_delay_ps are taken from the N = 10 curve.

## Results

Schematic, with the ring cell as it stood during these runs (2 um injection switch). The prc figures come from one run at each corner and the widths, delays and power from the injpulse bench. beta moved by up to 0.08 between runs at ff that differed only in where the pulses fell, because the curve bends near the crossing.

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| width_over_t (N = 10) | 0.255 | 0.360 | 0.195 |
| width_over_t_n8 | 0.263 | 0.367 | 0.201 |
| inj_delay_ps | 197.1 | 265.1 | 154.0 |
| refd_delay_ps | 456.7 | 621.5 | 352.2 |
| injpulse_power_uw | 37.1 | 34.4 | 40.2 |
| beta (N = 10) | 0.406 | 0.661 | 0.313 |
| beta_n8 | 0.403 | 0.720 | 0.347 |
| prc_max_advance_ps | 387.9 | 343.4 | 458.0 |
| prc_max_delay_ps | 461.8 | 473.4 | 495.4 |
| band, N = 10 / N = 8 | 16 / 26 | 9 / 18 | 26 / 39 |
| operating lateness, N = 10 / N = 8 (ps) | 138 / 137 | 228 / 240 | 100 / 90 |
| prc CPU (s) | 178 | 160 | 194 |
| injpulse CPU (s) | 45 | 45 | 47 |

beta lies within 0.3 to 0.5 at tt and ff for both N and is above 0.65 at ss, where the pulse is 0.36 T wide. The width stays within 0.25 T to 0.35 T at tt only. The note on width tracking gives the cause and the changes that would hold the budget.
