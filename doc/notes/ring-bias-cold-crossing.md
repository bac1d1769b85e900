# Ring: no band reaches 1.0 GHz with ss devices at -40 C

The bias block is a constant-gm reference, whose current falls as mobility rises and as its resistor grows.
It gives the ring 19.9 to 20.9 uA at the named corners, where slow devices are hot and fast ones cold, so the
current's fall partly cancels the devices' speed. At ss_m40c_1v71 it gives 13.8 uA, and the model's band-law
deck with the bias block (`make crossings`, cells of commit 4888dcb) read 796 MHz in band 0 at the preset vctrl
of 0.838 V. The model bench stopped there with "band 0 does not reach 1000 MHz at any vctrl". The ring bench,
which feeds the ring an ideal 20 uA, still found 1.0 GHz in band 1 at that corner, so it did not show the
miss.

The fix belongs to the ring's repair: a starving current that does not fall at cold with slow devices, or a
bank that reaches higher, and ring benches that take their current from the bias block. It is listed in
signoff/pending as ammolite-crossing-ring-bias.
