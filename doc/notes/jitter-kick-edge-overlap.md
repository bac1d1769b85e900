# Jitter: an edge inside the next kick's pulse spoiled the kicks' fit

In the CI run of commit ac2d02d the model bench at tt_27c_1v80 stopped in its jitter estimate, so jitter_typical,
lock_time, phase_margin, tracking_bandwidth, monitor_detect, monitor_false_flags and phase_margin_lock_typical
had no figure. Its first stop was the pairing of the kicked and quiet copies' edges at the run's end (mended
in commit b43cce8). The run then stopped at the kicks' linearity check: a kick of twice the charge departed
from the small kicks' sensitivity by 0.22 of its peak, against 0.1.

The fit of each segment took the edges up to the next kick's centroid. The kick is a 20 ps triangle, so an edge
that crosses within its pulse, or within a time step (5 ps) before it, is already moved by the next kick,
directly or through the next stage's gate-drain capacitance, and the segment before it read part of the next
kick's shift. On the ring of commit a1a2641 at band 17 and vctrl 0.885 V, ring1's rising edge crossed 0.7 ps
before the centroid of the last large kick, and edges 11 to 21 ps before the centroids of seven
other kicks. The fit then chose the longest tail on offer (6 periods), left 90 fs of residual where the earlier
ring left 8 fs, and misread the shifts of the segments around those edges.

Each segment now ends 0.1 period before the next kick's centroid (KICK_GUARD in ammolite/jitter.py), and a
unit test plants an edge inside a kick. Read again from the same transient (scratch, 2026-12-24):

| segment end | tail (periods) | residual (fs) | departures of the large kicks |
|---|---|---|---|
| next kick's centroid | 6.0 | 90.5 | -0.068, 0.035, -0.223, 0.188 |
| 0.1 period before it | 2.0 | 0.3 | -0.072, 0.038, 0.020, -0.058 |

Guards of 0.05 and 0.2 periods read the same to within 0.002. Runs with the kicks 12 and 20 periods apart,
before the guard was found, also picked the longest tail on offer; with the guard they read worst departures
of 0.092 and 0.114. The second is a large kick 0.005 period before ring1's rising crossing, where the small
kicks' curve moves by half its peak within 0.06 period. The kicks stay 5 periods apart.
