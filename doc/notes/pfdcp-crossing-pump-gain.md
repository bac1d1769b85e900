# Pump charge gain at the slow hot crossing with low resistors

With ss devices, 125 C, 1.71 V and low resistors and capacitors (ss_125c_1v71_rc_low) the net charge of the pfdcp bench moves by 0.0170 fC per ps of offset between -10 and +10 ps. That is 2.16 times the static pump current of 7.86 uA, against 1.24 times at ss_125c_1v71 and 1.21 times at tt_27c_1v80. The figure is a true slope of the circuit and the measurement is left as it is. The curve crosses zero at -4.4 ps with points on both sides, its 5 ps segments from -10 to +10 ps read 0.0153, 0.0172, 0.0181 and 0.0175 fC/ps, and a rerun of the sweep with a 1 ps maximum step moved no charge by more than 0.003 fC (0.0169 fC/ps).

## Cause

The overlap of up and dn is 106 ps at this crossing, and the output chain of the PFD is too slow to settle within it. Two effects follow, and their product gives the factor of 2.16.

The steering pulses widen by 1.40 ps in sum for every ps of offset, where an ideal detector gives 1 and the named corners give 1.15. From the fall of stop_b to the end of a steering pulse takes 105 to 114 ps here, and that delay grows with the pulse's own width. Between -10 and +10 ps it goes from 114.4 to 109.2 ps for dn, which shortens, and from 104.6 to 107.7 ps for upb, which lengthens. The end of dn therefore stays within 3 ps of 1294 ps into the cycle from -20 to +10 ps, while stop_b moves by 9 ps.

Each ps of dn width carries 14.4 uA, 1.83 times the static current, where the named corners carry 1.04 to 1.07 times. The current that the down switch draws from vctrl is still changing when a short dn pulse ends. Its peak falls from 11.4 uA to 9.5 uA as dn shortens from 116 to 99 ps, while at ss_125c_1v71 and tt_27c_1v80 the peak stays at 8.4 to 8.5 uA and 7.9 to 8.0 uA at every offset. The steering node of the sink (steer_sink) swings between 0.64 and 0.73 V around each dn edge and refills through the switch during the pulse, so the probable mechanism is that vctrl supplies that refill only for as long as dn lasts. This part was not separated further. The source side is not affected (1.08 to 1.11 times at all three corners), and the dump node holds 0.889 V within 1 mV through every pulse, 11 mV below vctrl, so it takes no part.

With the measured widths, 1.11 × 0.545 + 1.83 × 0.85 = 2.16 times the pump current. The pump current itself is 1.5 times that of the named corners at this crossing (ibias_cp 15.8 uA from the bias block), so the gain is 2.8 times the figure at tt_27c_1v80. At 1.24 times its current the pump would give 0.0097 fC/ps, and `scripts/pump_loop.py` on the measured curve replaced by a line of that slope through its 0 ps point gives 0.780 MHz at N = 8 and 180 MHz/V. That figure is a calculation on an edited curve, not a run.

| figure, -10 to +10 ps | ss_125c_1v71_rc_low | ss_125c_1v71 | tt_27c_1v80 |
|---|---|---|---|
| pump current, up and down (uA) | 7.86, 7.85 | 5.25, 5.24 | 4.97, 4.93 |
| charge_gain_fc_per_ps | 0.0170 | 0.00651 | 0.00603 |
| gain over pump current | 2.16 | 1.24 | 1.21 |
| reset_width_ps | 105.9 | 147.7 | 125.7 |
| upb width at -10, 0, +10 ps (ps) | 84.2, 87.8, 95.1 | 126.8, 129.8, 136.1 | 109.5, 112.3, 119.5 |
| dn width at -10, 0, +10 ps (ps) | 116.1, 106.1, 99.1 | 156.4, 148.0, 142.7 | 134.3, 125.7, 121.4 |
| width change per ps of offset, upb and dn summed | 1.40 | 1.15 | 1.15 |
| source charge per ps of upb, over pump current | 1.11 | 1.08 | 1.10 |
| sink charge per ps of dn, over pump current | 1.83 | 1.07 | 1.04 |

## Attempts

Each attempt changed a copy of the cells and ran the probe deck at ss_125c_1v71_rc_low only. None lowered the gain enough to be run at the named corners.

| attempt | change | charge gain at the crossing (fC/ps) | result |
|---|---|---|---|
| 1 | both down switches 1 um wide in place of 0.5 um, and in a second copy the two up switches 2 um wide as well | 0.0195, 0.0199 with the up switches | worse. steer_sink sits 74 mV higher (0.771 V at rest), so the switch needs more gate voltage, and the peak current moves by 2.3 uA over the sweep in place of 1.9 uA |
| 2 | output buffers of up, upb, dn and dnb (b2, b3, the pass gate, b4) two and three times wider | 0.0296 at twice | worse. The heavier load on the output gate's node shortens the pulses to an overlap of 87.5 ps at twice, and at three times the lagging pulse vanishes and the net charge stays within 0.007 fC of zero from -10 to +5 ps (dead zone, curve not monotonic) |
| 3 | both down switches as sky130_fd_pr__nfet_01v8_lvt | 0.0158 | 7 % lower, 2.0 times the pump current. The net charge at 0 ps falls from 0.076 to 0.004 fC. The peak current now moves by 0.6 uA, but the widths still change by 1.40 ps per ps and each ps of dn still carries 12.9 uA |

Not tried: a driver of dnb whose fall is slow and rise fast, so that the down switch to the dump node opens after the one to vctrl closes and closes before it opens, which leaves up, dn and the reset width where they are, and a shorter path from stop_b to the steering gates, which would take part of the gate delay out of the overlap and so moves the reset width at every corner.

## Runs

Cells of commit 145a4bb, bench of commit 2520551, configuration `build/pump_crossings/crossings.toml` from `make build/pump_crossings/crossings.toml`.

- Bench: `signoff sim build/pump_crossings/crossings.toml pfdcp --corner NAME --samples 0 -j 1 --out build/runs/pump_NAME` at ss_125c_1v71_rc_low, ss_125c_1v71 and tt_27c_1v80, 47, 52 and 63 s of user CPU. They reproduce the figures of `make pump-crossings`, and `scripts/pump_loop.py` on their logs gives 1.406 MHz at the crossing again.
- Probe: `python3 scripts/pump_probe.py deck RUN/spec/pfdcp/NAME/run.sp` writes probe.sp beside the bench deck, with the down switch's vctrl on its own 0.9 V source and only the offset sweep. It runs from that folder as `SPICE_USERINIT_DIR=RUN/spice ngspice -b probe.sp` (30 to 40 s of user CPU), and `python3 scripts/pump_probe.py read RUN/spec/pfdcp/NAME/probe.data` prints the charge of each side and the widths of upb and dn. Its net charges agree with the bench within 0.0005 fC. The attempts used a working copy of the same deck writer, which also saved nodes of the PFD (stop_b, the output gate nodes), with `--cells` pointing at the changed copy.
