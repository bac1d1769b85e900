# Injection pulse generator: power after the ring was drawn

The replica stages of injpulse copy the ring stage device for device and share its bias lines, so that the pulse width follows the ring's delay. The drawn ring needed 2.5 times the first cut's starving current, a pfet starving device twice as wide and inverters twice as wide, because each of its nodes carries about 105 fF of wiring (doc/notes/ring-recentre.md). The replica followed: its stage copies, the next stage's gates on the second replica node, no fixed node MIM, and 100 fF of wiring estimate on each replica node in place of 8 fF.

The pulse width held (injpulse bench at tt_27c_1v80, run lead_inj of commit 1969bb5: 0.307 of the period at N = 10 and 0.293 at N = 8), but the block's power rose to 333.7 uW at N = 10 and 394.9 uW at N = 8 against the 200 uW of injection_power. The first replica stage is a four-fold copy of the ring stage, so it carries four times the larger starving current into a node that is now as heavy as a ring node.

Not mended yet. A lighter first stage (a fraction of the ring stage with the same delay, by scaling its node capacitance and its current together) is the planned fix, and the row injection_power is open.
