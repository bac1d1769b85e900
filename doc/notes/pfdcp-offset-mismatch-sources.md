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

## Runs

Bench figures with these cells are in doc/blocks/pfdcp.md.
