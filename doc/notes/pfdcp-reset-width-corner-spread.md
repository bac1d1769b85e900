# Overlap spread over corners once the reset ends the outputs directly

With the outputs ended by the buffered reset line, the first sizing (eight lag inverters, a fast stop buffer) gave an overlap of 125, 150 and 98 ps at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89, which fills the whole 100 to 150 ps window. A run that timed every stage of the reset loop and of the lag chain showed that both scale alike over corners (1.30 at ss, 0.78 at ff), so their difference scales too. Stages driven by an nmos pull-down spread most (1.3 to 1.5 at ss), pmos pull-ups and the resistor stage least (1.17 to 1.24).

The lag chain's falling stages therefore use long, weak nmos devices (0.42/0.3 um, 0.84/0.3 um in the fifth), so the lag is made of the slow-spreading edges that the reset loop lacks, and six stages replace eight. The 25 um delay resistor then sets the overlap at 129.8, 128.9 and 109.7 ps (pfdcp bench, three corners). A longer delay resistor driving a small inverter was tried first and spread worse (153, 207 and 107 ps), because its slow ramp made the following gates' delay depend on their thresholds.

The crossings of the specification's ranges break this balance, because the resistor stage and the gates no longer move together: fast devices with high resistors at -40 C give 175 ps, and slow devices with low resistors at 125 C give no pulse at all within 20 ps of alignment (`make pump-crossings`). The first cut's PFD also lost its pulses at the second crossing. No fix is made yet.
