# Agree: the model's lock vctrl was 2.5 mV off

The first agree run started the model's injection-off step at the vctrl that `Tuning.vctrl_for` gave for
1.0 GHz, and the model's ring then drifted by about 3.5 ps a reference cycle before the step. With the typical
parameter set (`Parameters.nominal()`, band 16) the function returned 0.95196 V, where the band runs at
0.99965 GHz, 3.5e-4 slow.

The band's quadratic there has p1 = 1.40e8 Hz/V and p2 = -2.0e-6 Hz/V², so the textbook root
(-p1 + sqrt(p1² - 4 p2 (p0 - f))) / (2 p2) subtracts two nearly equal numbers and keeps few digits. A
drift of 0.5 ps a cycle at the start already moves the normalised injection-off response by about 1.3 % of
its peak in the model, so the error mattered.

The agree bench now finds every model vctrl by a bracketed root of the band's own frequency (scipy's brentq
to 1e-9 V), and a test holds the frequency at the found vctrl to 1e-12 of 1.0 GHz. `Tuning.vctrl_for` is
unchanged. The model bench's lock_vctrl_v figures and the vctrl at which the linear loop reads Kvco come from
it, and carry the same error of a few millivolts.

Since commit 5620ab2 the tuning law is a monotone piecewise cubic through nine points, and `Tuning.vctrl_for`
finds a bracketed root of the curve itself, so the cancellation above no longer arises.
