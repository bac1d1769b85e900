# Output buffer (outbuf)

The output buffer carries the ring's out_buf tap to the 0.5 pF clock spine. It is a chain of four kit inverters, so the spine is in phase with the tap, with a taper of about 2.7 per stage from an input stage lighter than the ring's tap inverter (1 um n, 2 um p) to a spine driver of 42 um n and 112 um p. Every device has L = 0.15 um, junction areas written out per finger, and a wire estimate on each net.

## Ports

| port | direction | function |
|---|---|---|
| vdd | supply | 1.8 V, the buffer's own supply |
| vss | supply | ground |
| in | input | ring's out_buf tap, an estimated 8 fF of gate and wire |
| out | output | clock spine driver, non-inverting |

## Sizing

| stage | nfet W (um) | pfet W (um) | fingers n / p | role |
|---|---|---|---|---|
| input | 0.7 | 2 | 1 / 1 | light load on the ring's tap |
| second | 2 | 5 | 1 / 2 | taper 2.6 |
| third | 9.6 | 19.2 | 3 / 6 | drives the driver's gate, taper 4 |
| spine driver | 42 | 112 | 12 / 32 | edges into 0.5 pF and the spine wire |

The spine and its load set the power. At typical the load and the spine wire take 2.17 mW of the buffer's 3.41 mW, and the rest goes mostly to the driver's gate and drains, because short-circuit current is small when the third stage's edges are steep. The driver is therefore only as wide as the edges need. The pfet is sized by the rising edge at ss, -40 C and 1.71 V, where the pfet threshold is highest, and the nfet by the falling edge at ss and 125 C. The input stage is skewed p-heavy and the second stage's pfet is sized so that the chain itself shifts the duty cycle by +0.7 to +1.2 % at every corner and crossing that was run. The duty cycle at the spine therefore follows the tap's.

## Spine wire

The spine is taken as 500 um of met4, 2 um wide, fed through a stack of 12 vias a level from the driver. It crosses met3 routing on a third of its tracks, met5 straps cover a fifth of its length, and other met4 wires run 2 um away on both sides. Magic's extraction of that structure with the kit's rules (make spine-wire, layout/spine_wire.tcl) gives the capacitances below. The resistance comes from the kit's corner parameters rm4, tol_m4, rcvia, rcvia2 and rcvia3, so it follows the corner's res setting. The kit's corner files carry no metal capacitance, so the bench reads the cap corner from rm4, which moves with it.

| corner setting | spine resistance (ohm) | spine capacitance (fF) |
|---|---|---|
| typical | 12.7 | 168 |
| res and cap high | 15.7 | 252 |
| res and cap low | 10.4 | 120 |

Each 100 fF of spine costs 0.33 mW at typical and about 8 ps on the edges at ss_125c_1v71 with the present driver. The spine must be drawn with no more capacitance and resistance than this estimate.

## Testbench

The testbench (deck bench outbuf) drives the buffer from a 50 % pulse source with 50 ps edges through an inverter sized as the ring's tap (1 um n, 2 um p), at 1.0 GHz and at 800 MHz in the same transient, each buffer with its own supply. The spine is modelled as five equal sections of the resistance and capacitance above, with the 0.5 pF load at its far end. Edges are measured at the far end. The transient uses trap integration with a maximum step of 5 ps (200 steps per 1.0 GHz cycle), and the figures are taken over whole cycles from 5 ns to 10 ns on a 0.5 ps grid. A spine that misses an edge prints an error and no figures, which voids the run.

| figure | meaning |
|---|---|
| rise_ps, fall_ps | 20-80 % edge at the far end of the spine |
| duty_pct | time above vdd/2 at the far end, in % of the period |
| outbuf_power_mw | average power from the buffer's own supply, load included |
| delay_ps | in to the spine's far end at vdd/2, mean of both edges |
| spine_r_ohm, spine_c_ff | the spine's resistance and capacitance at the corner |

The same figures with the suffix _800 are taken at 800 MHz.

## Results

Schematic with junction areas and wire estimates. Each figure comes from `signoff sim signoff/ammolite.toml outbuf --corner NAME --samples 0 -j 1` on the cells of commit 17130e2, and the crossings from the same command on build/pump_crossings/crossings.toml (make pump-crossings writes it).

| figure | limit | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|---|
| rise_ps | <= 100 | 64 | 83.5 | 50.6 |
| fall_ps | <= 100 | 60 | 84.5 | 47 |
| duty_pct | 45 to 55 | 50.05 | 50.7 | 49.85 |
| outbuf_power_mw | <= 2.8 at tt | 3.407 | 3.368 | 3.556 |
| delay_ps | | 271 | 351 | 216 |
| rise_ps_800 | <= 100 | 64 | 83.5 | 50.75 |
| fall_ps_800 | <= 100 | 60 | 84.5 | 47 |
| duty_pct_800 | 45 to 55 | 50.04 | 50.56 | 49.88 |
| outbuf_power_mw_800 | | 2.725 | 2.695 | 2.845 |

Each run takes about 1.3 s of CPU time.

| crossing | rise_ps | fall_ps | duty_pct | outbuf_power_mw |
|---|---|---|---|---|
| ss, -40 C, 1.71 V, res and cap high | 86.5 | 69.5 | 48.95 | 3.265 |
| ff, 125 C, 1.71 V, res and cap low | 61 | 61 | 50.95 | 3.061 |
| ff, -40 C, 1.89 V, res and cap high | 61 | 53.5 | 49.8 | 4.033 |
| ss, 125 C, 1.71 V, res and cap low | 72 | 73 | 50.6 | 2.976 |

## Power against edge rate

The power row (2.8 mW at typical) is not met. The load and the spine wire alone take (0.5 pF + 168 fF) x 1.8 V^2 x 1.0 GHz = 2.17 mW, and the driver that gives 100 ps edges at ss into this spine needs about 1 mW more. The table gives the driver and third stage scaled together from the present sizes (second and input stages unchanged), run with the same deck. The previous cell (driver 26 um n and 74 um p, third stage 6.5 and 13 um) is shown on the same spine.

| sizes | tt power (mW) | rise and fall at ss_125c_1v71 (ps) | rise at ss, -40 C (ps) |
|---|---|---|---|
| previous cell | 3.01 | 111.5, 118 | 120.5 |
| 0.72 of present | 3.11 | 105.5, 107 | 113 |
| 0.80 of present | 3.20 | 98, 99 | 103.5 |
| 0.88 of present | 3.29 | 92, 92.5 | 96 |
| 0.94 of present | 3.35 | 87.5, 88.5 | 91 |
| present | 3.41 | 83.5, 84.5 | 86.5 |

An nfet_01v8_lvt driver nfet gave about 8 ps on the falling edge at the same width, which saves less than 0.05 mW, and was not taken.

The power at ff and with high capacitance exceeds the typical figure because of the 1.89 V supply and the heavier spine. The power limit applies at typical only.
