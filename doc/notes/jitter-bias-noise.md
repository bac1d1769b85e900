# Jitter: the ring's bias lines carry flicker noise to all three stages

The model bench's jitter estimate at tt_27c_1v80 (run jitter_try2 of commit 1aa15f0) reads 25.6 ps against the specification's 8 ps (stretch 6 ps)
and the architecture's 3.0 ps for the ring, with the free-running ring at -68.1 dBc/Hz at 1 MHz against -88.
Almost all of it is the ring's. The ring's own devices alone (the .noise set with vbp and vbn held, each node
independent) give 1.25 ps and -97.6 dBc/Hz, which would meet the ring's budget. The rest is the noise that the
bias lines carry to every stage at once, so the three nodes' shares add coherently and do not cancel over the
cycle. It is slow against the ring and turns into frequency noise of about 28 MHz per uA into ibias_ring
(d ln f / d ln I = 0.57 at 20 uA), and the injection only turns frequency noise into phase noise with a gain of
about 1/β a reference period, so flicker noise from 10 kHz up is not suppressed.

The .noise contributions into ring1 held at its falling phase, 100 kHz to 1 MHz, rank the bias block first
(xmn_diode, xmp_left and xmp_right, xmn_wide, the source resistor and the ring's output mirror xmn_ring), then
the ring's own diodes on its bias lines (xdioden on vbn, 1.2 um by 0.5 um in two fingers, and xdiode at
ibias_ring), whose flicker noise is large for their small area.

Runs in copies, outside the project (the same kicked sensitivity, the .noise runs redone, on the estimate of
commits 5388652 to f62f6ec, whose figures differ by less than 0.5 %), show how far each repair reaches:

| copy | jitter_ring_ps | L(1 MHz) (dBc/Hz) |
|---|---|---|
| as drawn | 25.6 | -68.1 |
| ideal 20 uA into ibias_ring in place of the bias block | 9.6 | -79.0 |
| RC low-pass (res_high_po 0.35 x 200 um, 30 x 30 um MIM, about 80 kHz) on the gate of the bias block's ring mirror | 17.0 | -74.7 |
| that low-pass and 36 pF of MIM on vbn and on vbp | 13.5 | -76.0 |
| vbp and vbn held (the ring's own devices only) | 1.25 | -97.6 |

To meet the ring's 3.0 ps the common noise must fall by about 20 dB over 10 kHz to 7 MHz. That needs both a
bias block whose ring output is filtered well below 10 kHz (the tuning branch feeds ibias_ring, so the filter
belongs on the bias block's side of that node, or vctrl's path gets the pole too) and bias devices in the ring
with far more gate area, or decoupling that holds vbn and vbp against their diodes' noise. Neither is built;
the cells belong to the ring's and the bias block's rebuild, and jitter_typical stays open.
