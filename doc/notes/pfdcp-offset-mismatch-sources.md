# Pump offset under mismatch: the devices that set it

The pfdcp bench with eight mismatch samples at tt_27c_1v80 read cp_offset_ps from -19.7 to +4.6 ps (sigma 9.1 ps, four samples outside 5 ps) on the cells of commit d74ce2f. The kit's mismatch is a threshold shift of each device alone (its constant over the square root of W L mult), so the share of each device was found by moving one device's threshold at a time.

## Method

A scratch deck held the bench's bias block, PFD, pump and drivers with refd and fb aligned for four cycles, and read the net charge into vctrl in the last one (0.0255 fC, as the bench's charge_0ps_fc). Each device of the pump, of the up channel of the PFD and of both drivers got a source in series with its gate, set in turn to one standard deviation of that device's threshold, and the change of charge was divided by the bench's charge gain (0.00603 fC/ps). The down channel of the PFD was taken as equal to the up channel. The deck lives only under build/ and is not part of the project.

| group | devices that count | sigma of the offset (ps) |
|---|---|---|
| up steering pair | xsteer_up, xsteer_up_dump (3.5 ps each, opposite signs) | 5.0 |
| down steering pair | xsteer_down 2.2, xsteer_down_dump 1.7 | 2.8 |
| bench drivers | second-stage pfet of each driver, 2.4 ps each | 3.5 |
| PFD start path, both channels | xup_b1_p 1.3, xup_lag1_n 1.1, xup_g2_n1 0.9, xup_lag3_n 0.6, xup_lag2_p 0.5 | 3.1 |
| mirrors | up, feed, nref, down, 0.4 ps each | 0.9 |
| dump buffer | input pair 0.4 ps each | 0.6 |
| reference branch, cascode bias, enable | | below 0.1 |

The sum in quadrature is 7.4 ps against the 9.1 ps of eight samples. The dump buffer's offset and the reference branch are small. The steering pairs lead, and the up pair most: its pmos devices carry 5 uA with the gate at 0 V and the source about 1 V, about 0.8 V below their body, so they sit near threshold and the steering node moves with the pair's threshold difference at every switch event (1.4 aC per mV).

## Fix

- The up pair is sky130_fd_pr__pfet_01v8_lvt at 1/0.35 um. It works well above threshold at the same node voltage and takes 0.3 to 0.36 aC per mV, a quarter, with a larger threshold spread (18 mV against 15 mV).
- The down pair stays standard and is 0.6 um long in place of 0.15 um. Low-threshold nmos devices took the same charge per mV as standard ones, so their larger spread made the pair worse (3.6 ps for xsteer_down). At 0.3 um the pair read 1.0 and 1.6 ps, at 0.6 um 0.65 and 0.41 ps.
- The output inverters of div45 and of the refd path are twice as wide (0.84/1.68 um), which sharpens the edges into the PFD and halves their timing spread, and the bench's drivers end in a copy of that inverter. Their share fell from 3.5 to 1.9 ps.
- The longer down switches left a positive charge at zero offset (-7.3 ps), so the first lag nfet of the down channel is 0.6 um against the up channel's 0.5 um, which starts dn earlier. The offset read -7.3, +4.5 and +11.4 ps with 0.5, 0.7 and 0.9 um in the scratch deck. Because dn starts first, up still sets the overlap.

The estimate with these changes is 1.4 ps for the up pair, 0.8 ps for the down pair and 1.9 ps for the drivers, and 4.1 ps in all, of which the PFD's start path is 3.1 ps. That path is the reset loop's lag chain, whose sizes hold the reset width inside 100 to 150 ps with about 2 ps to spare at ss_125c_1v71 and ff_m40c_1v89, and it was left as it is.

## Effect at the crossings

Two crossings were run once with the new cells (`signoff sim build/pump_crossings/crossings.toml pfdcp --corner NAME --samples 0 -j 1`, 45 and 53 s of CPU). With ss devices, 125 C and low resistors and capacitors the charge gain is 0.0116 fC/ps, 1.48 times the 7.86 uA pump current, against 0.0170 fC/ps before, and `scripts/pump_loop.py` on that run gives 0.974 MHz at N = 8 and 180 MHz/V against 1.406 MHz. The reset width there is 104.3 ps (105.9 ps before) and the offset +3.7 ps. With ff devices, -40 C and high resistors and capacitors the reset width is 131.4 ps (132.3 ps) and the offset +1.8 ps. The other two crossings were not rerun.

## The kit's threshold spread of short nfets

The kit does not give sky130_fd_pr__nfet_01v8 the plain spread of its constant (3.356 mV um) over the square root of W L mult. That term is multiplied by three factors of length, width and area, (0.064/L + 0.992), (0.245/W + 0.965) and (0.056/(W L) + 0.999), which reach 2.6 for a 0.84/0.15 um device and 3.6 for a 0.5/0.15 um one. The pmos devices and both low-threshold types carry no such factors. The standard deviations are therefore 24.3 mV for a 0.84/0.15 um nfet and 44.2 mV for the 0.5/0.15 um first lag nfet, against 9.5 and 12.3 mV by the plain rule, and the start path's share was larger than the estimate above.

## Second estimate on the cells of commit 0696d45

The scratch deck was rebuilt with a series source on the gate of each device of the up channel's start and output path, of the steering pairs and of both bench drivers, set in turn to that device's standard deviation with the factors above. It runs three aligned cycles from the bench's bias block and reads the charge into vctrl in the last one, which agreed with the bench's charge at -10, 0 and +10 ps within 0.001 fC. Shares are divided by 0.00606 fC/ps.

| device | sigma of threshold (mV) | share (ps) |
|---|---|---|
| xup_lag1_n, 0.5/0.15 um | 44.2 | 3.60 |
| xup_lag3_n, 0.84/0.15 um | 24.3 | 1.34 |
| xup_b1_p | 11.7 | 1.22 |
| xup_g2_n1 (refd input of x2) | 11.2 | 1.14 |
| xup_b2_n | 20.4 | 0.69 |
| xup_lag2_p | 11.7 | 0.49 |
| xup_tn, xup_g5_p3 | | 0.35, 0.31 |
| steering pairs (up 0.89 and 1.10, down 1.21 and 0.77) | | 2.02 |
| bench drivers (first-stage nfet 1.16 each, second-stage pfet 1.21 and 1.28) | | 2.41 |

The up channel's start path holds 4.3 ps, so both channels hold about 6.1 ps, and the sum with the steering pairs and the drivers is 6.9 ps, against the 5.85 ps of the eight samples. The drivers' 2.4 ps belongs to the bench's copy of the div45 and refd output stages and cannot be reached from the PFD or the pump.

## Attempt 1: long lag nfets and wider start-path devices

Every change is made in both channels. The lag nfets are long, which takes their spread from 44.2 and 24.3 mV to about 4 and 7 mV. The other start-path devices are wider. Their delay was kept by the lengths of the lag nfets, chosen in the scratch deck for a reset width near the old 124.5 ps at tt.

| device | before (W/L um) | after (W/L um) |
|---|---|---|
| xup_lag1_n, xdown_lag1_n | 0.5/0.15, 0.6/0.15 | 1.5/0.6, 1.95/0.6 |
| lag3_n | 0.84/0.15 | 1.68/0.45 |
| b1_p, lag2_p | 1.68/0.15 | 3.36/0.15 |
| g2_n1 to g2_n3 | 2/0.15 | 3/0.15 |
| b2_n, tn, tp | 1/0.15 | 2/0.15 |

In the scratch deck the lag nfets 1.5/0.45 and 1.68/0.3 um gave a 161.6 ps overlap, 1.0/0.6 and 1.68/0.45 um gave 113.6 ps, 1.5/0.6 and 1.68/0.45 um gave 127.4 ps. The down lag nfet at 1.8 um read -2.7 ps at zero charge and at 1.95 um -1.6 ps.

The pfdcp bench on these cells (commit 8645854, `signoff sim signoff/ammolite.toml pfdcp --corner tt_27c_1v80 -j 2`, 432 s of CPU) read the eight samples below. Sample 4 and sample 6 moved in, sample 1 did not, and two samples are still outside 5 ps (standard deviation 5.31 ps against 5.85 ps).

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| cp_offset_ps, commit 8645854 | -10.39 | -1.28 | 3.82 | 3.31 | -3.93 | 1.97 | 5.73 | -3.51 |
| cp_offset_ps, commit 0696d45 | -10.28 | 1.15 | 3.30 | 8.63 | -2.97 | -2.32 | 5.78 | -0.63 |

The nominal runs of the same cells (`--samples 0`, 50 and 58 s of CPU at ss and ff) read as follows, with the values of commit 0696d45 in parentheses.

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| reset_width_ps | 127.39 (124.54) | 148.06 (146.4) | 107.55 (101.4) |
| charge_gain_fc_per_ps | 0.00608 (0.00603) | 0.00620 (0.00628) | 0.00590 (0.00584) |
| cp_offset_ps | -1.01 (-1.02) | 8.51 (2.67) | -0.24 (-0.33) |
| cp_mismatch_pct | 0.79 | 0.87 | 1.22 |

The overlap gains 6 ps of margin at ff_m40c_1v89 and loses 1.7 ps at ss_125c_1v71, and the charge gain stays within 1.3 % at each corner. The nominal offset at ss_125c_1v71 grew from 2.7 to 8.5 ps, because the trim between the two channels is now a width step on a 0.6 um long device, whose current moves with the corner more than a short device's. That offset is not a row, but it adds to Delta t in the loop.

To see what holds samples 1 and 7, the kit's threshold draws of each sample were read from an operating point of the bench's own netlist at seeds 1 to 8 and multiplied by the shares above. This was used as a diagnosis and not to choose sizes. The bench drivers alone give about -5.2 ps in sample 1 and the steering pairs about +2.7 ps in sample 7, so the drivers and the nominal -1.0 ps alone put sample 1 near -6.2 ps, outside the row unless another block's share happens to cancel it.

`make pump-crossings` on the same cells (commit 8645854, seven corners, CPU not timed, about 8 minutes) read the crossings below, with the values of commit 145a4bb or 0696d45 in parentheses where they were run.

| figure | ss_m40c_1v71 | ff_125c_1v71 | ff_m40c_1v89_rc_high | ss_125c_1v71_rc_low |
|---|---|---|---|---|
| reset_width_ps | 171.46 (142.29) | 90.55 (114.76) | 138.0 (131.4) | 104.37 (104.3) |
| charge_gain_fc_per_ps | 0.00409 | 0.00922 | 0.00380 | 0.0133 (0.0116) |
| cp_offset_ps | 9.73 | 5.97 | 2.90 | 10.68 (3.7) |
| bandwidth max (MHz) | 0.425 | 0.765 | 0.400 | 1.117 (0.974) |

The overlap leaves 100 to 150 ps at two crossings where it was met before, and the linear estimate at ss_125c_1v71_rc_low is 1.117 MHz (N = 8, 180 MHz/V), over the 1.0 MHz limit again. The named corners read 0.561, 0.686 and 0.446 MHz with at least 56.6 degrees (ff_m40c_1v89, N = 10, 80 MHz/V). The long lag nfets no longer follow the short devices of the reset loop over temperature, so the lag stops cancelling the loop's gate delay, which is what holds the overlap to the resistor's corner. The attempt is therefore withdrawn and the cells are back at commit 0696d45. A next attempt should keep the lag chain at minimum length and widen its nfets with the pfets in proportion (2 to 3 times), so the chain's delay and corner behaviour stay those of short devices, and keep the down channel's trim as a width step on a short device.

## Attempt 2: the lag chain as fingers of its narrow devices

The scratch deck of the second estimate was extended to run each size set at the named corners and the four crossings, with the reset width and the offset at zero charge read from an aligned cycle and two cycles at -10 and +10 ps. On the cells of commit 0696d45 it reads the bench's reset width within 0.5 ps at tt_27c_1v80.

Single wide devices, as the first attempt's note proposed, do not track. With every lag device 2.5 times wider at 0.15 um the reset width reads 120.5 ps at tt_27c_1v80, 148.5 ps at ss_125c_1v71 and 93.9 ps at ff_m40c_1v89, a spread of 54.6 ps against 45.0 ps on the cells of 0696d45, and 2 and 3 times wider read 53.7 and 54.2 ps. The kit multiplies the corner shift of sky130_fd_pr__nfet_01v8 by the same width factor as its mismatch, so the 0.5 um lag nfet moves more between corners than a wide one, and that extra movement is what lets the lag follow the reset loop. A wider qi pfet shortens the lag as well. At 2.52 um in place of 1.68 um it adds 29 ps of overlap at tt and 11 ps of spread, and at 3.36 um the overlap passes 150 ps at tt.

Parallel fingers keep the corner behaviour of the narrow device and divide its threshold spread by the square root of their number. With three fingers of every lag device (lag4 included, so that lag3 sees the same load per finger) the spread fell to 35.9 ps, and the longer lag needed a slightly longer resistor. The chosen cells (commit 74d9b26) are:

| device, both channels | before (W/L um) | after (W/L um) |
|---|---|---|
| lag1 to lag4, p and n | one finger | three fingers of the same size (mult = 3) |
| xup_lag1_n, xdown_lag1_n | 0.5/0.15, 0.6/0.15 | 3 x 0.5/0.15, 3 x 0.63/0.15 |
| b1_p (qi inverter) | 1.68/0.15 | 2.1/0.15 |
| g2_n1 (refd or fb input of x2) | 2/0.15 | 4/0.15 |
| xdelay_r | 0.35/10.1 | 0.35/10.35 |

In the scratch deck the down fingers at 0.60, 0.62, 0.63 and 0.64 um set the nominal offset at tt_27c_1v80 to -1.7, -0.9, about -0.4 and +0.1 ps and at ss_125c_1v71 to 1.7, 3.2, about 3.9 and 4.5 ps, and 0.63 um centres the tt samples at some cost at ss. The largest shares of the up channel on these cells are xup_lag1_n 2.19 ps (25.5 mV), xup_b1_p 1.35 ps, xup_lag3_n 0.76 ps, xup_b2_n 0.75 ps and xup_g2_n1 0.66 ps. The up channel holds 2.95 ps in quadrature and both channels 4.17 ps against 6.1 ps, and with the steering pairs and the drivers the estimate is 5.2 ps against 6.9 ps.

The pfdcp bench on commit 74d9b26 (`signoff sim signoff/ammolite.toml pfdcp --corner tt_27c_1v80 -j 2`, 516 s of CPU) read:

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| cp_offset_ps, commit 74d9b26 | -10.19 | 1.63 | 3.31 | 6.01 | -2.82 | -0.36 | 6.31 | -1.50 |
| cp_offset_ps, commit 0696d45 | -10.28 | 1.15 | 3.30 | 8.63 | -2.97 | -2.32 | 5.78 | -0.63 |
| reset_width_ps, commit 74d9b26 | 131.3 | 125.1 | 125.8 | 111.7 | 121.4 | 133.1 | 122.7 | 117.5 |

The standard deviation fell from 5.85 to 5.39 ps and the worst sample from -10.28 to -10.19 ps, and three samples are still outside 5 ps, so the row is not met. Sample 1 is held by the bench drivers (about -5.2 ps by the diagnosis above), which no change of the PFD reaches. Sample 7 moved out by 0.5 ps. The overlap spreads with a standard deviation of 7.0 ps against 8.5 ps.

`make pump-crossings` on commit 74d9b26 (seven corners with the bias bench, 431 s of CPU) read the figures below, with those of commit 0696d45 in parentheses where they were run.

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | ss_m40c_1v71 | ff_125c_1v71 | ff_m40c_1v89_rc_high | ss_125c_1v71_rc_low |
|---|---|---|---|---|---|---|---|
| reset_width_ps | 124.85 (124.54) | 146.85 (146.4) | 101.74 (101.4) | 143.57 | 112.14 | 132.31 (131.4) | 103.88 (104.31) |
| charge_gain_fc_per_ps | 0.00598 (0.00603) | 0.00627 (0.00628) | 0.00595 (0.00584) | 0.00432 | 0.00871 | 0.00390 | 0.01156 (0.01165) |
| cp_offset_ps | -0.31 (-1.02) | 3.94 (2.67) | -0.28 (-0.33) | 12.97 | 0.70 | 1.82 | 5.06 (3.66) |
| bandwidth max (MHz) | 0.549 | 0.689 | 0.446 | 0.438 | 0.717 | 0.433 | 0.975 (0.974) |

The overlap stays within 100 to 150 ps at every corner and crossing with the margins of commit 0696d45 within 0.5 ps (1.7 ps at ff_m40c_1v89, 3.2 ps at ss_125c_1v71, 3.9 ps at the low-resistor crossing), the charge gain moves by 1.9 % at most, and the charge is monotonic everywhere. The worst linear estimate is 0.975 MHz (ss_125c_1v71_rc_low, N = 8, 180 MHz/V) and the least margin 55.9 degrees (ff_m40c_1v89, N = 10, 80 MHz/V). cp_mismatch reads 3.12 % at ss_125c_1v71_rc_low, over its 3 % limit, on these cells and equally on those of commit 0696d45 (one run of each), because the static pumps that measure it contain no PFD. The costs are 44 uW more in the PFD at tt (pfdcp_power_uw 231.9 against 188.5) and a nominal offset at ss_125c_1v71 of 3.9 ps against 2.7 ps, which adds to Delta t in the loop. The attempt is kept because it narrows the spread and breaks no row.

## Runs

Bench figures with these cells are in doc/blocks/pfdcp.md.
