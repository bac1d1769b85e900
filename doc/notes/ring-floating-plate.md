# Ring: off bank plates swung below ground

With bare nfet switches, the floating plate of every off bit swung between -0.47 V and +1.17 V at tt_27c_1v80 in a scratch transient of the ring, and it was still moving 30 ns after start. The operating point leaves the plate at 0 V while its ring node sits at a rail, so the plate is charged wrongly at start and after every band change. It is then corrected only through the forward drain junction and reverse subthreshold conduction of the switch, which takes microseconds. Until then an off bit loads the node more than it should, so the band frequencies depended on history. Each unit bit now has an nfet keeper from the plate to its ring node, gated by the inverted bit, which conducts while the node is low and pins the plate's minimum to 0 V. The divided LSB cells have an nfet keeper from vdd instead, which lifts their plate to about vdd - vt.
