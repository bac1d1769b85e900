# Layout: drawn bench found no oscillation in band 0 at the slow corner

The first drawn bench measured band 0 at vctrl 1.3 V in a window that counted rings from 0.8 to 2.0 GHz. On the extracted ring at ss_125c_1v71 band 0 ran below 0.8 GHz, the measurement of the eleventh edge failed, and the bench stopped with "no oscillation counted". The ring was running, only slower than the window.

The first windows now reach 0.5 GHz for the fastest band and 0.2 GHz for the slowest, and a band slower than its window, or faster than its time step resolves with 56 steps a cycle, is run once more with a window around it.
