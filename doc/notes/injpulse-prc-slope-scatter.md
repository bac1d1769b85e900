# injpulse: the slope read from 40 spread pulses scattered by up to 0.1

With 40 pulses spread over the whole cycle only four or five fell within 10 % of a period of the operating point. The curve bends there, and at tt_27c_1v80 the quadratic fit gave beta 0.34 for N = 10 where fits over other windows of the same points gave 0.40 to 0.49, and 0.52 at ff where the slope between the two points next to the crossing was 0.42. The bench now makes two runs: 24 pulses spread over the cycle find the curve and its crossing, and 24 more are aimed within 10 % of a period of that crossing, each placed from the first run's edges, its local period and the shift that its curve predicts for the pulse before. About 30 points then lie near the crossing, and sign changes within 10 % of a period of each other count as one crossing. The two runs take about 25 % more CPU time than the single one.
