# Bias (bias)

The bias block is a beta multiplier (constant-gm reference) with a falling-current branch beside it. The beta multiplier has a 13 kohm res_high_po source resistor and a width ratio of 4 between its NMOS pair, and each branch carries 5 uA. Its NMOS diode is the unit of the pump and tail outputs. The ring current is the sum of a share of the core current, which rises with temperature, and a share of the falling branch's current, which falls with it. vpreset comes from two 50 kohm res_high_po strips in series across the supply. A start-up circuit pulls the PMOS mirror's gate to ground while the core carries no current and releases it once the core runs.

## Ports

| port | direction | function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| en | input | 1 runs the block. 0 turns the core, the falling branch, the outputs, the divider and the start-up off |
| ibias_cp | output | 2 core units (10 uA) sunk from the charge pump's diode-connected PMOS |
| ibias_ring | output | 10 units of the sum (25.2 uA at tt_27c_1v80) sunk from the ring's pfet diode |
| ibias_tune | output | 1 core unit (5 uA) sunk from the ring's tail diode, the tail of the tuning pair |
| vpreset | output | vdd/2 from a 100 kohm divider (25 kohm source resistance), for the charge pump's preset switch and the ring's tuning pair |

## Beta multiplier

The PMOS mirror is 1:1, and every core device is 8/4 um, PMOS and NMOS alike. The output units have the same size (W/L = 2), which keeps their saturation voltage near 0.15 V. This matters because a diode-connected 4/1 um kit PMOS leaves an output pin at only 0.38 to 0.57 V. The source resistor drops only about 70 mV, so an offset of the pair moves the current twice as much in percent, and the 32 um² unit holds that spread near 4 %.

## Falling branch

A half-size copy of the core PMOS (xmp_ctat_ref, 4/4 um) runs xmn_vgs (16/2 um) at half the core current in weak inversion, where its gate-source voltage falls steeply with temperature. The follower xmn_follow (4/1 um) holds that voltage across xr_ctat (res_high_po, w = 0.35 um, l = 360 um), so the follower carries about 2 uA. That current falls with the threshold as the temperature rises, although the core current that runs xmn_vgs rises. The follower's current comes from the pfet diode xmp_ctat. xmp_ctat and its copy are low-threshold pfets, so that the follower keeps its drain-source voltage at ss_m40c_1v71 (doc/notes/bias-ctat-headroom.md). With a standard pfet the follower ran in triode there, and the diode and not the resistor set the current.

## Ring current

xmp_share_core (0.42/8 um on the core's PMOS gate) and xmp_share_ctat (10.6/4 um, a low-threshold copy of xmp_ctat) feed one NMOS diode (xmn_sum, 8/4 um), and ibias_ring is 10 units of that sum. The falling share carries most of it, so that the ring current falls by about as much as the ring speeds up when hot, with the rise of the ring's tuning tail over temperature taken into account. The ring's own supply sinks take out its supply step (doc/blocks/ring.md), and a band searched at any of -40 and 125 C with 1.71 and 1.89 V holds at the three others: in the CI run of commit 4f0ef2c N·fref stays at least 0.16 % inside the held band's fine range at every process corner (ring_drift_s1 at ss; doc/blocks/ring.md has every row). The tail (ibias_tune) follows the core current alone.

## Start-up and off state

The core has two stable states, zero current and the designed one. At zero current gate_n is low, so the start-up pull-up (two 0.42/6 PMOS in series, gated by gate_n) raises node kick and the kick device pulls gate_p towards ground. The PMOS mirror then drives current into the NMOS diode, gate_n rises, and the sense device (1/1 NMOS on gate_n) takes kick low again. Once running, the pull-up sees a source-gate voltage of only vdd minus gate_n and draws 62 nA at tt_27c_1v80. The pull-up is two 0.42/6 devices in series instead of one long device, because the kit's 0.42/20 bin has a negative pclm at ss and the simulator refuses it. The kick pulls gate_p to vss and never to gate_n, because gate_p sits below gate_n at ff cold and a kick to gate_n then holds the core off.

With en = 0 an inverter turns off the divider's PMOS switch and the pull-up's enable and turns on the clear device. Three small devices pull gate_p to vdd, gate_n to vss and the falling branch's gate (ctat_gate) to vss, so the falling branch is off with the core, and every output sinks no current. No path between the supplies remains apart from leakage, and vpreset falls to 0 V through the bottom strip.

## Testbench

The testbench (deck benches/bias.sp, bench bias) loads ibias_cp and ibias_ring each with a diode-connected 4/1 um PMOS to the supply, and vpreset with a 2/1 um NMOS gate as the estimate of the preset switch and the gates on it. ibias_tune is left open, so its current is not in bias_power_mw. One instance is solved at a steady supply, then run from a 1 us supply ramp for 20 us and from a 1 ms ramp for 1.05 ms. A second instance holds en = 0. The start flags compare both loaded output currents 2 us after the supply passes 90 % with the steady values of the same instance, and read 1 within 20 %. A failed measurement leaves the flag without a number, which voids the run.

| figure | meaning |
|---|---|
| ibias_cp_1us_ua, ibias_ring_1us_ua | output currents at the end of the 1 us ramp run |
| ibias_cp_1ms_ua, ibias_ring_1ms_ua | output currents at the end of the 1 ms ramp run |
| started_1us, started_1ms | 1 when both currents are within 20 % of the steady values 2 us after the 90 % point |
| vpreset_v | vpreset at a steady supply |
| startup_current_ua | current of the start-up pull-up and the kick device once running |
| bias_power_mw | supply power of the block and of the two loads on ibias_cp and ibias_ring |
| off_current_na | supply current of the en = 0 instance, loads included |

## Results

Schematic with junction areas and wire estimates, `signoff sim signoff/ammolite.toml bias --corner C --samples 0 -j 1` on the cells of commit f3a7fc6 (runs docs_bias_C).

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| ibias_cp_1us_ua / ibias_cp_1ms_ua | 9.99 / 9.99 | 10.55 / 10.55 | 10.06 / 10.06 |
| ibias_ring_1us_ua / ibias_ring_1ms_ua | 25.18 / 25.18 | 21.87 / 21.87 | 29.40 / 29.41 |
| started_1us / started_1ms | 1 / 1 | 1 / 1 | 1 / 1 |
| vpreset_v | 0.899 | 0.854 | 0.945 |
| startup_current_ua | 0.062 | 0.064 | 0.071 |
| bias_power_mw | 0.126 | 0.109 | 0.150 |
| off_current_na | 0.59 | 12.6 | 0.19 |

bias_power_mw at ff_m40c_1v89 reads 0.1499 mW against the limit of 0.15 mW.
