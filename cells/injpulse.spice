* the replica stage drives a quarter of a ring node with a quarter of the ring's inverter, so the node
* stays a quarter. its starving devices are 3/8 of the ring's, the pfet in half fingers, so two replica
* delays and the pulse's gates make about 0.3 of the period at every corner
.subckt injpulse_stage in out vdd vss vbp vbn
xstarvep top vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=39.375 l=0.35 nf=9 ad=6.3438 as=6.3438 pd=46.65 ps=46.65 $ 9 of 24 half fingers
xp out in top vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 2 of 8
xn out in bottom vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2 of 8
xstarven bottom vbn vss vss sky130_fd_pr__nfet_01v8 w=15.75 l=0.35 nf=3 ad=3.045 as=3.045 pd=22.16 ps=22.16 $ 3 of 8
cw_top top vss 1f $ wire estimate
cw_bottom bottom vss 1f $ wire estimate
.ends

* ring_bank at a quarter of its capacitance, not of its devices. bits 5 to 3 are two, one and a half of
* the ring's units, each with the ring unit's own switch and keeper. bits 2 to 0 would need mims below the
* kit's smallest, so each hangs its switched mim behind a 2 um x 2.1 um mim from the node. the middle plate
* is held at vdd - vt and its switched plates are lifted like the ring's bit 0, so none swings below ground.
.subckt injpulse_bank node vdd vss bit5 bit4 bit3 bit2 bit1 bit0 bit5_n bit4_n bit3_n bit2_n bit1_n bit0_n

* bit 5
xcap5_0 node plate5_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=4.2
xswitch5_0 plate5_0 bit5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkeeper5_0 plate5_0 bit5_n node vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_node5_0 node plate5_0 1.85f $ wire estimates, as a drawn unit
cw_plate5_0 plate5_0 vss 1.4f
xcap5_1 node plate5_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=4.2
xswitch5_1 plate5_1 bit5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkeeper5_1 plate5_1 bit5_n node vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_node5_1 node plate5_1 1.85f
cw_plate5_1 plate5_1 vss 1.4f

* bit 4
xcap4 node plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=4.2
xswitch4 plate4 bit4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkeeper4 plate4 bit4_n node vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_node4 node plate4 1.85f
cw_plate4 plate4 vss 1.5f

* bit 3
xcap3 node plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.1
xswitch3 plate3 bit3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkeeper3 plate3 bit3_n node vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_node3 node plate3 1.23f
cw_plate3 plate3 vss 1.1f

* bit 2
xcap2 node middle2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.1
xhold2 vdd vdd middle2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xseries2 middle2 plate2 sky130_fd_pr__cap_mim_m3_1 w=2 l=4.725
xswitch2 plate2 bit2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkeeper2 vdd bit2_n plate2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_node2 node middle2 1.2f
cw_middle2 middle2 vss 1.2f
cw_plate2 plate2 vss 1.5f

* bits 1 and 0
* both switched mims share one middle plate. bit 0 weighs less with bit 1 on, but every step stays positive.
xcap01 node middle01 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.1
xhold01 vdd vdd middle01 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdivider01 middle01 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2.1
xseries1 middle01 plate1 sky130_fd_pr__cap_mim_m3_1 w=2 l=6.3
xswitch1 plate1 bit1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkeeper1 vdd bit1_n plate1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xseries0 middle01 plate0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.625
xswitch0 plate0 bit0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkeeper0 vdd bit0_n plate0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_node01 node middle01 1.2f
cw_middle01 middle01 vss 1.2f
cw_plate1 plate1 vss 1.2f
cw_plate0 plate0 vss 1.2f
.ends

.subckt injpulse_tap in out vdd vss
xn1 stage1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as ring_tap
xp1 stage1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn3 out stage2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp3 out stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
cw_stage1 stage1 vss 1f $ wire estimate
cw_stage2 stage2 vss 1f $ wire estimate
.ends

* tspc flip-flop of the dividers with its data input held high, so qbar falls on every rising
* clock edge. reset holds qbar high, and its release must precede the clock edge by a precharge time.
.subckt injpulse_flop clk rst qbar vdd vss
xp_hold_data hold_stack vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the dividers' flops
xp_hold_clock hold clk hold_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_hold_data hold vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_precharge_reset precharge_stack rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_precharge_clock precharge clk precharge_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_precharge_hold precharge hold precharge_foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_precharge_clock precharge_foot clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_precharge_reset precharge rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_qbar qbar precharge vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_qbar_clock qbar clk qbar_foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_qbar_precharge qbar_foot precharge vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cw_hold hold vss 0.5f $ wire estimate
cw_precharge precharge vss 0.5f $ wire estimate
cw_qbar qbar vss 0.5f $ wire estimate
.ends

.subckt injpulse vdd vss ref inj_en nsel vbp vbn band5 band4 band3 band2 band1 band0 inj refd

* reference buffer
xbuffer1_n ref_b ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the pulse start, the replica drive and the flip-flop resets
xbuffer1_p ref_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdrive_n ref_drive ref_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sharp edge into the first replica stage
xdrive_p ref_drive ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
cw_ref_b ref_b vss 2f $ wire estimate
cw_ref_drive ref_drive vss 2f $ wire estimate

* pulse start
xstart_n start ref_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstart_p start ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cw_start start vss 2f $ wire estimate

* band bits
xbuffer5n bit5_n band5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer5p bit5_n band5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver5n bit5 bit5_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver5p bit5 bit5_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer4n bit4_n band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer4p bit4_n band4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver4n bit4 bit4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver4p bit4 bit4_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer3n bit3_n band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer3p bit3_n band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver3n bit3 bit3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver3p bit3 bit3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer2n bit2_n band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer2p bit2_n band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver2n bit2 bit2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver2p bit2 bit2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer1n bit1_n band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer1p bit1_n band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver1n bit1 bit1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver1p bit1 bit1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer0n bit0_n band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer0p bit0_n band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver0n bit0 bit0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver0p bit0 bit0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_bit5 bit5 vss 8f $ wire estimate, both banks
cw_bit4 bit4 vss 8f $ wire estimate
cw_bit3 bit3 vss 8f $ wire estimate
cw_bit2 bit2 vss 8f $ wire estimate
cw_bit1 bit1 vss 8f $ wire estimate
cw_bit0 bit0 vss 8f $ wire estimate
cw_bit5_n bit5_n vss 8f $ wire estimate
cw_bit4_n bit4_n vss 8f $ wire estimate
cw_bit3_n bit3_n vss 8f $ wire estimate
cw_bit2_n bit2_n vss 8f $ wire estimate
cw_bit1_n bit1_n vss 8f $ wire estimate
cw_bit0_n bit0_n vss 8f $ wire estimate

* replica bias
* the replica stages and the pulse source sit behind res_high_po and mim filters on the ring's bias
* lines. their switching kicked the unfiltered lines by 15 mV and moved the ring's edges by 12 ps.
xfilter_p vbp bias_p vss sky130_fd_pr__res_high_po w=0.35 l=100 $ about 100 kohm, 250 ns with its mim
xfilter_n vbn bias_n vss sky130_fd_pr__res_high_po w=0.35 l=100
xfilter_d vbp bias_d vss sky130_fd_pr__res_high_po w=0.35 l=100
xhold_p bias_p vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=2 m=2 $ holds the line through a replica edge
xhold_n bias_n vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=2 m=2
xhold_d bias_d vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=2 m=2

* replica stages
xreplica1 ref_drive replica_1 vdd vss bias_p bias_n injpulse_stage
xreplica2 replica_1 replica_2 vdd vss bias_p bias_n injpulse_stage
xreplica3 replica_2 replica_3 vdd vss bias_p bias_n injpulse_stage $ the next stage's load, switching as in the ring

* replica nodes, loaded as quarter ring nodes
xbank1 replica_1 vdd vss bit5 bit4 bit3 bit2 bit1 bit0 bit5_n bit4_n bit3_n bit2_n bit1_n bit0_n injpulse_bank
xbank2 replica_2 vdd vss bit5 bit4 bit3 bit2 bit1 bit0 bit5_n bit4_n bit3_n bit2_n bit1_n bit0_n injpulse_bank
xdummy1 replica_1 vss vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ a quarter of the injection switch's three 2 um devices
xdummy2 replica_2 vss vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtap1_n tap_1 replica_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as a ring tap's input
xtap1_p tap_1 replica_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap2_n late_b replica_2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ends the pulse, skewed low so that it switches early on the slow rise
xtap2_p late_b replica_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_replica_1 replica_1 vss 6f $ wire estimate, which makes each node a quarter of a drawn ring node
cw_replica_2 replica_2 vss 3.5f $ wire estimate, less the n = 8 cell's when off
cw_tap_1 tap_1 vss 1f $ wire estimate
cw_late_b late_b vss 1f $ wire estimate

* width extension for n = 8
* a switched mim behind a 2 um x 2 um mim on the second replica node, built as bank bit 2, widens the n = 8 pulse
xselect_n nsel_b nsel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselect_p nsel_b nsel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xextend_cap replica_2 extend_middle sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xextend_hold vdd vdd extend_middle vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xextend_series extend_middle extend_plate sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xextend_switch extend_plate nsel_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xextend_keeper vdd nsel extend_plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_extend_node replica_2 extend_middle 1.2f $ wire estimate
cw_extend_middle extend_middle vss 1.2f $ wire estimate
cw_extend_plate extend_plate vss 1.2f $ wire estimate
cw_nsel_b nsel_b vss 1f $ wire estimate

* pulse nand
xpulse_na inj_b start pulse_m1 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ start input nearest the output for the earliest edge
xpulse_nb pulse_m1 late_b pulse_m2 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpulse_nc pulse_m2 inj_en vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpulse_pa inj_b start vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharp end of the pulse
xpulse_pb inj_b late_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the end of the pulse
xpulse_pc inj_b inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_inj_b inj_b vss 1f $ wire estimate

* pulse driver
* the pulse rises by charge from the source node and then settles where the level diode takes the
* source current. that current is a copy of the ring's starving current, so the level falls where
* the switch is strong and rises where it is weak.
xsource source bias_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=35 l=0.35 nf=4 ad=4.06 as=5.075 pd=37.32 ps=46.65 $ a third of the ring stage's starving pfet, same fingers and length, on the same bias
xdriver_p inj inj_b source vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ passes the source current with little drop
xdriver_n inj inj_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sharp end of the pulse
xlevel inj inj vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ narrow fingers for a level that follows the corner
cw_source source vss 2f $ wire estimate
cw_inj inj vss 4f $ wire estimate, 20 um

* refd path
* refd passes the same gates as the counted edge: a copy of the pulse nand and driver on the
* switch's gate, a stand-in for the injected node, a ring tap, div45's tap buffer and its retiming
* flip-flop with the output inverter. the flip-flop is reset while ref is low.
xcopy_na copy_b start copy_m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xcopy_nb copy_m1 vdd copy_m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xcopy_nc copy_m2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xcopy_pa copy_b start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_pb copy_b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_pc copy_b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_driver_p copy copy_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcopy_driver_n copy copy_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_switch vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the injection switch's gate
cw_copy_b copy_b vss 1f $ wire estimate
cw_copy copy vss 12f $ wire estimate, as inj with its route
xstand_n stand copy vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stands for the injected node's fall
xstand_load stand vss sky130_fd_pr__cap_mim_m3_1 w=3 l=4.8 $ slows the fall as the drawn node's load does; 1.3 um longer for the rebuilt ring, whose node falls about 29 ps later
xstand_p stand copy vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_stand stand vss 2f $ wire estimate
xcopy_tap stand counted vdd vss injpulse_tap
cw_counted counted vss 10f $ wire estimate, as out_div
xtap_load_n vss counted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ div2's input buffer, the tap's second load
xtap_load_p vdd counted vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclock1_n clock_bar counted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as div45's tap buffer
xclock1_p clock_bar counted vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclock2_n clock clock_bar vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xclock2_p clock clock_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
cw_clock_bar clock_bar vss 0.5f $ wire estimate
cw_clock clock vss 1f $ wire estimate
xretime_flop clock ref_b retime_qbar vdd vss injpulse_flop
xretime_n refd retime_qbar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as div45's output inverter, so refd and fb have the same edge into the pfd
xretime_p refd retime_qbar vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cw_refd refd vss 1f $ wire estimate
.ends injpulse
