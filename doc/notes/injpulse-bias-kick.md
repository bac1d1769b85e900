# injpulse: replica stages on the ring's bias lines moved the ring's edges

The first replica stages sat directly on the ring's vbp and vbn. In the prc bench at tt_27c_1v80 every run stopped with "ring edges not settled around the pulses, residual 11.8 ps", and a probe run of the ring with its pulse generator showed vbn moving by +16 and -11 mV and vbp by +5 and -18 mV after each reference edge, against 2 mV of ripple from the ring itself. Each replica stage switches a starving pair of the ring's size, and the gate-to-drain charge of those devices lands on the shared lines. A millivolt on vbn changes the ring's current by nearly 1 %, so the ring's phase moved with every edge of the reference, the falling one included. The replica stages and the pulse source now take the bias through 100 kohm res_high_po strips with 2.5 pF of MIM behind each, so the lines that the ring sees carry no replica current and the held copies keep the ring's DC levels. With the filters the same bench settled to 0.7 ps.
