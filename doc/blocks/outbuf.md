# Output buffer (outbuf)

The output buffer carries the ring's out_buf tap to the 0.5 pF clock spine. It is a chain of four kit inverters, so the spine is in phase with the tap, with a taper of about 2.5 to 3 per stage from an input stage lighter than the ring's tap inverter (1 um n, 2 um p) to a spine driver of 26 um n and 74 um p. Every device has L = 0.15 um, junction areas written out per finger, and a wire estimate on each net.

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
| second | 2 | 4.2 | 1 / 2 | taper 2.9 |
| third | 6.5 | 13 | 2 / 4 | drives the driver's gate, taper 2.8 |
| spine driver | 26 | 74 | 8 / 22 | edges into 0.6 pF |

Power sets the driver's width. At typical the buffer draws 2.79 mW. Of this, 2.18 mW passes through the driver, 1.94 mW of which charges the 0.5 pF load and the spine wire, and 0.61 mW passes through the first three stages, mostly to charge the driver's gate. The driver is therefore only as wide as the slowest edge needs. The pfet is sized by the rising edge at ss, -40 C and 1.71 V, where the pfet threshold is highest. The nfet is sized by the falling edge at ss and 125 C. Short-circuit current in the driver is below 1 % of its supply current at typical because the third stage's edges are steep.

The driver's pfet is stronger than the nfet at most corners, which advances the spine's rising edge. The input and second stages are skewed the other way (p/n 2.9 and 2.1) by the same amount, so the chain's own contribution to the duty cycle is below 1 % at every corner and crossing that was run. The duty cycle at the spine therefore follows the tap's.

## Testbench

The testbench (deck bench outbuf) drives the buffer from a 50 % pulse source with 50 ps edges through an inverter sized as the ring's tap (1 um n, 2 um p), at 1.0 GHz and at 800 MHz in the same transient, each buffer with its own supply. The spine is 500 um of met3, 2 um wide, modelled as five sections of 2.5 ohm and 20 fF (12.5 ohm and 100 fF in total, at 0.05 ohm/sq and 0.2 fF/um), with the 0.5 pF load at its far end. Edges are measured at the far end. The transient uses trap integration with a maximum step of 5 ps (200 steps per 1.0 GHz cycle), and the figures are taken over whole cycles from 5 ns to 10 ns on a 0.5 ps grid. A spine that misses an edge prints an error and no figures, which voids the run.

| figure | meaning |
|---|---|
| rise_ps, fall_ps | 20-80 % edge at the far end of the spine |
| duty_pct | time above vdd/2 at the far end, in % of the period |
| outbuf_power_mw | average power from the buffer's own supply, load included |
| delay_ps | in to the spine's far end at vdd/2, mean of both edges |

The same figures with the suffix _800 are taken at 800 MHz.

## Results

Schematic with junction areas and wire estimates, from the signoff runs of the deck bench outbuf.

| figure | limit | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|---|
| rise_ps | <= 100 | 78.5 | 92.5 | 68 |
| fall_ps | <= 100 | 75.5 | 99 | 61 |
| duty_pct | 45 to 55 | 49.65 | 50.2 | 49.5 |
| outbuf_power_mw | <= 2.8 at tt | 2.786 | 2.542 | 3.052 |
| delay_ps | | 264 | 335 | 214 |
| rise_ps_800 | <= 100 | 78.5 | 92.5 | 68 |
| fall_ps_800 | <= 100 | 75.25 | 99 | 61 |
| duty_pct_800 | 45 to 55 | 49.72 | 50.16 | 49.6 |
| outbuf_power_mw_800 | | 2.229 | 2.034 | 2.442 |
| delay_ps_800 | | 264 | 335 | 214 |

Each run takes about 3 s of CPU time.

The same deck was also run outside signoff at the crossings that the specification's ranges allow, and with a copy that prints the chain's own duty shift (spine duty minus the duty at in).

| case | rise_ps | fall_ps | duty_pct | chain's duty shift (%) |
|---|---|---|---|---|
| ss, -40 C, 1.71 V | 98.5 | 80 | 48.2 | -0.05 |
| ff, 125 C, 1.71 V | 78 | 81 | 50.7 | 0.95 |
| tt, 27 C, 1.80 V | 78.5 | 75.5 | 49.65 | 0.45 |
| ss, 125 C, 1.71 V | 92.5 | 99 | 50.2 | 0.35 |
| ff, -40 C, 1.89 V | 68 | 61 | 49.5 | 0.55 |

Input edges of 150 ps instead of 50 ps at ss and 125 C move no figure by more than 0.5 ps or 0.1 %.

## Margins and conditions

The margins are small. At typical the power is 0.5 % under its limit, and the worst edges (fall at ss and 125 C, rise at ss and -40 C) are 1 to 1.5 % under theirs. A wider driver buys edge margin only by exceeding 2.8 mW. The spine must therefore be drawn with at most 12.5 ohm end to end (2 um of met3 over 500 um). With a 1 um wide spine (25 ohm) the falling edge at ss and 125 C is 102.5 ps and the rising edge at ss and -40 C is 102.5 ps. With the spine's resistance and wire capacitance both 20 % higher, as at a high RC corner, the falling edge at ss and 125 C is 102 ps. The bench's spine is plain R and C and does not follow the corner's res and cap settings.

The power at ff (3.05 mW) exceeds 2.8 mW because of the 1.89 V supply. The power limit applies at typical only.
