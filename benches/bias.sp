bias start-up, currents, preset and power

* One instance is run at a steady supply, then from a 1 us and from a 1 ms ramp, so every figure
* and the start check see the same device mismatch. A second instance holds en = 0.
* Each output pin is loaded by a diode-connected 4/1 pmos to the supply, as a consumer's mirror input.
* vpreset is loaded by a 2/1 nmos gate, the estimate for the preset switch and the gates on it.

* running instance, en tied to the supply
vsupply vdd 0 pwl(0 {vdd} 1 {vdd})
xbias vdd 0 vdd cp ring tune vpreset bias
vmeter_cp cp_load cp 0
vmeter_ring ring_load ring 0
xload_cp cp_load cp_load vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_ring ring_load ring_load vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmeter_tune tune_load tune 0
xload_tune tune_load tune_load vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_preset 0 vpreset 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* instance with en = 0
vsupply_off vdd_off 0 {vdd}
xoff vdd_off 0 0 cp_off ring_off tune_off vpreset_off bias
vmeter_cp_off cp_load_off cp_off 0
vmeter_ring_off ring_load_off ring_off 0
xload_cp_off cp_load_off cp_load_off vdd_off vdd_off sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_ring_off ring_load_off ring_load_off vdd_off vdd_off sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmeter_tune_off tune_load_off tune_off 0
xload_tune_off tune_load_off tune_load_off vdd_off vdd_off sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_preset_off 0 vpreset_off 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* steady supply
* Power counts the supply current of the cell and of its three loads, so the output currents are included.
op
let supply = v(vdd)
let icp = i(vmeter_cp)
let iring = i(vmeter_ring)
let istartup = abs(@m.xbias.xmp_pullup_lower.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbias.xmn_kick.msky130_fd_pr__nfet_01v8[id])
let vpreset_v = v(vpreset)
let startup_current_ua = istartup * 1e6
let bias_power_mw = -i(vsupply) * supply * 1e3
let off_current_na = -i(vsupply_off) * 1e9
let pin_cp_v = v(cp)
let pin_ring_v = v(ring)
set supply = "$&supply"
set icp = "$&icp"
set iring = "$&iring"
echo "vpreset_v = $&vpreset_v"
echo "startup_current_ua = $&startup_current_ua"
echo "bias_power_mw = $&bias_power_mw"
echo "off_current_na = $&off_current_na"
echo "pin voltages at a steady supply (V): ibias_cp $&pin_cp_v, ibias_ring $&pin_ring_v"

* 1 us ramp
* meas output goes to /dev/null so that only the figures print as name = number.
alter @vsupply[pwl] = [ 0 0 1e-6 $supply ]
tran 5n 20u 0 50n
let supply90 = 0.9 * $supply
meas tran t90_1us when v(vdd)=$&supply90 rise=1 > /dev/null
let tcheck_1us = t90_1us + 2u
meas tran icp_check_1us find i(vmeter_cp) at=$&tcheck_1us > /dev/null
meas tran iring_check_1us find i(vmeter_ring) at=$&tcheck_1us > /dev/null
meas tran icp_end_1us find i(vmeter_cp) at=19.9u > /dev/null
meas tran iring_end_1us find i(vmeter_ring) at=19.9u > /dev/null
let started_1us = (abs(icp_check_1us / $icp - 1) lt 0.2) * (abs(iring_check_1us / $iring - 1) lt 0.2)
let ibias_cp_1us_ua = icp_end_1us * 1e6
let ibias_ring_1us_ua = iring_end_1us * 1e6
echo "ibias_cp_1us_ua = $&ibias_cp_1us_ua"
echo "ibias_ring_1us_ua = $&ibias_ring_1us_ua"
echo "started_1us = $&started_1us"

* 1 ms ramp
* The 0.5 us step limit is coarse because nothing moves faster than the ramp once the core runs.
alter @vsupply[pwl] = [ 0 0 1e-3 $supply ]
tran 10n 1.05m 0 0.5u
let supply90 = 0.9 * $supply
meas tran t90_1ms when v(vdd)=$&supply90 rise=1 > /dev/null
let tcheck_1ms = t90_1ms + 2u
meas tran icp_check_1ms find i(vmeter_cp) at=$&tcheck_1ms > /dev/null
meas tran iring_check_1ms find i(vmeter_ring) at=$&tcheck_1ms > /dev/null
meas tran icp_end_1ms find i(vmeter_cp) at=1.049m > /dev/null
meas tran iring_end_1ms find i(vmeter_ring) at=1.049m > /dev/null
let started_1ms = (abs(icp_check_1ms / $icp - 1) lt 0.2) * (abs(iring_check_1ms / $iring - 1) lt 0.2)
let ibias_cp_1ms_ua = icp_end_1ms * 1e6
let ibias_ring_1ms_ua = iring_end_1ms * 1e6
echo "ibias_cp_1ms_ua = $&ibias_cp_1ms_ua"
echo "ibias_ring_1ms_ua = $&ibias_ring_1ms_ua"
echo "started_1ms = $&started_1ms"
.endc
.end
