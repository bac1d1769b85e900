# injpulse: a fixed-delay pulse cannot hold the PRC slope at every corner

With the ring's 2 um injection switch the prc bench found the slope beta to rise steeply with the pulse width over the period. At tt_27c_1v80 a width of 0.255 T gave beta = 0.41 and 0.339 T gave 0.64, at ss_125c_1v71 0.257 T gave 0.34 and 0.360 T gave 0.66, and at ff_m40c_1v89 0.195 T gave 0.31 to 0.35 at N = 10 and 0.201 T gave 0.26 to 0.35 at N = 8 over two runs. Beta between 0.3 and 0.5 therefore needs at most about 0.31 T at ss, while ff already sits near 0.3 at 0.195 T, so the width may spread by no more than about 1.6:1 from ff to ss where the width chain's gate delays spread 1.85:1. The cell's nsel-selected width is set for tt (0.255 T at N = 10, 0.263 T at N = 8), which leaves ss at 0.36 T with beta of 0.66 and 0.72 and ff close to the lower limit. A weaker switch narrows the corner spread of beta: with a 0.7 um switch and a width chain of L = 0.8 um (0.339 T at tt, 0.49 T at ss, 0.25 T at ff) the bench gave beta = 0.36, 0.50 and 0.31 at tt, ss and ff for N = 10, but 0.31, 0.49 and 0.22 for N = 8, so it does not hold the budget either. A width that follows the ring's own stage delay, from replica stages on vctrl, band and the ring's bias, would remove the spread but needs ports beyond the fixed interface.
