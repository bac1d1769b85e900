# Model: twenty pulses read the phase-response slope far too steep

The first fit fired 20 pulses into the ring, half of the prc bench's 40, and took the slope at the lock point
with the bench's own estimator (a quadratic through the points within 10 % of a period of the zero crossing,
never fewer than the six nearest). At tt_27c_1v80 in band 15 it read beta = 0.68 at N = 10 and 0.65 at N = 8,
where 40 pulses read 0.47. With 20 pulses the six nearest points reach about 0.15 of a period from the
crossing, and the curve steepens from about 0.3 to 1.1 over that span, so the quadratic's slope at the crossing
is pulled up. 30 pulses read 0.48 in the same band, within 0.02 of 40, and the fit now uses 30, which saves
about 16 s of CPU at each N against 40.
