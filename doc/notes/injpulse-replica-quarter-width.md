# injpulse: a true quarter replica node gives a pulse of 0.37 to 0.39 of the period

The replica nodes now carry a quarter of the drawn ring node's capacitance in every code (`python3 scripts/replica_caps.py build/extracted/ring.spice cells/injpulse.spice --ring-gates 110.16 --replica-gates 31.87 31.87`, layout of commit b2c0778, device figures from the script's small-signal deck at tt): 56.18, 92.24 and 126.29 fF at codes 0, 32 and 63 against a quarter of 56.11, 92.07 and 126.59 fF, within 1.1 % in every code at N = 10. The width now follows the band code closely, but the two gate paths that start and end the pulse add about 0.05 of the period on top of the two replica delays. The injpulse bench (cells of commit 9897daa, runs replica_a2_C) read:

| corner | N = 10, low / chosen / high band | N = 8, low / chosen / high band | CPU (s) |
|---|---|---|---|
| tt_27c_1v80 | 0.3859 (25) / 0.3803 (27) / 0.3854 (29) | 0.3843 (42) / 0.3844 (45) / 0.3814 (48) | 405 |
| ff_m40c_1v89 | 0.3742 (38) / 0.3717 (41) / 0.3721 (44) | 0.3727 (60) / 0.3699 (63) / 0.3699 (63) | 310 |

ss_125c_1v71 read 0.3909 and 0.3964 at the chosen bands (run replica_a1_ss_125c_1v71, before the end bands were added). Every width lies above 0.35. Not yet tried: a later start of the pulse (more delay in the start path) or a lower switching point of the pulse NAND for late_b, which would take the gate-delay remainder out, and fewer band-search runs for the end bands to bring the bench back within about 120 s of CPU.
