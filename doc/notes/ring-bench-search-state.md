# Ring bench: search state lost after each transient

The first ring bench kept its bisection state (lo, hi) in vectors made by let inside the ngspice control block. Every tran makes a new current plot, and let vectors belong to the plot that was current when they were made. After the first transient, lo and flo were no longer found, so the search stopped after one step at tt_27c_1v80. The bench now returns to the const plot (setplot const) and destroys the transient plots after each measurement, passing the frequency and current through string variables.
