# Drawn span of the first edge-starved stage

The extracted ring with the first cut of the edge-starved stage and bias misses drawn_span at ss_125c_1v71 by running too slowly at the top. Band 0 at vctrl = 1.3 V reaches 0.992 GHz there (-0.8 %), while the slowest band keeps 35 % below 800 MHz. At tt_27c_1v80 the margin is 8.3 % and at ff_m40c_1v89 17.4 %.

The stage's inverter is three times as wide as before (twelve fingers of 8 um and 4 um), and its devices are drawn as single fingers with their own guard rings. Each ring node now carries 118 to 129 fF of wiring besides its bank's plates, against 65 to 74 fF with the four-finger stage. Of that, 21 fF lies to the source node between the inverter pfets and the starving pfet and 12 fF to the one at the nfets, where the drain and source stripes of the fingers run side by side.

The span sits low over every corner, so the fix is in the stage and the bias: a larger starving current against the drawn load, or a narrower inverter, which sheds wiring in proportion. Drawing the 0.15 um inverter devices as multi-finger devices with shared diffusions would roughly halve the stripes on each node, but needs the gate contacts that the generator alternates between the two sides of the gate row to be joined.

Run: `signoff run signoff/ring.toml -j 2` on commit 22abd6c, drawn bench at every corner.
