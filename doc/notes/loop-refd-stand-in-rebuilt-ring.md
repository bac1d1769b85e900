# Loop: refd arrived early on the rebuilt ring

On the rebuilt ring the corner bench at tt_27c_1v80 (`signoff sim signoff/ammolite.toml corner --corner tt_27c_1v80 --samples 0 -j 1`) read delta t -28.9 ps, beta 0.765, a correction of -94 ps and a spur of -20.2 dBc, and needed five balance runs. The rebuilt ring's node falls later under the injection switch than the refd path's stand-in for it (a 0.84 um nfet on a 3 um x 3.5 um MIM), so refd reached the PFD early.

## Fix

The stand-in's MIM was lengthened from 3.5 to 4.8 um (commit 695db4d). In the injpulse bench at tt_27c_1v80 refd_delay_ps read 830.9 ps with the MIM 3.5 um long and 886.5 ps with it 6 um long, so the 1.3 um added moves refd by about 29 ps. The corner bench was not run again on the lengthened stand-in.
