# injpulse: a weaker pulse gave the phase response a second zero crossing

To bring beta at ff_m40c_1v89 further from 0.5, the level diode was widened from six to seven fingers, which lowered the pulse level by a few tens of millivolts. The prc bench at tt then read beta 0.33 and 0.36, but at ss_125c_1v71 and ff_m40c_1v89 it stopped with "the phase response has 2 stable zero crossings". Near its operating point the curve of a weak pulse flattens until it touches zero a second time, so the loop would have two resting points a few tens of picoseconds apart. The diode was kept at the narrower size, the pulse source was reduced with it in proportion, and the bench now prints the least slope near the operating point (prc_least_slope), which a project row holds at 0.1 or more.
