# Phase-frequency detector, charge pump and loop filter (pfd, cp, lpf)

## Phase-frequency detector

The PFD is a tri-state detector built from two NAND-gate edge-triggered flip-flops with D tied high, one clocked by refd and one by fb, and a common delayed reset. Each flip-flop is the four-NAND core of the classic six-NAND D flip-flop. Its node x2 falls on the clock's rising edge and is the inverted output. A lockout latch (x1, x3, x4) holds x2 high after a reset until the clock has fallen again.

The reset gate is a NAND of both x2 nodes, each through its own inverter. Its output charges the delay node through a wide PMOS and a 10.35 um sky130_fd_pr__res_high_po strip, and an inverter drives clear_b into the eight clear inputs of the flip-flops. Two more inverters copy clear_b onto stop_b, which drives only the two output gates.

Each output pulse is formed by a three-input NAND of qi (x2 inverted), a lagged copy of qi, and stop_b. The pulse starts when the lagged copy rises, five inverters after x2 fell, and ends when stop_b falls. Both outputs therefore end on the same edge, taken from the reset line and not from the heavily loaded x2 node, and the width difference of up and dn equals the offset of their starting edges. qi blocks a second pulse after the reset, because it falls one gate after x2 rises while stop_b returns only five gates later. The overlap of up and dn is the reset loop's delay less the lag. The lag chain is sized to the gate delay of the reset loop alone, so the overlap is the resistor stage's delay and follows the resistor's corner and temperature rather than the devices'. Each lag device is three parallel fingers of a narrow device (0.5 um for the first nfet). The fingers keep the narrow device's corner shift, which the lag needs to follow the reset loop, and divide its threshold spread by 1.7, where one wide device would leave the overlap's spread over corners 10 ps larger. The resistor moves by about 1.37 between its extreme corners and the window of 100 to 150 ps allows 1.5, so the margin is small at every corner (see the note on the reset tracking).

upb is the NAND output buffered by two inverters and up is the same node through a pass gate and one inverter, so each pair switches within about 10 ps of each other. Every output drives one steering gate of the charge pump.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| refd | input | reference edge from injpulse, rising edge counts |
| fb | input | divided ring edge from div45, rising edge counts |
| up, upb | output | 1 (0) while the charge pump sources into vctrl |
| dn, dnb | output | 1 (0) while the charge pump sinks from vctrl |

## Charge pump

A diode-connected PMOS of eight 5/8 um units takes the 10 uA that the bias block sinks on ibias_cp. Four units mirror it into the 5 uA up source, and four more feed an NMOS reference of four 2/8 um units, whose copy is the 5 uA down sink. The long units sit in strong inversion, which keeps the up and down currents within 1.3 % of each other over vctrl and corners.

Each current passes a cascode and then a complementary steering pair to vctrl or to the dump node. The cascode gates come from weak diode-connected devices fed from one mirror unit each, which leave at least 0.3 V across the up mirror and 0.25 V across the down mirror. The cascodes also serve as the loop enable: with ftl_en = 0 their gates are pulled to the rails, and two further switches send both currents to the dump node, so no charge reaches vctrl.

The dump node is held at vctrl by a unity-gain follower made of an NMOS-input and a PMOS-input single-stage OTA in parallel, each with a 10 uA tail. The NMOS stage holds dump from the middle of the range to the top. Its mirror load is of low-threshold PMOS devices (10/2 um), whose small source-gate voltage keeps the input pair in saturation up to vctrl = 1.3 V at a 1.71 V supply. The PMOS stage holds dump at the bottom of the range through a wide NMOS load (8/2 um). With both pump currents steered to dump, dump stays within 3 mV of vctrl from 0.5 to 1.3 V at the three corners and with tt and ff devices at 125 C and 1.71 V. A 0.8 pF MIM capacitor holds the dump node through short steering pulses. preset = 1 closes a transmission gate (2/0.25 um NMOS, 4/0.25 um PMOS) from vctrl to vpreset.

The cascodes keep the mirror drains off the node behind the steering switches. That node still moves at every switch event by the difference of vctrl and dump and by the threshold mismatch of the switch pair, and the charge that this moves set most of the pump's offset under mismatch (see the notes on the steering node and on the offset's sources). The up pair is therefore of low-threshold pmos devices (1/0.35 um), which work well above threshold with their source about 1 V above the gate, and the down pair of standard nmos devices 0.6 um long, which quarters their threshold mismatch. The fingers of the down channel's first lag nfet are 0.63 um against the up channel's 0.5 um, which starts dn slightly earlier and cancels the charge that the long down switches leave at zero offset.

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

The filter is a res_high_po resistor in series with C1 from vctrl to vss, with C2 from vctrl to vss. The values are set by subcircuit parameters that count geometry: resistor_length (um of a 1.41 um wide strip, default 75.4 for 17.6 kohm), c1_units and c2_units (25 um x 25 um MIM units of 1.265 pF, default 160 and 6 for 202 pF and 7.6 pF). C2/C1 is 1/27 and the MIM area is 0.104 mm2.

## Loop gain

With injection off, the pump delivers a net charge of g per reference cycle per second of offset. An offset of theta rad at the reference is theta/(2 pi fref) s, so the average pump current is Kpd theta with Kpd = g/(2 pi) A/rad, and the open loop is

G(s) = Kpd Z(s) 2 pi Kvco / (N s), with Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))),

with Kvco in Hz/V. The closed-loop bandwidth is where |G/(1 + G)| falls 3 dB below its low end. g is the slope of the charge curve that the pfdcp bench prints at each corner, taken as its least and greatest value within 10 ps of the curve's zero crossing, and R, C1 and C2 are the filter values that the same run reads. Kvco spans 80 to 180 MHz/V at every corner, 0.8 times the lowest and 1.2 times the highest fine gain that the ring is to have, which covers the bands and a later change of the ring. `scripts/pump_loop.py` evaluates every combination of slope, Kvco and N = 8 or 10 with the loop of `ammolite/loopgain.py`.

The first cut's PFD and pump gave 1.5 to 3 times Icp because the PFD's output pulses ended before they had settled (see the note on the charge gain). The present PFD and pump give 1.20, 1.42 and 1.15 times the pump current at tt, ss and ff. The product of charge gain and filter resistance still moves by 2.2:1 from ff to ss, the filter's zero moves 1.8:1 with it, and together with Kvco and N the crossover spans more than 10:1 relative to the zero. With C2/C1 = 1/20 no resistor and capacitor met a bandwidth of 0.8 MHz with 55 degrees of margin at all three corners (at best 53 degrees), so the filter uses C2/C1 = 1/27.

Linear estimate from the pfdcp runs of `make pump-crossings` on the pfd of commit 74d9b26 and the cp of commit 0696d45, Kvco 80 and 180 MHz/V, N = 8 and 10:

| corner | bandwidth, worst (MHz) | margin, worst (deg) | crossover, highest (MHz) |
|---|---|---|---|
| tt_27c_1v80 | 0.549 | 64.6 | 0.364 |
| ss_125c_1v71 | 0.689 | 60.5 | 0.428 |
| ff_m40c_1v89 | 0.446 | 55.9 | 0.314 |
| ss devices, -40 C, 1.71 V, high R and C | 0.438 | 65.5 | 0.291 |
| ff devices, 125 C, 1.71 V, low R and C | 0.717 | 65.7 | 0.473 |
| ff devices, -40 C, 1.89 V, high R and C | 0.433 | 62.8 | 0.288 |
| ss devices, 125 C, 1.71 V, low R and C | 0.975 | 63.1 | 0.618 |

The least margin is 55.9 degrees (ff_m40c_1v89, N = 10, Kvco 80 MHz/V) and the widest bandwidth 0.975 MHz (ss devices and low resistors at 125 C, N = 8, Kvco 180 MHz/V), where the charge gain is 0.0116 fC/ps, 1.47 times the pump current. With the pfd of commit 145a4bb and the earlier steering switches it was 0.0170 fC/ps there and the estimate 1.41 MHz, because the short overlap left the sink current still changing when a short dn pulse ended (doc/notes/pfdcp-crossing-pump-gain.md). The model bench computes the margin with injection on as well.

## Preset

The filter presets through the bias block's divider (25 kohm), the preset switch and the zero resistor. The pfdcp bench starts the filter at 0 V and reads when both filter nodes are within 0.1 % of vpreset. The control logic must hold preset for at least the longest of these times before the band search reads its first window.

| corner | preset_settle_us |
|---|---|
| tt_27c_1v80 | 69.9 |
| ss_125c_1v71 | 94.0 |
| ff_m40c_1v89 | 50.5 |
| ss devices, -40 C, 1.71 V, high R and C | 119.7 |
| ff devices, 125 C, 1.71 V, low R and C | 56.3 |
| ff devices, -40 C, 1.89 V, high R and C | 83.8 |
| ss devices, 125 C, 1.71 V, low R and C | 57.8 |

The longest time, 120 us with slow devices at -40 C, sets the wait, so the logic holds preset for at least 12,000 reference cycles.

## Testbench

The testbench (deck bench pfdcp) drives refd and fb from 50 ps PWL sources at 100 MHz, each through a kit-sized inverter (0.65 um n, 1 um p) and a copy of the output inverter of div45 and of the refd path (0.84 um n, 1.68 um p), and loads each by the 10 fF route estimate of the top level. Every charge pump takes ibias_cp and vpreset from its own bias block, whose ring output is loaded by a diode-connected PMOS. One PFD and charge pump drive vctrl held at 0.9 V by an ideal source, whose current is integrated over each 10 ns cycle. The fb edge is offset by -20, -10, -5, 0, 5, 10 and 20 ps in successive cycles after one settling cycle. ftl_en then falls, and the current into vctrl is averaged over a cycle with 500 ps up pulses. Two more charge pumps with static inputs (up on, dn on) give the DC currents over vctrl = 0.5, 0.9 and 1.3 V. A fourth pump holds a loop filter with preset = 1 from 0 V, and an AC source reads a fifth filter's values. The pulse transient uses trap integration with a 5 ps maximum step (a 2 ps step moved no charge by more than 0.001 fC at tt), and the preset transient runs for 200 us with a 100 ns step once the sources have stopped. Figures are sums over the simulated time points, so a failed analysis leaves them undefined and voids the run.

| figure | meaning |
|---|---|
| lpf_r_kohm, lpf_c1_pf, lpf_c2_pf | filter values: 1/Re(Y) at 10 MHz, total less C2 at 10 Hz, Im(Y)/omega at 1 GHz |
| icp_up_ua, icp_dn_ua | static source and sink current at vctrl = 0.9 V |
| cp_mismatch_pct | worst \|Iup - Idn\| / mean over vctrl 0.5, 0.9 and 1.3 V |
| charge_m20ps_fc to charge_p20ps_fc | net charge into vctrl in the cycle with fb 20, 10, 5 ps early, aligned, 5, 10, 20 ps late |
| reset_width_ps | overlap of up and dn above vdd/2, refd and fb aligned, from interpolated crossings |
| up_skew_ps, dn_skew_ps | time per edge with a signal and its complement on the same side of vdd/2 |
| charge_gain_fc_per_ps | slope of the net charge between -10 and +10 ps |
| charge_monotonic | 1 when the charge rises at every step of the offset sweep |
| cp_offset_ps | offset of fb at which the net charge crosses zero, by linear interpolation, or along the end segment when the curve stays on one side of zero from -20 to 20 ps |
| leak_ftl_off_na | mean current into vctrl with ftl_en = 0 while pulses run |
| pfdcp_power_uw | supply power of the PFD and charge pump, the 10 uA reference branch included |
| preset_v, preset_settle_us | filter voltage after 200 us of preset, and the time both filter nodes take to come within 0.1 % of it |

## Range testbench

The pumprange bench (`benches/pumprange.py`) reads the pump's balance over the whole fine range. Nine PFDs and
pumps, each with its own drivers and bias block as in the pfdcp bench, hold vctrl at 0.5 to 1.3 V in 0.1 V
steps. After one aligned cycle, a second aligned cycle is read, then fb 10 ps early and 10 ps late. The net
charge into each vctrl source is summed over each cycle's time points by the trapezoid rule, because ngspice's
`meas integ` read up to 0.01 fC off that sum on the same points. The deck runs at the corner and again with the
corner's devices at 125 C and vdd = 1.71 V, once at ss_125c_1v71, which is that condition.

The offset at a level is its aligned charge over the charge gain at 0.9 V under the same condition, as the fb
lateness that cancels it. A pump that has lost its gain at a level still reads an offset that way. The row
pump_balance_range holds the largest offset to 10 ps. The spur reached -31.6 dBc with 35 ps between refd and fb
at ss_125c_1v71 (corner bench, CI run of commit e9f4b91), and the pump's mismatch (5 ps) and the skew of the
refd and fb paths take their own share of that.

| figure | meaning |
|---|---|
| offset_0v5_ps to offset_1v3_ps | offset at each vctrl at the corner, with hot_ after offset_ at 125 C and 1.71 V |
| charge_0v5_fc to charge_1v3_fc | net charge with refd and fb aligned (hot_ as above) |
| gain_0v5_fc_per_ps to gain_1v3_fc_per_ps | slope of the charge between fb 10 ps early and 10 ps late (hot_ as above) |
| offset_worst_ps, offset_worst_abs_ps | offset of the largest magnitude over both conditions, and its magnitude |

Offsets in ps from the pumprange bench on the cells of commit ec800d6 (`signoff sim signoff/ammolite.toml
pumprange --corner NAME --samples 0 -j 1`, development runs before CI, 250 to 600 s of CPU a corner):

| condition | 0.5 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V | 1.0 V | 1.1 V | 1.2 V | 1.3 V | gain (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27c_1v80 | 8.6 | 9.7 | 6.3 | 0.4 | -4.8 | -6.1 | -2.0 | 5.5 | 12.7 | 5.76 to 5.99 |
| tt devices, 125 C, 1.71 V | -1.5 | -4.3 | -7.0 | -7.4 | -4.1 | 1.4 | 5.5 | 9.4 | 14.5 | 7.04 to 7.20 |
| ss_125c_1v71 | 4.3 | 1.8 | -1.2 | -2.7 | 0.2 | 6.8 | 12.0 | 16.5 | 21.6 | 6.15 to 6.30 |
| ff_m40c_1v89 | 22.0 | 16.7 | 9.6 | 1.1 | -5.7 | -9.8 | -9.4 | -6.8 | -1.4 | 5.51 to 5.87 |
| ff devices, 125 C, 1.71 V | -4.6 | -7.1 | -9.3 | -9.2 | -6.0 | -2.0 | 0.9 | 4.4 | 9.7 | 8.58 to 8.77 |

The charge gain holds within 7 % over the range in every condition. The offset stays within 10 ps from 0.6 to
1.2 V at tt and in both hot conditions, and reaches 22.0 ps at 0.5 V at ff_m40c_1v89 and 21.6 ps at 1.3 V at
ss_125c_1v71, so pump_balance_range is not met. A copy with an ideal follower reads the same offsets within
3.5 ps, so the rest does not come from the follower.

## Results

Schematic with junction areas and wire estimates, from `signoff sim signoff/ammolite.toml pfdcp --corner NAME --samples 0 -j 1` as run by `make pump-crossings` on the pfd of commit 74d9b26 and the cp of commit 0696d45, whose follower held dump only up to about 1.0 V (one run a corner, about 55 s of CPU each on one thread). The figures of the pfd of commit 0696d45 follow in parentheses where they moved.

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| lpf_r_kohm, lpf_c1_pf, lpf_c2_pf | 17.6, 202, 7.6 | 21.1, 227, 8.5 | 14.7, 179, 6.7 |
| icp_up_ua, icp_dn_ua | 4.97, 4.93 | 5.25, 5.24 | 4.99, 4.93 |
| cp_mismatch_pct | 0.79 | 0.87 | 1.22 |
| charge at -20, -10, -5, 0, 5, 10, 20 ps (fC) | -0.111, -0.056, -0.029, 0.002, 0.032, 0.063, 0.121 | -0.146, -0.088, -0.057, -0.025, 0.007, 0.038, 0.101 | -0.105, -0.056, -0.029, 0.002, 0.032, 0.063, 0.118 |
| reset_width_ps | 124.9 (124.5) | 146.9 (146.4) | 101.7 (101.4) |
| up_skew_ps, dn_skew_ps | 5, 12.5 (7.5, 10) | 7.5, 12.5 (10, 12.5) | 2.5, 7.5 |
| charge_gain_fc_per_ps | 0.00598 (0.00603) | 0.00627 (0.00628) | 0.00595 (0.00584) |
| charge_monotonic | 1 | 1 | 1 |
| cp_offset_ps | -0.31 (-1.02) | 3.94 (2.67) | -0.28 (-0.33) |
| leak_ftl_off_na | -2.6 | -2.2 | -4.7 |
| pfdcp_power_uw | 232 (188) | 223 (182) | 247 (201) |
| preset_v | 0.899 | 0.854 | 0.945 |

The overlap lies within 100 to 150 ps and the charge is monotonic with no dead zone at all three corners, with 1.7 ps to spare at ff_m40c_1v89 and 3.2 ps at ss_125c_1v71. The charge gain is 1.21, 1.20 and 1.20 times the pump current. Every corner balances within 4 ps of alignment. The lag chain's fingers add about 45 uW.

Crossings of the specification's ranges, from the same runs of `make pump-crossings` (the follower before its mend):

| figure | ss, -40 C, 1.71 V, high R and C | ff, 125 C, 1.71 V, low R and C | ff, -40 C, 1.89 V, high R and C | ss, 125 C, 1.71 V, low R and C |
|---|---|---|---|---|
| icp_up_ua, icp_dn_ua | 3.44, 3.39 | 7.46, 7.45 | 3.39, 3.34 | 7.86, 7.84 |
| cp_mismatch_pct | 1.42 | 1.78 | 1.63 | 3.12 |
| reset_width_ps | 143.6 | 112.1 | 132.3 | 103.9 |
| charge_gain_fc_per_ps | 0.00432 | 0.00871 | 0.00390 | 0.0116 |
| cp_offset_ps | 12.97 | 0.70 | 1.82 | 5.06 |
| pfdcp_power_uw | 187 | 266 | 229 | 248 |

The overlap lies within 100 to 150 ps at every crossing. Before the lag chain was cut to the reset loop's gate delay (cells of commit 2520551) it was 151.0 ps at ss_m40c_1v71 and 174.8 ps with fast devices and high resistors, and slow devices with low resistors at 125 C gave no pulse within 20 ps of alignment. The static currents with ss devices and low resistors at 125 C differ by 3.12 %, over the 3 % of the row cp_mismatch, with the cp of commit 0696d45 and either pfd, because the static pumps contain no PFD.

Mismatch, 8 samples at tt_27c_1v80, from the CI run of commit 2028428 (pfd of commit 74d9b26, cp with the mended follower of commit ec800d6), with the development run of the cp of commit 0696d45 (before the mend, `signoff sim signoff/ammolite.toml pfdcp --corner tt_27c_1v80 -j 2`) below them:

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| cp_offset_ps | -19.51 | -5.89 | -5.81 | -3.51 | -0.63 | -3.89 | 1.01 | -3.83 |
| reset_width_ps | 133.3 | 126.7 | 125.3 | 122.7 | 121.2 | 128.7 | 122.4 | 118.9 |
| charge_gain_fc_per_ps | 0.00612 | 0.00590 | 0.00625 | 0.00587 | 0.00628 | 0.00588 | 0.00588 | 0.00599 |
| cp_offset_ps, cp of commit 0696d45 | -10.19 | 1.63 | 3.31 | 6.01 | -2.82 | -0.36 | 6.31 | -1.50 |

With the mended follower the offsets have a mean of -5.26 ps and a standard deviation of 6.23 ps (5.39 ps before the mend), and three samples lie outside the row cp_offset_mismatch (-5 to 5 ps), which is not met. The nominal run reads -4.53 ps. The mend moved the offsets by -9.5 to +2.2 ps, -5.6 ps on average, so most of the change is a shift of the zero common to the samples. The estimate by sources in the note on the offset's sources was made before the mend. It gave the PFD's start path of both channels about 4.2 ps of the spread, the bench drivers 2.4 ps and the steering pairs 2.0 ps. The charge is monotonic in every sample and the charge gain stays within 0.0059 to 0.0063 fC/ps. The overlap lies within 118.9 to 133.3 ps.

Under mismatch the two static pumps draw their currents from two separate bias blocks, so cp_mismatch_pct in the samples also holds the mismatch between bias blocks. The row holds only the named corners' runs.
