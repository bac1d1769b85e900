# Loop: the pump widths misread the net charge

The first balance search took the net charge of a reference cycle as the up and down pulse widths, read at
vdd/2, times the pump's source and sink currents from an operating point. A probe into the filter read
+0.21 to +0.23 fC a cycle where the widths read +0.17 fC (tt_27c_1v80, vctrl 0.8452 V), four times the
search's stop tolerance of 0.01 fC. The widths reading takes no account of the current during the pulse edges,
of the charge that the steering switches share with the dump node and inject, or of leakage into vctrl, so it
balanced the loop at a point where the filter still charged.

The loop benches now read the charge from the filter itself, as C1 times the change of the zero node plus C2
times the change of vctrl over each cycle, cut half a reference period before each reference edge, where no
pump pulse is on. C1 and C2 come from a small-signal run of the lpf cell at the corner, from the current into
vctrl and the voltage of the zero node at 100 kHz. Both readings are printed. In a 30-cycle locked run at
tt_27c_1v80 (vctrl 0.848 V, band 15) the two stayed 0.05 fC apart once settled (filter +0.029 fC, widths
-0.021 fC), and at ss_125c_1v71 the balanced run read -0.008 fC from the filter and -0.143 fC from the widths.

The filter reading changes by less than 0.001 fC from one cycle to the next in that run, and what limits it
is the settling of the run: cycles 10 to 13, which the balance search reads, lie about 0.006 fC below the
value of cycles 14 to 20. The stop tolerance stays at 0.01 fC, about twice that.
