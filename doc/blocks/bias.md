# Bias (bias)

The bias block is a beta multiplier (constant-gm reference) with a 13 kohm sky130_fd_pr__res_high_po source resistor and a width ratio of 4 between its NMOS pair. Each branch carries 5 uA. The NMOS diode of the core is also the unit of the two output mirrors, which sink 10 uA (2 units) from ibias_cp and 20 uA (4 units) from ibias_ring. Every unit is 8/4 um, PMOS and NMOS alike. vpreset comes from two 50 kohm res_high_po strips in series across the supply. A start-up circuit pulls the PMOS mirror's gate to ground while the core carries no current and releases it once the core runs.

## Ports

| port | direction | function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| en | input | 1 runs the block. 0 turns the core, the outputs, the divider and the start-up off |
| ibias_cp | output | 10 uA sunk, into the charge pump's diode-connected PMOS |
| ibias_ring | output | 20 uA sunk, into the ring's diode-connected PMOS |
| vpreset | output | vdd/2 from a 100 kohm divider (25 kohm source resistance), for the charge pump's preset switch |

## Operation

The core has two stable states, zero current and the designed one. At zero current gate_n is low, so the start-up pull-up (two 0.42/6 PMOS in series, gated by gate_n) raises node kick and the kick device pulls gate_p towards ground. The PMOS mirror then drives current into the NMOS diode, gate_n rises, and the sense device (1/1 NMOS on gate_n) takes kick low again. Once running, the pull-up sees a source-gate voltage of only vdd minus gate_n and draws 62 nA at typical.

With en = 0 an inverter turns the divider's PMOS switch, the pull-up's enable and the clear device, and two small devices pull gate_p to vdd and gate_n to vss. No path between the supplies remains apart from leakage, and vpreset falls to 0 V through the bottom strip.

The output pins sit lower than a consumer's mirror would usually hold them. A diode-connected 4/1 um kit PMOS needs 1.26 V at 10 uA and 1.37 V at 20 uA at typical, so the pins are at 0.54 V and 0.43 V, and at 0.41 V for ibias_ring at ss_125c_1v71. The output units have W/L = 2, which keeps their saturation voltage near 0.15 V. The ring output stays within 3 % of its value at 0.8 V from 0.3 V to 1.4 V at each of the three corners, and its output resistance is about 1 Mohm.

## Testbench

The testbench (deck bench bias) loads each output pin with a diode-connected 4/1 um PMOS to the supply, and vpreset with a 2/1 um NMOS gate as the estimate of the preset switch and the gates on it. One instance is solved at a steady supply, then run from a 1 us supply ramp for 20 us and from a 1 ms ramp for 1.05 ms. A second instance holds en = 0. The start flags compare both output currents 2 us after the supply passes 90 % with the steady values of the same instance, and read 1 within 20 %. A failed measurement leaves the flag without a number, which voids the run.

| figure | meaning |
|---|---|
| ibias_cp_1us_ua, ibias_ring_1us_ua | output currents at the end of the 1 us ramp run |
| ibias_cp_1ms_ua, ibias_ring_1ms_ua | output currents at the end of the 1 ms ramp run |
| started_1us, started_1ms | 1 when both currents are within 20 % of the steady values 2 us after the 90 % point |
| vpreset_v | vpreset at a steady supply |
| startup_current_ua | current of the start-up pull-up and the kick device once running |
| bias_power_mw | supply power of the block and of both loads, so the 30 uA of outputs are counted |
| off_current_na | supply current of the en = 0 instance, loads included |

## Results

Schematic with junction areas and wire estimates, signoff sim of bench bias, from the runs of `make pump-crossings` on the cells of commit 2520551 (about 3 s of CPU a run).

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| ibias_cp_1us_ua / ibias_cp_1ms_ua | 9.99 / 9.99 | 10.55 / 10.55 | 10.06 / 10.06 |
| ibias_ring_1us_ua / ibias_ring_1ms_ua | 19.85 / 19.85 | 20.93 / 20.93 | 19.99 / 19.99 |
| started_1us / started_1ms | 1 / 1 | 1 / 1 | 1 / 1 |
| vpreset_v | 0.899 | 0.854 | 0.945 |
| startup_current_ua | 0.062 | 0.064 | 0.071 |
| bias_power_mw | 0.104 | 0.097 | 0.117 |
| off_current_na | 0.46 | 9.1 | 0.11 |

The named corners pair high resistors with 125 C and low resistors with -40 C, and these nearly cancel, because the current of a beta multiplier varies as 1/(mobility x R squared). The crossings do not cancel:

| figure | ss, -40 C, 1.71 V, high R and C | ff, 125 C, 1.71 V, low R and C | ff, -40 C, 1.89 V, high R and C | ss, 125 C, 1.71 V, low R and C |
|---|---|---|---|---|
| ibias_cp_1ms_ua | 6.93 | 14.99 | 6.85 | 15.79 |
| ibias_ring_1ms_ua | 13.76 | 29.66 | 13.64 | 31.08 |
| started_1us / started_1ms | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| vpreset_v | 0.853 | 0.854 | 0.949 | 0.849 |
| bias_power_mw | 0.074 | 0.133 | 0.083 | 0.140 |
| off_current_na | 0.026 | 224 | 0.11 | 9.1 |

Every crossing started from both ramps and stays within the 0.15 mW. Earlier runs of the same bench outside signoff, with the 2 x 100 kohm divider, also covered ss with low resistors at -40 C, ff with high resistors at 125 C, and sf and fs devices at typical, all of which started.

Under mismatch (scratch runs with MC_MM_SWITCH = 1, ten seeds at typical and six each at ss_125c_1v71 and ff_m40c_1v89, with the 2 x 100 kohm divider), the output currents spread with a standard deviation of 3.7 % at typical, and every sample started from both ramps. With a steady supply the outputs reach 90 % within 0.11 us of en rising at every corner.
