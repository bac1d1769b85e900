# Agree bench: no injection lock at the start on the drawn ring

In the CI run of commit 7314239 the agree bench stopped at all three corners after its model fits, with "the ring did not injection-lock in 24 cycles: the counted edge moved by 614.8 ps over the last four" at tt_27c_1v80, so model_agreement had no value.

The bench's open-loop runs start the transistor ring free and let the injection pull it in before the divider is released. On the drawn ring the injection's beta is 0.17 to 0.22 against 0.38 to 0.44 on the schematic ring (injpulse-drawn-ring-strength.md), so the pull-in takes several times as many cycles as the 24 that the runs allow, and the ring's start phase was still moving when the window ended.

Not mended here. Restoring the injection's strength on the drawn node is the fix, and the bench's window is left as it is, because a longer pull-in would hide the weak injection that the slope rows already show.
