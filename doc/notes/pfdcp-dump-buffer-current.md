# Dump buffer too weak for a steady steering current

The first dump buffer used 5 uA tails. In the static part of the pfdcp bench at tt_27c_1v80, with dn held high, the full 10 uA of the up source flowed into the dump node and the buffer could not sink it, so the dump node rose to 1.72 V and the up source collapsed. Each tail now carries 10 uA. A steady 10 uA still pulls the dump node 130 mV from vctrl at 0.9 V and further near the ends of the range, because a follower of this size has little loop gain at full output current. In lock the steering pulses are short and the 0.8 pF dump capacitor holds the node within a few millivolts, so only long acquisition pulses are affected.
