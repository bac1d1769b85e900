# Phase-frequency detector, charge pump and loop filter (pfd, cp, lpf)

## Phase-frequency detector

The PFD is a tri-state detector built from two NAND-gate edge-triggered flip-flops with D tied high, one clocked by refd and one by fb, and a common delayed reset. Each flip-flop is the four-NAND core of the classic six-NAND D flip-flop. Its node x2 falls on the clock's rising edge and is the inverted output, so the output latch of the classic cell is left out. A lockout latch (x1, x3, x4) holds x2 high after a reset until the clock has fallen again.

The reset gate is a NAND of both x2 nodes, each through its own inverter. Its output charges the delay node through a wide PMOS and a 6.5 um sky130_fd_pr__res_high_po strip (about 6.5 kohm), and an inverter drives clear_b into eight gate inputs. The reset loop holds five gates, and the kit's slow PMOS pull-ups make it about 400 ps long at typical. The rising edges of up and dn are therefore held back by an eight-inverter lag chain of the same gate types: an output NAND combines x2's inverse with its lagged copy, so each output rises only after the chain and falls as soon as the reset arrives. The gate delays of the loop and of the chain cancel at every corner, and the overlap of up and dn is what the resistor adds beyond them.

upb is x2's inverse buffered by two inverters and up is the same node through a pass gate and one inverter, so each pair switches within about 10 ps of each other. Every output drives one steering gate of the charge pump.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| refd | input | reference edge from injpulse, rising edge counts |
| fb | input | divided ring edge from div45, rising edge counts |
| up, upb | output | 1 (0) while the charge pump sources into vctrl |
| dn, dnb | output | 1 (0) while the charge pump sinks from vctrl |

## Charge pump

A diode-connected PMOS (20/2 um) on ibias_cp takes the 10 uA that the bias block sinks, which places the pin about 1 V below vdd. Long-channel 1:1 PMOS and 2:1 NMOS mirrors (through a 5 uA NMOS reference branch) give the 10 uA source and sink. Each current passes a static loop-enable switch and then a complementary steering pair to vctrl or to the dump node. With ftl_en = 0 the enable switches open and two further switches send both currents to the dump node, so no charge reaches vctrl. A turned-on enable switch acts as a cascode, and vctrl sees only the steering switches.

The dump node is held at vctrl by a unity-gain follower made of an NMOS-input and a PMOS-input single-stage OTA in parallel, each with a 10 uA tail, so that one input pair is always active from 0.5 V to 1.3 V. A 0.8 pF MIM capacitor holds the dump node through short steering pulses. preset = 1 closes a transmission gate (4 um NMOS, 8 um PMOS) from vctrl to vpreset. Note that the bias block's vpreset has a 50 kohm source resistance, which sets the time the filter takes to reach vpreset.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| up, upb, dn, dnb | input | steering signals from the PFD |
| ibias_cp | bias | 10 uA sunk by the bias block through the diode-connected PMOS |
| ftl_en | input | 1 closes the loop, 0 steers both currents to the dump node |
| preset | input | 1 ties vctrl to vpreset |
| vpreset | input | preset voltage from the bias block |
| vctrl | output | control voltage, filter node |

## Loop filter

The filter is a res_high_po resistor in series with C1 from vctrl to vss, with C2 from vctrl to vss. The values are set by subcircuit parameters that count geometry: resistor_length (um of a 1.41 um wide strip, default 86.5 for 20 kohm), c1_units and c2_units (25 um x 25 um MIM units of 1.265 pF, default 79 and 4 for 100 pF and 5.1 pF). A value is changed by one edit on the .subckt line or on the instance.

| port | function |
|---|---|
| vctrl | control voltage |
| vss | ground |

## Testbench

The testbench (deck bench pfdcp) drives refd and fb from 50 ps pulse sources through pairs of kit-sized inverters (0.65 um n, 1 um p) at 100 MHz. One PFD and charge pump drive vctrl held at 0.9 V by an ideal source, whose current is integrated over each 10 ns cycle. The fb edge is offset by -20, -10, -5, 0, 5, 10 and 20 ps in successive cycles after one settling cycle. ftl_en then falls, and the current into vctrl is averaged over a cycle with 500 ps up pulses. Two more charge pumps with static inputs (up on, dn on) give the DC currents over vctrl = 0.5, 0.9 and 1.3 V, and a third holds the loop filter with preset = 1 from 0.8 V. ibias_cp is an ideal 10 uA sink in every instance. The transient uses trap integration with a 2 ps maximum step. Figures are sums over the simulated time points, so a failed analysis leaves them undefined and voids the run.

| figure | meaning |
|---|---|
| icp_up_ua, icp_dn_ua | static source and sink current at vctrl = 0.9 V |
| cp_mismatch_pct | worst \|Iup - Idn\| / mean over vctrl 0.5, 0.9 and 1.3 V |
| reset_width_ps | time per cycle with up and dn both above vdd/2, refd and fb aligned |
| up_skew_ps, dn_skew_ps | time per edge with a signal and its complement on the same side of vdd/2 |
| charge_at_p5ps_fc, charge_at_m5ps_fc | net charge into vctrl per cycle with fb 5 ps late and 5 ps early |
| charge_gain_fc_per_ps | slope of the net charge between -10 and +10 ps |
| charge_monotonic | 1 when the charge rises at every step of the offset sweep |
| cp_offset_ps | offset of fb at which the net charge crosses zero, by linear interpolation |
| leak_ftl_off_na | mean current into vctrl with ftl_en = 0 while pulses run |
| pfdcp_power_uw | supply power of the PFD and charge pump, the 10 uA reference branch included |
| preset_error_mv | distance of the filter node from vpreset 100 ns after a start at 0.8 V |

## Results

Schematic with junction areas and wire estimates, signoff sim of bench pfdcp, one run at each corner.

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| icp_up_ua | 9.89 | 9.90 | 9.89 |
| icp_dn_ua | 9.96 | 9.91 | 10.00 |
| cp_mismatch_pct | 1.67 | 1.85 | 2.10 |
| reset_width_ps | 132 | 146 | 108 |
| up_skew_ps, dn_skew_ps | 8, 10 | 11, 11 | 5, 5 |
| charge_at_p5ps_fc | 0.096 | 0.252 | 0.092 |
| charge_at_m5ps_fc | -0.078 | -0.052 | -0.058 |
| charge_gain_fc_per_ps | 0.0169 | 0.0295 | 0.0147 |
| charge_monotonic | 1 | 1 | 1 |
| cp_offset_ps | -0.49 | -3.21 | -1.15 |
| leak_ftl_off_na | -3.7 | -1.9 | -6.6 |
| pfdcp_power_uw | 170 | 162 | 180 |
| preset_error_mv | 7.8 | 9.0 | 3.4 |
| CPU time of the run (s) | 199 | 194 | 187 |

The reset overlap lies within 100 to 150 ps at all three corners, with 4 ps of margin at the slow corner. The charge gain is above Icp x 1 ps (0.01 fC/ps) because the pulse-width difference grows faster than the input offset, by 1.5 to 2 times at typical and fast and by about 2.9 times at the slow corner. The charge stays monotonic from -20 to +20 ps. The loop model must take the charge gain from this bench at each corner. A steady 10 uA into the dump node pulls it up to 130 mV from vctrl, so long acquisition pulses disturb the dump-side current source. The static offset from charge-pump mismatch and switching charge stays within the 5 ps charge-pump budget at every corner, the largest being -3.2 ps at the slow corner. The filter measured 105 pF at 1 Hz and 5.1 pF above 100 MHz. Mismatch samples and the crossings of the specification's ranges were not run.
