.subckt lpf vctrl vss resistor_length=75.4 c1_units=160 c2_units=6

* zero resistor
* 17.6 kohm: 325 ohm/sq body on w=1.41 plus one head
xzero vctrl zero vss sky130_fd_pr__res_high_po w=1.41 l={resistor_length}

* integrating and ripple capacitors
* unit 25 um x 25 um is 1.265 pf, so 160 units give 202 pf and 6 units 7.6 pf
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult={c1_units} m={c1_units}
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult={c2_units} m={c2_units}
.ends
