# Pump range bench: meas integ misreads the cycle charge

The first cut of the pumprange bench summed each cycle's charge with `meas tran ... integ i(vvctrl)`. Its
curve at 0.9 V and tt_27c_1v80 had a kink at zero offset (slopes of 0.0078 and 0.0024 fC/ps on either side)
and read +0.0125 fC with refd and fb aligned, where the pfdcp bench reads +0.0019 fC.

Cause: on the same run and the same time points, the trapezoid sum over the saved vector (the pfdcp bench's
own sum, or numpy's) gives -0.1111, -0.0563, -0.0290, +0.0019, +0.0324, +0.0632 and +0.1211 fC at fb offsets
of -20 to 20 ps, and `meas integ` gives -0.0995, -0.0506, -0.0156, +0.0125, +0.0257, +0.0420 and +0.0896 fC.
The pfdcp deck run alone, without its AC and DC analyses, gives the same pairs, so the difference lies in the
measurement and not in the circuit's state.

Fix: the bench writes the vctrl currents with `wrdata` and sums each cycle's time points by the trapezoid
rule in Python, as the pfdcp bench sums them in its control block.
