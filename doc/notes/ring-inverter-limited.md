# Ring: first sizing was limited by its inverters

The first ring used l = 0.3 um inverters (6 um / 3 um) under a 24x starving mirror and ran at 0.53 GHz in band 0 at tt_27c_1v80, in a scratch transient of the ring with its tap loads. Doubling the starving current only raised the frequency by about 18 %, so the inverters and the charge held on the starved internal nodes, not the mirrored current, set the delay. The corner spread of band 0 was then 1.87:1 between ff_m40c_1v89 and ss_125c_1v71, and the fine range was 1.2 %. The inverters were changed to l = 0.15 um with 16 um / 8 um in two fingers, and the starving current to about 0.6 mA. The inverter devices keep the minimum length because speed does not allow twice the minimum, while the starving devices, which set the flicker noise, use l = 0.5 um.
