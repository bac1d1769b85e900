# injpulse: PRC slope moved with the points near the crossing

Two prc runs at tt_27c_1v80 that differed only in the warm-up before the first pulse gave beta = 0.40 and 0.34 from a straight line through the four points nearest the zero crossing. The curve bends there, its local slope rising from about 0.3 below the crossing to 0.55 above it, so a short straight fit follows whichever points happen to fall close to the crossing. The slope is now the derivative at the crossing of a quadratic fitted to the points within 10 % of a period of it (at least six), which gave 0.42 and 0.41 for the same two runs.
