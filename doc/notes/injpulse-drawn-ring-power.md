# Injection pulse generator: power after the ring was drawn

The replica stages of injpulse copied the ring stage device for device and shared its bias lines, so that the pulse width followed the ring's delay. The drawn ring needed 2.5 times the first cut's starving current, a pfet starving device twice as wide and inverters twice as wide, because each of its nodes carries about 105 fF of wiring (doc/notes/ring-recentre.md). The replica followed: its stage copies, the next stage's gates on the second replica node, no fixed node MIM, and 100 fF of wiring estimate on each replica node in place of 8 fF.

The pulse width held (injpulse bench at tt_27c_1v80, run lead_inj of commit 1969bb5: 0.307 of the period at N = 10 and 0.293 at N = 8), but the block's power rose to 333.7 uW at N = 10 and 394.9 uW at N = 8 against the 200 uW of injection_power. The first replica stage was a four-fold copy of the ring stage, so it carried four times the larger starving current into a node that was as heavy as a ring node.

## Where the power went

The generator's supply was split by group in a scratch copy of the injpulse deck of run inj_pulse_a1 (commit bc76645, tt_27c_1v80, N = 10, one reference period):

| group | power (uW) |
|---|---|
| first replica stage, its node's bank and tap | 102.1 |
| second replica stage, its node's bank, tap, next-stage gates and the N = 8 unit | 103.5 |
| refd path | 51.1 |
| pulse NAND, driver, source and level diode | 39.7 |
| reference buffers and pulse start | 35.1 |
| band bit buffers | 0.0 |
| total | 331.6 |

Each replica node took about a ring node's charge in each reference period, so together they used 62 % of the block's power, and the rest alone took 126 uW.

## Fix

The replica is now the ring stage and its node at a quarter of the scale: each stage device keeps its finger width and a quarter of its fingers (7 of the starving pfet's 28, one of the inverter's four, 2 of the starving nfet's 8), the bank copy has MIM units of 2 um x 1 um and switches a quarter as wide but no narrower than 0.42 um, the dummy switch is a quarter of the ring's three 2 um devices, and the next-stage load is a quarter stage's gates. Both replica stages are this quarter stage; the four-fold first stage is gone. The delay of a stage is its node's charge over its current, both of which fall by four. tests/test_replica.py derives the quarter copy from the ring's subcircuits by this rule and compares it device for device.

## Attempts

injpulse bench, scratch copies of the cells (build/scratchK), runs inj_sK_C:

| attempt | change | width, N = 10 / N = 8 (tt / ss / ff) | power at tt, N = 10 (uW) |
|---|---|---|---|
| 1 (a1) | ring switch three 2 um devices, generator unchanged | 0.309 / 0.289, tt only | 332.2 |
| 2 (s2) | quarter replica, first stage with the ring's whole starving devices, 26 fF wire estimate | 0.221 / 0.225, -, 0.180 / 0.182 | 164.2 |
| 3 (s3) | both stages quarter, start load 2.7 um | 0.326 / 0.342, 0.280 / 0.321, 0.337 / 0.344 | 176.0 |
| 4 (s4) | as 3, start load 4.5 um | 0.269 / 0.298, -, 0.299 / 0.314 | 172.8 |
| 5 (s5) | as 3, start load 0.9 um, 16 fF wire estimate | 0.334 / 0.348, 0.315 / 0.347, 0.331 / 0.340 | 168.1 |
| 6 (c1) | as 5, 12 fF wire estimate, refd stand-in of 0.84 um on a 4 um x 5 um MIM | -, 0.291 / 0.329, - | - |
| 7 (commit 54208e1) | as 6, 6 fF wire estimate, no start load, N = 8 MIM 1 um x 0.5 um, stand-in MIM 3 um x 3.5 um | 0.311 / 0.330, 0.304 / 0.336, 0.306 / 0.320 | 164.1 |

The four-fold first stage on a quarter node (attempt 2) gave too short a pulse. With a quarter first stage the width rose more at ff than at tt (197 against 161 ps), so the fast corner, not the slow one, came out widest. A larger start load narrowed all corners, the slow one most, so the start load was kept at 0.9 um and the wire estimate on the replica nodes was lowered instead, which moves all corners alike.

Attempt 7 is the committed generator (runs inj_pulse_C). Its power at N = 10 is 164.1, 141.4 and 192.5 uW at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89, and 188.5, 162.8 and 220.5 uW at N = 8, so injection_power (tt_27c_1v80, N = 10) is met. The prc runs of attempts 6 and 7 are in doc/notes/injpulse-drawn-ring-strength.md.
