# Ring: the searched band does not hold over temperature and supply (review case S1)

The band is searched once, at the preset vctrl, and the tracking loop must then hold N·fref inside that
band's fine range (vctrl 0.5 to 1.3 V) for as long as the part runs. The drift bench (bench drift) feeds the
ring from the bias block, loads its taps with div2, pre32 and outbuf with its 0.5 pF spine as the ring bench
does, and works at the corner's process, resistors and capacitors with its own temperatures and supplies. It
searches at each of the four conditions, -40 and 125 C with 1.71 and 1.89 V. There it finds every band on which
the logic's search can end: the sequencer's search is replayed window by window from code 32 on the measured
counts (frequency × 512 / (32 · 100 MHz)), each window reading the floor or the ceiling of its count, at the
preset vctrl that the bias block gives (vpreset, 0.945 V at -40 C and 1.89 V, 0.854 V at 125 C and 1.71 V),
not the ring bench's 0.9 V. Each such band is then held at each of the three other conditions and measured
there at the search's vctrl and at 0.5 and 1.3 V. The margin is the distance of N·fref inside the range from
0.5 to 1.3 V in % of N·fref (negative outside), the worse band counting. The drift is the band's frequency
change at the search's vctrl, and on the two diagonals it is split into a temperature part (the run's
temperature at the search's supply) and a supply part.

Row ring_drift_s1 holds the worse of the two directions between -40 C at 1.89 V and 125 C at 1.71 V, both N.
Rows ring_drift_temperature, ring_drift_supply and ring_drift_other_diagonal hold the four pairs at one
supply, the four at one temperature, and the two directions between -40 C at 1.71 V and 125 C at 1.89 V.
hold_margin_pct is the worst of all twelve pairs at both N, and the corner bench closes that case in the whole
transistor loop at tt (rows lock_drift_typical and spur_drift_typical).

## What the bench gave

A signoff sim of bench drift at tt_27c_1v80 on the schematic cells of commit 6df199b (ring of
commit a78e22a, bias of commit 2520551), 2026-12-21, 819 s of ngspice CPU on a shared machine.

| case | search | band(s) the search can end on | run | band at vctrl 0.5 / 1.3 V (MHz) | margin |
|---|---|---|---|---|---|
| warm, N = 8 | -40 C, 1.89 V | 18, 19 | 125 C, 1.71 V | 1160 / 1246 (band 18) | -45.0 % |
| warm, N = 10 | -40 C, 1.89 V | 10 | 125 C, 1.71 V | 1424 / 1510 | -42.4 % |
| cool, N = 8 | 125 C, 1.71 V | 40 | -40 C, 1.89 V | 491 / 567 | -29.1 % |
| cool, N = 10 | 125 C, 1.71 V | 27, 28 | -40 C, 1.89 V | 614 / 694 (band 28) | -30.6 % |

s1_margin_pct is -45.0 %. No case keeps its target inside the band, and in every case the target lies far
outside the whole fine range. The same bench, run outside signoff on the schematic cells of commit f29eb08 (the tuning
branch of commit f3d7a9d), 2026-12-21, read s1_margin_pct -43.8 % at N = 8 when warming, every case
within 1.3 % of the table, in 845 s of ngspice CPU. There the search can end on one of two adjacent bands
in every case.

| case | drift at fixed vctrl | temperature part | supply part |
|---|---|---|---|
| warm, N = 8 | +51.8 % | +65.8 % | -8.4 % |
| warm, N = 10 | +49.9 % | +67.8 % | -10.7 % |
| cool, N = 8 | -35.2 % | -39.9 % | +7.8 % |
| cool, N = 10 | -34.7 % | -40.1 % | +9.0 % |

| condition | bias block's ibias_ring | vpreset |
|---|---|---|
| -40 C, 1.89 V | 16.57 uA | 0.945 V |
| -40 C, 1.71 V | 16.09 uA | 0.853 V |
| 125 C, 1.89 V | 25.06 uA | 0.946 V |
| 125 C, 1.71 V | 24.58 uA | 0.854 V |

## Cause

Temperature is most of the drift, and it comes from two parts that add. The bias block is a beta multiplier,
whose current goes as 1/(mobility · R²). Its res_high_po resistor has a temperature coefficient of only
about +500 ppm/K, so the falling mobility wins and ibias_ring rises by 51 % from -40 to 125 C. The ring
itself also speeds up when hot at a fixed current. A scratch run of the ring on an ideal current (ring of
commit 5e60d63, before the tuning branch of commit a78e22a, band 20, vctrl 0.9 V) gave +22 % at 1.89 V and
+25 % at 1.71 V from -40 to 125 C at 20 uA, and a frequency that goes as the current to the power 0.68 (125
C) to 0.77 (-40 C). Together, 1.51^0.72 × 1.22 ≈ 1.64, as measured.

The supply part has the opposite sign to the estimate of a starved ring at fixed current, which runs as
I/(C·Vdd) and would speed up at the lower supply. The ring is only lightly starved (its starving devices are
eight times their diodes), so it likely behaves partly as a plain inverter ring, whose speed falls with the
supply, and its short (l = 0.5 um) mirrors lose current with their drain voltage. The two were not
separated. On the ideal current the ring slows by 8.0 % at -40 C and 5.5 % at 125 C from 1.89 to 1.71 V. The
bias current falls 3 % with the supply as well, which adds about 2 %.

## What fine range would budget it

To keep N·fref inside the band at both conditions, the fine range would have to span the drift plus the
search's acceptance (up to 2.3 % at N = 8) on both sides of the preset: from about -37 % to +54 % of the
searched frequency, some 90 % of it. The fine gain row (ring_fine_gain, at most 150 MHz/V about 0.9 V)
allows at most 120 MHz over 0.5 to 1.3 V, 12 % at 1.0 GHz and 15 % at 800 MHz, so no fine range that the
gain limit admits can hold this drift. Power points the same way. A tuning branch that moved the ring's
current by the ±45 % needed would add about as much again to a ring whose supply current already rises from
0.76 mA (-40 C, 1.89 V) to 1.28 mA (125 C, 1.89 V) in the scratch runs below, against a ring budget of 3 mW
at typical. The drift must be taken out at its source. With the 9 to 11 % fine range that the ring's repair
aims at, and 2.3 % of acceptance, the band holds when the total drift between the two conditions stays
within about ±2.5 %.

## Attempts

Each attempt changes a copy of the bias block under build/drift/ and leaves cells/ alone. The first runs
measured band 20 at vctrl 0.9 V at the four conditions with the bias block on the ring of commit 5e60d63
(scratch runs of the bench's measurement, about 17 s of CPU a point). The percentages are from -40 C and
1.89 V.

| attempt | copy of the bias block | -40 to 125 C at 1.89 V | 1.89 to 1.71 V at -40 C / 125 C | from -40 C, 1.89 V to 125 C, 1.71 V | the reverse |
|---|---|---|---|---|---|
| none | as committed | +62.7 % | -9.7 % / -8.4 % | +49.0 % | -32.9 % |
| 1a | half of the core's source resistor in sky130_fd_pr__res_iso_pw | +30.3 % | -9.5 % / -6.5 % | +21.8 % | -17.9 % |
| 1b | three quarters in res_iso_pw | +15.9 % | -9.8 % / -3.8 % | +11.5 % | -10.3 % |
| 1c | all of it in res_iso_pw | +0.8 % | -10.4 % / -6.1 % | -5.3 % | +5.6 % |
| 2a | 1c, and a current of (vdd - Vgs)/75 kohm (res_high_po) taken from ibias_ring, 7 output units | -7.1 % | -7.1 % / -1.7 % | -8.6 % | +9.5 % |
| 2b | 1c, 37 kohm and 10 units (the ring then runs at 38 uA) | -7.6 % | -7.5 % / -2.5 % | -9.9 % | +11.0 % |
| 2c | 90 % res_iso_pw, 56 kohm res_high_po, 7 units | +5.8 % | +0.4 % / +3.6 % | +9.6 % | -8.8 % |
| 3 | all res_iso_pw, 56 kohm of res_generic_nd (0.5 um × 233 um), 6 units | -5.8 % | +4.1 % / +9.4 % | +3.1 % | -3.0 % |

Attempt 1 makes the core's resistor rise with temperature (res_iso_pw, +3530 ppm/K, against +514 ppm/K for
res_high_po), so that the bias current falls as the ring speeds up. With all of it in res_iso_pw the core's
current falls 23 % from -40 to 125 C and the temperature part is gone, while the supply part (about -10 %
cold) stays.

Attempt 2 adds a supply-following current: a res_high_po resistor from vdd into a 2/2 um NMOS diode,
mirrored 1:1 and turned by a 4/2 um PMOS mirror into a current that flows into ibias_ring, so that the
ring's diode gets the core's sink less (vdd - Vgs)/R. The sink grows by the units that this current takes
away. The beta multiplier's own output rises with the supply by 0.11 to 0.16 of its current a volt, which
took about half of the subtracted slope, and the ring is less sensitive to the supply when hot (5.5 %
against 8.0 % cold), so one slope over-corrects when hot or under-corrects when cold. A first sizing with
part of the supply resistor in res_iso_pw did not run (time step too small at that resistor's deep n-well
diode at the start of every transient at -40 C and 1.89 V) and was given up. Sizing 2c came nearest the 20
uA design point.

Attempt 3 takes the supply resistor in n-diffusion (+1420 ppm/K), so that the subtracted slope falls when
hot, and all of the core's resistor in res_iso_pw to make up for the current it no longer takes away when
hot. In the two directions of the case the over-corrections of temperature and supply now cancel, but not
between the other two corners: from -40 C and 1.71 V to 125 C and 1.89 V the band moves by -9.5 %.

Attempts 2c and 3 were then run through the whole bench (benches/drift.py run outside signoff with the
header of the run above and SPICE_USERINIT_DIR set) on copies of the cells of commit 6df199b, the bias block
changed as in the table, 2026-12-21.

| figure | committed | attempt 2c | attempt 3 |
|---|---|---|---|
| margin, warm, N = 8 | -45.0 % | -2.6 % | +5.4 % |
| margin, warm, N = 10 | -42.4 % | -3.0 % | +1.2 % |
| margin, cool, N = 8 | -29.1 % | -2.8 % | +2.9 % |
| margin, cool, N = 10 | -30.6 % | -5.2 % | -1.8 % |
| s1_margin_pct | -45.0 % | -5.2 % | -1.8 % |
| drift at fixed vctrl, warm, N = 8 / 10 | +51.8 / +49.9 % | +11.7 / +10.8 % | +4.7 / +6.1 % |
| drift at fixed vctrl, cool, N = 8 / 10 | -35.2 / -34.7 % | -10.0 / -9.5 % | -4.5 / -6.6 % |
| ibias_ring at -40 C, 1.89 V / 125 C, 1.71 V | 16.6 / 24.6 uA | 20.6 / 19.3 uA | 18.3 / 15.1 uA |
| ngspice CPU of the bench | 819 s | 495 s | 481 s |

None of the three reaches the row. The best, attempt 3, misses it by 1.8 % at N = 10 when cooling, and its
drift of up to 6.6 % between the two conditions would need a fine range of about 18 % of the band's
frequency, 225 MHz/V at 1.0 GHz, above the gain limit of 150 MHz/V.

## Proposal

Temperature and supply have to be taken out where they enter, and the bias block alone cannot do both with
the ring as it is. The proposal, for review before anything is built into cells/, has three parts.

1. The ring's starving current from a core whose resistor rises with temperature (res_iso_pw, as in
   attempt 1c), sized so that the ring's frequency at fixed vctrl is flat from -40 to 125 C. The charge
   pump keeps a current from the present constant-gm core, because its loop gain was set on that current's
   behaviour, so the block carries two cores.
2. The ring made insensitive to its supply, instead of correcting the supply in the bias current:
   cascoded or longer starving devices and mirrors (today l = 0.5 um), and heavier starving, so that the
   ring runs as a current-starved ring and its frequency at fixed current moves by well under 2 % from
   1.71 to 1.89 V. This changes the ring's stages and its fine gain, so the fine-range and band rows and
   the injection replica (injpulse's copies of the stage) follow it.
3. The case's own fix in the logic, which no bias can replace: the alarm raised when vctrl leaves 0.5 to
   1.3 V, and a re-search on that alarm when auto_recal is set, since a drifted loop is held at the right
   count by injection and the frequency monitor never sees it.

Attempt 3's supply slope and core resistor are not proposed, because they meet the two directions of the
case only by cancelling a temperature over-correction against a supply over-correction, and drift by 9.5 %
between the other two corners. res_iso_pw also needs a deep n-well beside the bias block, spreads by its own
process corner and would make the pump current fall 23 % when hot if the pump shared its core.
## The rebuilt ring at ss process

The sections above are of the first ring and bias block. The rebuilt ring (both edges starved, 36-fold
starving copies, the degenerated tuning pair) and the bias block's falling share hold the row at tt and ff
process, and the drift bench now runs at every corner's process, resistors and capacitors with its own
temperatures and supplies. `signoff sim signoff/ammolite.toml drift --corner C` on the extraction of the
rebuilt ring (development runs before CI, 2026-12-23) read:

| case | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| warm, 800 MHz: band, margin | 35, +4.15 % | 24, +1.05 % | 60, +4.02 % |
| warm, 1.0 GHz: band, range at 125 C and 1.71 V, margin | 20, 915.6 to 1003.9 MHz, +0.39 % | 10, 893.5 to 973.6 MHz, -2.64 % | 37, 938.6 to 1029.7 MHz, +2.97 % |
| cool, 800 MHz: band, margin | 34, +2.98 % | 22, +3.82 % | 58, +2.84 % |
| cool, 1.0 GHz: band, range at -40 C and 1.89 V, margin | 17, 964.3 to 1069.5 MHz, +3.58 % | 5, 1016.3 to 1116.7 MHz, -1.63 % | 33, 983.8 to 1098.9 MHz, +1.62 % |
| drift at fixed vctrl, 1.0 GHz, warm / cool | -1.63 / +1.90 % | -4.32 / +5.56 % | -1.54 / +1.59 % |
| supply part of that drift, warm (at 125 C) / cool (at -40 C) | -4.00 / +10.81 % | -6.10 / +12.63 % | -2.22 / +8.66 % |
| ngspice CPU of the bench | 229 s | 295 s | 406 s |

At ss the 1.0 GHz target lies outside the held band's fine range in both directions, so the row reads
-2.64 % there.

### Cause

Most of the drift is the ring's own supply. Scratch runs of the bench's measurement deck (build/scratch,
not committed) held the band (10 at ss, 19 at tt, 37 at ff) with vctrl at vpreset and read the frequency at
the four conditions. On the extraction at ss, band 10 runs 863.5 and 982.0 MHz at -40 C and 1.71 and 1.89 V
(+13.7 %), and 930.4 and 1000.7 MHz at 125 C (+7.6 %). The same step reads +12.1 and +5.3 % at tt and +10.0
and +3.4 % at ff. The bias block's own supply moves the frequency by only 0.5 % of it (its supply stepped
alone), so the ring, not its current, follows the supply. Warming at a fixed supply moves band 10 by +1.9 %
at 1.89 V and +7.8 % at 1.71 V.

On the ring's schematic at ss the same step reads +14.7 % cold and +8.5 % hot, and with the two lines held at
fixed gate voltages (vbn fixed, vbp a fixed step below vdd) +8.0 % and +5.3 %. About half of the cold part
is in the stages, whose starving devices (l = 0.35 um) see a drain voltage of vdd less the inverter's gate
voltage, and the rest in the line mirrors: vbn rises by 10 mV and the pfet line's gate by 24 mV from 1.71 to
1.89 V, and at -40 C and 1.71 V the 1:1 nfet copy that feeds the pfet line has 0.28 V across it, below its
saturation voltage. Copies of the schematic that changed one part each read, cold and hot at ss:

| copy of the ring's schematic | 1.71 to 1.89 V at -40 C / 125 C |
|---|---|
| as drawn | +14.7 / +8.5 % |
| pfet line diode and starving pfets of low threshold (the pfet line at 0.93 V below vdd) | +13.0 / +8.0 % |
| pfet line diode and starving pfets twice as wide | +14.5 / +10.0 % |
| inverters 1.5 times as wide | +13.3 / +5.0 % |
| low-threshold pfet line, and xdiode and xcopy at l = 1 um | +12.3 / +7.1 % |

None moves the step by more than 2.4 %.

At the operating point with the ring stopped, vbn also rises by 10 mV from 1.71 to 1.89 V at every process and
temperature, so that part of the line step is static, and at ss, -40 C and 1.71 V the bias block's ibias_ring
node sits at 0.23 V, where its sink has little headroom. A schematic copy with xdiode and xcopy four times as
wide and the pfet line of low threshold read +12.9 / +8.3 % at ss, and moved the band from -40 C and 1.89 V to
125 C and 1.71 V by +0.0, +1.7 and +1.3 % at ss, tt and ff, against -5.0, -2.8 and -2.6 % for the schematic as
drawn: the spread over the processes fell from 2.4 to 1.7 % (moving the common part with the shares was not tried). The
same copy runs the ff band about 4 % faster at -40 C and 1.89 V, which drawn_span (6.7 % at ff against 5 %)
leaves no room for without larger bank units. With only xdiode and xcopy four times as wide the band moved by
-3.3, -2.0 and -3.0 % (a spread of 1.35 %), and the ff band ran 5.3 % faster at -40 C and 1.89 V (0.5 % at
ss); the line currents of these copies were not read. Neither copy was drawn or run in a bench.

The row's two directions compare the same two conditions. Between the other two ends of the ranges the
same scratch runs read the band +15.9, +14.5 and +10.8 % faster at 125 C and 1.89 V than at -40 C and 1.71 V
(ss, tt, ff), because there temperature and supply both raise the frequency. That is two to four times the 4.1 to
5.6 % that the search leaves on each side of the preset, and no row reads it; it is listed in signoff/pending.

### What a mend needs

The fine range cannot take the drift up: ring_fine_gain reads 146 MHz/V at ff_m40c_1v89 against 150 MHz/V,
and covering the ss case would need a range about 1.6 times wider at every corner. The ring's frequency at
a fixed band and vctrl has to move about 4 % less with its supply at both temperatures at ss, without moving
the temperature part that holds tt.

### Attempt 1: a supply share taken off the ring current (copies of the bias block, not built in)

A current (vdd - Vgs)/R, drawn from the preset divider's switched top through a res_high_po resistor
(w = 0.35 um) into a 4 x 4/1 um nfet diode, with a 4/1 um copy sinking a quarter of it from the sum node, so
that the ring current falls with the supply; both shares were scaled up to keep the ring current. The copies
replaced cells/bias.spice in scratch worktrees of commit 8d8592a, and each row is the drift bench's
`signoff sim` (development runs before CI, 2026-12-23); the ring and bias benches ran on the copies marked.

| copy | resistor, shares | tail | ring_drift_s1 tt / ss / ff | ring_fine_gain at ff | ring_fine_range at ss |
|---|---|---|---|---|---|
| as built | none | 1 core unit | +0.39 / -2.64 / +1.62 % | 146.2 MHz/V | 8.26 % |
| 1a | 450 um, shares x 1.29 | 1 core unit | +2.22 / +0.32 / +1.72 % | 152.2 MHz/V | 8.31 % |
| 1b | 450 um, shares x 1.316 | 1 core unit | +2.52 / -1.48 / +1.31 % | not run | not run |
| 1c | 330 um, shares x 1.42 | 1 core unit | +1.08 / +0.46 / +0.06 % | not run | not run |
| 1d | 450 um, shares x 1.29 | 1.28 units less a pfet copy of half the supply current | +1.83 / -0.27 / +2.72 % | not run | not run |
| 1e | 450 um, shares x 1.29 | 0.98 core unit | +1.99 / +0.14 / +1.48 % | 150.7 MHz/V | 8.23 % |

The share takes about 3 % off the ring's frequency step over the supply at every process (the scratch runs
read 1.71 to 1.89 V at 125 C as +4.4, +2.0 and +0.2 % at ss, tt and ff with copy 1a, against +7.6, +5.3 and
+3.4 %). It does not close the gap between the processes: from -40 C at 1.89 V to 125 C at 1.71 V the held band (10
at ss, 37 at ff) moves -3.7 % at ss and +0.1 % at ff with copy 1a, against -5.3 and -2.6 %, because the
subtracted current rises with temperature through the diode's Vgs, and the warming step at 1.89 V moved by
-1.35 % at ss and -0.43 % at ff. The row at ss then stays within 0.5 % of its limit in every copy that
passes it, and 2 % more of both shares (copy 1b) moved it from +0.32 to -1.48 %, with the search when
warming ending on band 10 instead of 8. The share also
lowers the ring current at ff_m40c_1v89, at the top of the supply, by about 3 % against the tail, which
follows the core, so the fine gain there passes 150 MHz/V (copy 1a); cutting the tail by 2 % (copy 1e) still
read 150.7 MHz/V with the ss row at +0.14 %. A copy of the tail that falls with the supply as well (copy 1d)
widens the range at ss hot but, through the half tail that the preset side takes off the ring current,
slows the hot band and misses at ss. At -40 C and 1.89 V the supply current is a larger share of the tail at
ss than at ff, so no such copy can cut the tail at ff without narrowing the ss range that the cool case
needs. Copy 1a raised bias_power_mw to 0.140, 0.123 and 0.165 mW at tt, ss and ff (bias bench), against
0.159 mW at ff in the CI run of commit 272d54c.

Nothing of attempt 1 is built in. The supply step has to come out of the ring itself, where about half of
it sits in the line mirrors and half in the stages (above); the row is listed in signoff/pending.

### All twelve pairs

The drift bench's development runs of `signoff sim` on commit 0b4683b (2026-12-24) read, in % of N·fref:

| row | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| ring_drift_s1 | +0.39 | -2.64 | +1.62 |
| ring_drift_temperature | -4.42 | -5.79 | -4.98 |
| ring_drift_supply | -7.97 | -9.71 | -4.91 |
| ring_drift_other_diagonal | -9.21 | -12.05 | -6.00 |
| worst case | N = 10, band 21, searched at 125 C and 1.89 V, held at -40 C and 1.71 V | N = 8, band 27, the same pair | N = 8, band 49, searched at -40 C and 1.71 V, held at 125 C and 1.89 V |
| bench CPU | 830 s | 940 s | 1,226 s |

The shares were sized so that warming makes up for the supply's fall on the one diagonal, so with the supply
held the warming stays, and on the other diagonal the two add. In the corner bench's drift case at tt the
loop's own ring reaches only 0.832 to 0.913 GHz in band 21, the loop does not balance, and a locked run of 22
reference cycles from vctrl 1.3 V counts 9 output cycles in each of its last 20 (spur -23.1 dBc).

To hold every pair, a held band must move by less than about 3.5 % anywhere in the four conditions, at every
process: the search leaves 4.1 to 5.6 % of fine range on each side of the preset, less up to about 0.6 % of
band step. So the ring's frequency in a held band needs both a supply step within about ±2 % at -40 C and at
125 C and a temperature slope within about ±2 % at both supplies.

### Attempt 2: longer and low-threshold line devices (copies of the ring's schematic, not built in)

The ring's own supply was stepped apart from the bias block's, which stayed at 1.8 V, with the band held (10 at
ss, 19 at tt, 37 at ff) and vctrl at 0.9 V. Each row is a scratch copy of cells/ring.spice with the other cells
as committed (build/scratch, not committed, 2026-12-24). The step is the frequency change from 1.71 to 1.89 V.

| copy of the ring's schematic | ss, -40 C / 125 C | tt | ff |
|---|---|---|---|
| as drawn | +14.2 / +7.7 % | +12.3 / +4.7 % | +9.6 / +2.6 % |
| as drawn, lines held (vbn and vdd - vbp fixed at their 1.71 V values) | +8.2 / +3.2 % | +6.6 / -0.1 % | +3.8 / -2.5 % |
| 2a: xdiode, xcopy, xdioden, xmirrorn and xdiodep at l = 1 um, w/l kept | +8.8 / +4.3 % | +8.0 / +2.5 % | +7.0 / +1.7 % |
| 2b: 2a with xdiodep and the starving pfets of low threshold | +7.4 / +3.5 % | +6.7 / +1.8 % | +5.6 / +0.9 % |
| 2c: 2b with xdioden, xmirrorn and the starving nfets of low threshold | +7.3 / +3.4 % | +6.6 / +1.8 % | +5.6 / +1.0 % |
| 2c, lines held | +4.9 / +1.5 % | +4.0 / 0.0 % | +2.7 / -0.8 % |
| 2b with the inverters half as wide | +10.4 / +9.7 % | +9.4 / +8.3 % | +8.2 / +7.3 % |
| 2b with the inverters 1.5 times as wide | +6.3 / +0.8 % | +5.5 / -0.8 % | +4.4 / -1.6 % |
| xdiode, xcopy and xmirrorn alone at l = 1 um | +14.7 / +8.4 % | +12.9 / +5.6 % | +10.8 / +3.7 % |
| line current 0.8 times (xcopy) | +13.2 / +5.3 % | +11.2 / +1.9 % | +8.0 / -0.4 % |
| starving devices 0.7 times as wide | +12.8 / +4.7 % | +10.7 / +1.7 % | +7.7 / -0.1 % |

Long line devices halve the step, because the lines no longer follow the supply through the channel-length
modulation of the short mirrors. The low-threshold pfet line lifts vbp at ss, -40 C and 1.71 V from 0.28 to
0.64 V but takes off only 1.4 % more. With the lines held, the stages alone still step by 4.9 % at ss and 4.0 %
at tt when cold, against 1.5 and 0.0 % when hot. The inverters' width turns the step between the two
temperatures without making both small. A study of the stage (scratch copies, 2026-12-24) found the starving
devices in triode for most of each edge: at tt and -40 C the pfet starving device has 1.42 V of gate drive but
0.41 V across it. With ideal current sources in their place the step reads +1.1 % cold and -5.9 % hot at tt,
and with 300 ohm resistors +15.0 and +10.3 %. Cascoded starving devices left no headroom at 1.71 V, and a stage with
its current source beside the node ran at 442 MHz in band 19. So no copy of this kind was drawn.

A ring supply regulated below the rails was read on the extraction (bias block at 1.71 V, ring on its own
supply, band 10 at ss, vctrl 0.9 V): 683, 816, 868 and 982 MHz at 1.55, 1.65, 1.71 and 1.89 V at -40 C, and no
oscillation inside the window at 1.45 V. Copy 2b moves by 21 % from 1.55 to 1.65 V at -40 C, so the lines and
the tuning pair need more headroom before a regulator under a 1.71 V supply can feed the ring.

### Attempt 3: a supply-following sink on the nfet line (copies, one of them drawn, not built in)

An nfet with its gate at vdd takes a current that rises with the supply off the nfet line, so that the line
current falls as the supply rises and cancels the stages' step. On copy 2b with xcopy 1.4 times as wide and a
0.59/3.5 um sink, the schematic step read -0.8 / +1.6 % at ss, -1.4 / +0.2 % at tt and -1.8 / -0.7 % at ff
(-40 C / 125 C). The long xdiode and xcopy put about ten times the gate area on the ibias_ring node, so the pole
from vctrl to the lines fell from 30.5 and 21.4 MHz (vbn, vbp, tt, -40 C) to 10.1 and 9.1 MHz. With xdiode and
xcopy at l = 0.6 um and the sink at l = 3.75 um, the pole reads 20.9 and 15.9 MHz. That copy was drawn
(layout/ring.tcl with a low-threshold pfet type, the sink in the bias row, xdiodep in one finger because two
fingers shorted vbp to vdd) and its extraction matches the schematic. On the extraction, with the bias block as
committed on the same supply, band held and vctrl 0.9 V:

| process | step at -40 C / 125 C | warming at 1.71 V / 1.89 V |
|---|---|---|
| ss | -1.2 / +1.6 % | +28.2 / +32.0 % |
| tt | -1.8 / +0.6 % | +30.0 / +33.2 % |
| ff | -2.3 / 0.0 % | +28.6 / +31.6 % |

The supply step is gone, but warming now moves the band by about 30 %, against about 6 % for the committed
ring at 1.8 V on the schematic. The sink's current falls with mobility when hot, so the line current rises, and
the long, low-threshold line devices add about 10 % of their own. Copies of the schematic then moved that slope
into the bias block's shares and mixed the gate sink with a sink fed by a resistor from vdd (whose current
rises when hot), each with ring and bias block on one supply:

| copy | step ss / tt / ff, -40 C / 125 C | warming ss / tt / ff, 1.71 V / 1.89 V |
|---|---|---|
| 80 kohm sink and a 0.59/7.5 um gate sink, xcopy 1.15 times, shares as built | +1.8/+2.4, +1.2/+1.6, +0.6/+1.3 % | +21.5/+22.3, +23.0/+23.5, +20.8/+21.7 % |
| 65 kohm and 0.59/7.5 um, shares 0.5 and 8.6 um (core, falling) | +0.8/-2.8, +0.2/-3.9, -0.5/-4.5 % | +3.3/-0.5, +4.6/+0.2, +3.8/-0.3 % |
| 100 kohm and 0.59/5 um, shares 0.45 and 8.7 um | -0.2/-2.6, -0.9/-3.9, -1.7/-4.7 % | +5.3/+2.7, +6.7/+3.4, +5.8/+2.6 % |
| gate sink alone (0.59/3.75 um), shares 0.45 and 8.7 um | -1.2/-1.6, -2.2/-3.4, -3.2/-4.6 % | +12.1/+11.6, +13.3/+11.9, +12.1/+10.4 % |

The best of them (65 kohm) moves a held band by up to 3.3, 4.6 and 4.7 % at ss, tt and ff over the four
conditions. The bias block's own output rises by only 1.8 to 2.9 % from 1.71 to 1.89 V in the copy with shares
of 0.45 and 8.7 um. What couples the two is the sink: a fixed sink takes
a larger part of a line current that the shares make fall when hot, so it over-corrects the supply when hot.
The sink also raised the DC gain from vctrl to the lines by 25 to 55 %, which the tail would have to give back
to hold ring_fine_gain at ff. Nothing of attempt 3 is built in.

### Attempt 4: both sinks and the falling share (built in)

Attempt 3 showed that a fixed sink over-corrects the supply when hot once the shares lower the line current
there. A sink fed by a resistor from vdd into an nfet diode and copied onto the nfet line rises when hot, the
gate-driven sink falls, so the two together can cancel the stages' larger step when cold without the hot
over-correction. Schematic copies with ring and bias block on one supply (band held, vctrl 0.9 V) then set the
mix and the shares:

| copy | step ss / tt / ff, -40 C / 125 C | warming ss / tt / ff, 1.71 V / 1.89 V |
|---|---|---|
| 85 kohm resistor sink, 0.59/8.5 um gate sink, shares 0.42/4 and 9.2 um | +2.9/-0.6, +2.1/-1.8, +1.3/-2.6 % | +2.3/-1.1, +3.5/-0.5, +2.5/-1.5 % |
| the same with the kit's resistor (87.5 um) | +3.2/+0.2, +2.2/-1.4, +1.0/-2.7 % | +3.4/+0.5, +4.5/+0.8, +3.2/-0.6 % |
| 95 um, core share 0.42/8 um, falling share 10.6 um | +3.7/+0.2, +2.4/-1.7, +0.9/-3.4 % | +0.4/-3.0, +1.7/-2.4, +0.6/-3.6 % |

The last copy was drawn and run through the ring, drift and drawn benches (development runs of `signoff sim`,
2026-12-24). The extraction ran the ff band of 800 MHz off the bank's slow end and read ring_fine_gain at 173 to
185 MHz/V. A tail of 0.78 core units moved the gain by only 4 %, because the degeneration sets it, so the tail
stayed at one unit, xcopy was cut from 8.12 to 7.4 um and xdegen lengthened from 175 to 240 um. At ss the drift bench then
read ring_drift_s1 at -1.95 %, the band searched at 125 C and 1.71 V being band 0, because warming moved a held
band by -2.6 % at 1.71 V and -4.75 % at 1.89 V there. The gate sink was widened to 0.67/8.5 um and the resistor
lengthened to 110 um, and ss still read ring_drift_supply at -0.29 % (N = 8, band 20 searched at -40 C and
1.89 V and held at 1.71 V). The built design widens the gate sink to 0.77/8.5 um and lengthens the resistor to
127 um, with xcopy at 7.55 um and xdegen at 248 um for the fine gain at ff and for band_1000_extraction_margin
at tt. Three runs of the drift bench in this work ended without figures while a second run wrote into the same
folder, and were run again.

The built design's development runs of `signoff sim` (2026-12-24), in % of N·fref:

| row | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| ring_drift_s1 | +3.33 | +0.16 | +3.32 |
| ring_drift_temperature | +1.64 | +1.70 | +1.81 |
| ring_drift_supply | +1.64 | +0.51 | +1.14 |
| ring_drift_other_diagonal | +3.05 | +1.70 | +1.73 |
| least margin | N = 10, band 16, searched at -40 C and 1.89 V, held at -40 C and 1.71 V | N = 10, band 1, searched at 125 C and 1.71 V, held at -40 C and 1.89 V | N = 8, band 57, searched at 125 C and 1.89 V, held at 125 C and 1.71 V |
| bench CPU | 686 s | 963 s | 1,200 s |

The ring bench on the same extraction read ring_fine_gain at 138.7, 131.5 and 146.1 MHz/V, ring_fine_range at
10.9, 10.5 and 11.3 %, drawn_span at 25.9, 7.9 and 6.6 % (drawn bench), and injection_slope at 0.356, 0.331 and
0.379 (prc bench), at tt, ss and ff.

Nothing else of the ring moved: the three stages, the inverters, the starving devices' sizes, the banks and the
injection switch are as before. The injection pulse generator's replica starving pfets and its pulse source
are of low threshold like the ring's, since they sit on the same vbp. The mend costs power: the ring reads
4.38, 3.36 and 5.50 mW at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89 (ring bench, against 4.15, 3.40 and 5.13 mW),
and band_1000_extraction_margin at ss_125c_1v71 reads -16.9 % against -13.6 %, because the flattened temperature
slope leaves the ring slower at 125 C in the same code.

The CI run of commit ac2d02d (fresh clone, empty HOME, 2026-12-24) read the four drift rows as in the table
above at every corner, and the corner bench's drift case at tt (band 16 at N = 10, searched at -40 C and
1.89 V, held at -40 C and 1.71 V) balanced at vctrl 1.142 V with 10 output cycles in every read reference
cycle and a spur of -39.5 dBc. The warm case and N = 8 at tt held as well (-42.4 and -42.0 dBc). That run
ended SIGNOFF FAIL on two faults that the ring with its sinks brought into other benches: mismatch sample 4
of the corner bench stalled in its ring session's transient operating point
(doc/notes/loop-prescaler-operating-point.md), and the model bench's jitter estimate at tt stopped on the
kicks' fit (doc/notes/jitter-kick-edge-overlap.md). With both mended, and the supply sink's gate stub moved
off a pfet gate stub (doc/notes/layout-supply-gate-stub.md), the CI run of commit 4f0ef2c ended with the IP
SIGNOFF OPEN, every failing row listed, and the drawn ring SIGNOFF PASS; it read the drift rows and the drift
case as above.
