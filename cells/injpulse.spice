.subckt injpulse vdd vss ref inj_en nsel vbp vbn band5 band4 band3 band2 band1 band0 inj refd

* reference buffer
xbuffer1_n ref_b ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small load on the pad net
xbuffer1_p ref_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer2_n ref_buf ref_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives both nands and the width chain
xbuffer2_p ref_buf ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cw_ref_b ref_b vss 1f  $ wire estimate, 5 um
cw_ref_buf ref_buf vss 3f  $ wire estimate, 15 um

* width chain
xwidth_n width_b ref_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel sets most of the width
xwidth_p width_b ref_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_width_b width_b vss 1f  $ wire estimate, 5 um

* extension for n = 8
xextend1_n extend_1 width_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ adds a quarter of the n = 10 width
xextend1_p extend_1 width_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xextend2_n extend_2 extend_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xextend2_p extend_2 extend_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_extend_1 extend_1 vss 1f  $ wire estimate, 5 um
cw_extend_2 extend_2 vss 1f  $ wire estimate, 5 um

* width select
xselect_n nsel_b nsel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselect_p nsel_b nsel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpick10_na pick_10 width_b pick10_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpick10_nb pick10_mid nsel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpick10_pa pick_10 width_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpick10_pb pick_10 nsel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpick8_na pick_8 extend_2 pick8_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpick8_nb pick8_mid nsel_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpick8_pa pick_8 extend_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpick8_pb pick_8 nsel_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmerge_na late_b pick_10 merge_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmerge_nb merge_mid pick_8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmerge_pa late_b pick_10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmerge_pb late_b pick_8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_nsel_b nsel_b vss 1f  $ wire estimate, 5 um
cw_pick_10 pick_10 vss 1f  $ wire estimate, 5 um
cw_pick_8 pick_8 vss 1f  $ wire estimate, 5 um
cw_late_b late_b vss 1f  $ wire estimate, 5 um

* pulse nand and driver
xpulse_na inj_b ref_buf pulse_m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ reference input nearest the output for the earliest edge
xpulse_nb pulse_m1 late_b pulse_m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpulse_nc pulse_m2 inj_en vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpulse_pa inj_b ref_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulse_pb inj_b late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulse_pc inj_b inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdriver_n inj inj_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 50 ps edges into the switch gate
xdriver_p inj inj_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_inj_b inj_b vss 1f  $ wire estimate, 5 um
cw_inj inj vss 4f  $ wire estimate, 20 um

* replica of the pulse path
* same nand and driver as the pulse path, with the other inputs tied high.
xreplica_na replica_b ref_buf replica_m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xreplica_nb replica_m1 vdd replica_m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xreplica_nc replica_m2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xreplica_pa replica_b ref_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica_pb replica_b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica_pc replica_b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica_driver_n replica replica_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica_driver_p replica replica_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_load vss replica vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ stands for the ring's injection switch gate
cw_replica_b replica_b vss 1f  $ wire estimate, 5 um
cw_replica replica vss 4f  $ wire estimate, 20 um

* refd delay section
* its length is trimmed at integration so that refd reaches the pfd with the counted ring edge.
* each stage adds about 40 ps at typical; keep the count even so that refd rises on ref.
xdelay1_n delay_1 replica vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter, one unit of trim
xdelay1_p delay_1 replica vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_delay_1 delay_1 vss 1f  $ wire estimate, 5 um
xdelay2_n delay_2 delay_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay2_p delay_2 delay_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_delay_2 delay_2 vss 1f  $ wire estimate, 5 um
xdelay3_n delay_3 delay_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay3_p delay_3 delay_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_delay_3 delay_3 vss 1f  $ wire estimate, 5 um
xdelay4_n delay_4 delay_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay4_p delay_4 delay_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_delay_4 delay_4 vss 1f  $ wire estimate, 5 um

xdelay5_n delay_5 delay_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long stages cover the ring tap and divider delay, about 95 ps each
xdelay5_p delay_5 delay_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_delay_5 delay_5 vss 1f $ wire estimate, 5 um
xdelay6_n delay_6 delay_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay6_p delay_6 delay_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_delay_6 delay_6 vss 1f $ wire estimate, 5 um
xdelay7_n delay_7 delay_6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ shorter stages set the fine trim
xdelay7_p delay_7 delay_6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_delay_7 delay_7 vss 1f $ wire estimate, 5 um
xdelay8_n delay_8 delay_7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay8_p delay_8 delay_7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_delay_8 delay_8 vss 1f $ wire estimate, 5 um

* refd output
xoutput1_n refd_b delay_8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutput1_p refd_b delay_8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoutput2_n refd refd_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the pfd input and its wire
xoutput2_p refd refd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cw_refd_b refd_b vss 1f  $ wire estimate, 5 um
cw_refd refd vss 4f  $ wire estimate, 20 um
.ends injpulse
