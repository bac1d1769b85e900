# Bias: the falling current's follower ran in triode

xmn_follow holds the gate-source voltage of xmn_vgs across xr_ctat, and its drain current comes from the
pfet diode xmp_ctat. With a standard pfet there the diode needed about 1.33 V of source-gate voltage at
ss_m40c_1v71, which left the follower 3 mV of drain-source voltage (ctat_drain 0.379 V, ctat_source
0.376 V). The falling current was then set by the diode rather than by the resistor, and ibias_ring was
18.0 uA against 23 to 30 uA at the other corners, which slowed the ring with the bias block at that
crossing from 1252 to 941 MHz at code 0. The follower was short of headroom at every corner (its drain
within 20 mV of its source at tt_27c_1v80 too), so the shares had been set on a current that was not
the intended gate-source voltage over a resistor.

## Fix

xmp_ctat and its copy xmp_share_ctat are low-threshold pfets. The follower's drain then sits at 0.77 V
(ss_m40c_1v71) to 1.11 V (ff_125c_1v71), 0.12 to 0.56 V above its source. The shares of the core and the
falling current were set again on the drift bench (core 2.7/4, falling 5.1/4).

| corner | ibias_ring before (5 units) | after, per 5 units |
|---|---|---|
| tt_27c_1v80 | 24.95 uA | 27.3 uA |
| ss_125c_1v71 | 22.92 uA | 23.2 uA |
| ff_m40c_1v89 | 28.87 uA | 32.5 uA |
| ss_m40c_1v71 | 18.00 uA | 25.4 uA |

The figures are scratch operating points of the bias block alone at the shares of commit bffe4eb
(build/scratch/bop2.py).
