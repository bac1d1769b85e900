# Duty cycle drift after the pfet was widened

Widening the driver's pfet to 74 um advanced the spine's rising edge, so the chain alone added 1.85 to 2.6 % to the duty cycle (deck bench outbuf with the duty at in subtracted, worst at ff, 125 C and 1.71 V). A ring tap at 53 % would then put the spine past the 55 % limit. Widening the input stage's pfet and the second stage's nfet cancelled the shift but raised the power at typical to 2.797 mW, at the limit. The fix narrowed them instead: the input stage's nfet to 0.7 um and the second stage's pfet to 4.2 um, which delays the spine's rising edge. The chain's own shift is now -0.05 to +0.95 % over the corners and crossings run, and the power at typical fell to 2.786 mW.
