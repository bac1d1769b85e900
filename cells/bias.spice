.subckt bias vdd vss en ibias_cp ibias_ring ibias_tune vpreset

* enable
xinv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_off gate_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_off gate_n enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_ctat_off ctat_gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pmos mirror, 1:1, 8/4 for matching
xmp_left gate_n gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_right gate_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nmos pair, unit 8/4, k = 4
* the unit is also the output unit, so 5 uA a branch gives 10 and 20 uA at 2 and 4 units.
* w/l = 2 keeps vdsat near 0.15 V, because a 4/1 pmos load leaves a pin at only 0.3 to 0.6 V.
* the resistor drops only about 70 mV, so a pair offset moves the current twice as much in percent.
* the 32 um2 unit holds that spread near 4 percent.
xmn_diode gate_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_wide gate_p gate_n source vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4

* source resistor, 13 kohm for 5 uA
* w=0.69 for matching at a still short 27.5 um
xr_source source vss vss sky130_fd_pr__res_high_po w=0.69 l=27.5

* falling current, vgs over a resistor
* xmn_vgs runs at half the core current and xmn_follow holds its vgs across xr_ctat, so the current falls
* with the threshold as the core current rises with temperature.
xmp_ctat_ref ctat_gate gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half a core unit
xmn_vgs ctat_gate ctat_source vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion, for a steep vgs
xmn_follow ctat_drain ctat_gate ctat_source vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr_ctat ctat_source vss vss sky130_fd_pr__res_high_po w=0.35 l=360 $ long, for a follower current of about 2 uA
xmp_ctat ctat_drain ctat_drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold for the follower's headroom at ss_m40c_1v71

* ring current, a share of each
* the falling share carries most of the ring current, so that the current falls by as much as the ring
* speeds up when hot, with the tuning tail's rise over temperature taken into account
xmp_share_core sum gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_share_ctat sum ctat_drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10.6 l=4 ad=3.074 as=3.074 pd=22.38 ps=22.38
xmn_sum sum sum vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* outputs
* ibias_cp is 2 core units and ibias_ring 10 units of the sum
xmn_cp ibias_cp gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
xmn_ring ibias_ring sum vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=10 m=10

* tuning tail, 1 core unit
* the tail follows the core current, which is relatively larger where the ring's gain d ln f / d ln i is
* smallest (ss_125c_1v71), so the fine range spreads less over the corners than at a fixed share.
xmn_tune ibias_tune gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* preset divider, 2 x 50 kohm
* 18 uA through 100 kohm, 25 kohm seen from vpreset, which sets how fast the loop filter presets.
* the bottom strip is 1.7 um longer to make up for the switch's 1.7 kohm.
xmp_divider divider_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr_top divider_top vpreset vss sky130_fd_pr__res_high_po w=0.35 l=48
xr_bottom vpreset vss vss sky130_fd_pr__res_high_po w=0.35 l=49.7

* start-up
* the pull-up is gated by gate_n, so it is fully on at zero current and draws under 3 percent of the core current once running.
* two 0.42/6 in series stand in for a 0.42/12, because the kit's 0.42/20 bin has a negative pclm at ss and the simulator refuses it.
* the kick pulls gate_p to vss, never to gate_n, because gate_p sits below gate_n at ff cold and a kick to gate_n then holds the core off.
xmp_enable pullup_enable enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_pullup_upper pullup_middle gate_n pullup_enable vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_pullup_lower kick gate_n pullup_middle vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_sense kick gate_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_clear kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_kick gate_p kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimate
cw_gate_n gate_n vss 8f
cw_gate_p gate_p vss 6f
cw_source source vss 4f
cw_kick kick vss 2f
cw_vpreset vpreset vss 6f
cw_ibias_cp ibias_cp vss 4f
cw_ibias_ring ibias_ring vss 4f
cw_ibias_tune ibias_tune vss 4f
cw_ctat_gate ctat_gate vss 4f
.ends
