# injpulse: PRC phases clustered when pulses were placed at golden-ratio fractions

With the pulses placed at frac(k x 0.618) of a cycle of the nominal edge train, the prc bench at tt_27c_1v80 returned no point between -259 ps and +144 ps of lateness, which is where the operating point lies. A pulse that nearly resets the ring leaves its phase close to the operating point, so the lateness of the next pulse is set by the increment between two positions, and that sequence has only two increments. The positions are now frac(0.618 x k(k+1)/2) of a cycle. Both these positions and their increments spread evenly over the cycle, so the lateness covers the whole cycle whether a pulse moves the ring's phase a little or resets it, and the run at the same corner filled the gap.
