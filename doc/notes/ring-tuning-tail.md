# Ring: the tuning tail lost its headroom at the low end of vctrl

In the first cut each source of the low-threshold tuning pair had its own res_high_po resistor to one tail
node. Fully degenerated, the preset side carries nearly the whole tail at vctrl = 0.5 V, and the tail node
sits a gate-source voltage and the drop I_T·R below vpreset. With the tail at about a fifth of the ring
current and R near 85 kohm, that left the node at about 0 V at tt_27c_1v80, and the tail sink in the bias
block left saturation. Scratch transients of the ring with the bias block (build/scratch, schematic, 23 fF
extra on each node) read steps of 41, 66 and 92 MHz/V over 0.5 to 0.8 V against about 105 MHz/V above,
and a fine range of 7.2 % at tt_27c_1v80 and 4.9 % at ss_125c_1v71.

## Fix

The resistor (xdegen) now sits between the two sources, and each source has its own sink of half the tail
(xsinktune, xsinkpreset), copied inside the ring from ibias_tune through a wide reference in weak
inversion (vdsat under 0.09 V). The resistor then carries only the difference current and stands in no
sink's path to vss. The pair is 16 um wide at l = 0.5 um, to lower its gate-source voltage against 8/1
and so lift both sources.

| corner, vctrl | source_tune | vdsat of xsinktune | source_preset |
|---|---|---|---|
| ss_125c_1v71, 0.5 V | 0.069 V | 0.086 V | 0.291 V |
| ss_125c_1v71, 1.3 V | 0.678 V | 0.086 V | 0.362 V |
| ss_m40c_1v71, 0.5 V | 0.040 V | 0.047 V | 0.229 V |
| ss_m40c_1v71, 1.3 V | 0.618 V | 0.047 V | 0.346 V |

The table is the operating point with the pair at 8/1 (scratch deck opz_H). At vctrl = 0.5 V the vctrl
side's sink sits 17 mV (ss_125c_1v71) and 7 mV (ss_m40c_1v71) below its vdsat there. The operating point
was not read again with the wider pair. The steps between 0.5 and 0.6 V are in the table of
doc/notes/ring-current-control.md.
