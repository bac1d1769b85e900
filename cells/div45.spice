.subckt div45 vdd vss clk tap nsel rst out

* counter state, reset to 000
* count2 and count3 hold the complement of the johnson ring. the reset state 000 then lies in both
* cycles, so the first output edge comes on the first clock edge after release, then every n edges.
* count1 hold stage
xp_count1_hold_data count1_hold_stack next1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, half a cycle to rise
xp_count1_hold_clock count1_hold clk count1_hold_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as its partner
xn_count1_hold_data count1_hold next1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a whole high phase to fall
* count1 precharge stage
xp_count1_precharge_reset count1_precharge_stack rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series reset switch, sized with the clock device
xp_count1_precharge_clock count1_precharge clk count1_precharge_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, half a cycle to precharge
xn_count1_precharge_hold count1_precharge count1_hold count1_precharge_foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ evaluates right after the edge
xn_count1_precharge_clock count1_precharge_foot clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ same as its partner
xn_count1_precharge_reset count1_precharge rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static reset only
* count1 output stage
xp_count1_qbar count1_qbar count1_precharge vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ raises qbar once precharge falls
xn_count1_qbar_clock count1_qbar clk count1_qbar_foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series, the clock-to-output path
xn_count1_qbar_precharge count1_qbar_foot count1_precharge vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ same as its partner
xn_count1_q count1 count1_qbar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ isolates the dynamic qbar node
xp_count1_q count1 count1_qbar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for equal edges
cw_count1_hold count1_hold vss 0.5f $ wire estimate
cw_count1_precharge count1_precharge vss 0.5f $ wire estimate
cw_count1_qbar count1_qbar vss 0.5f $ wire estimate
cw_count1 count1 vss 1.0f $ wire estimate

* count2, sized as count1
xp_count2_hold_data count2_hold_stack count1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_count2_hold_clock count2_hold clk count2_hold_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_count2_hold_data count2_hold count1_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_count2_precharge_reset count2_precharge_stack rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_count2_precharge_clock count2_precharge clk count2_precharge_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_count2_precharge_hold count2_precharge count2_hold count2_precharge_foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_count2_precharge_clock count2_precharge_foot clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_count2_precharge_reset count2_precharge rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_count2_qbar count2_qbar count2_precharge vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_count2_qbar_clock count2_qbar clk count2_qbar_foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_count2_qbar_precharge count2_qbar_foot count2_precharge vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_count2_q count2 count2_qbar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_count2_q count2 count2_qbar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_count2_hold count2_hold vss 0.5f $ wire estimate
cw_count2_precharge count2_precharge vss 0.5f $ wire estimate
cw_count2_qbar count2_qbar vss 0.5f $ wire estimate
cw_count2 count2 vss 1.0f $ wire estimate

* count3, sized as count1
xp_count3_hold_data count3_hold_stack count2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_count3_hold_clock count3_hold clk count3_hold_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_count3_hold_data count3_hold count2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_count3_precharge_reset count3_precharge_stack rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_count3_precharge_clock count3_precharge clk count3_precharge_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_count3_precharge_hold count3_precharge count3_hold count3_precharge_foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_count3_precharge_clock count3_precharge_foot clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_count3_precharge_reset count3_precharge rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_count3_qbar count3_qbar count3_precharge vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_count3_qbar_clock count3_qbar clk count3_qbar_foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_count3_qbar_precharge count3_qbar_foot count3_precharge vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_count3_q count3 count3_qbar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_count3_q count3 count3_qbar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_count3_hold count3_hold vss 0.5f $ wire estimate
cw_count3_precharge count3_precharge vss 0.5f $ wire estimate
cw_count3_qbar count3_qbar vss 0.5f $ wire estimate
cw_count3 count3 vss 1.0f $ wire estimate

* complements of the state
xn_count1_bar count1_bar count1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a full clock period to settle
xp_count1_bar count1_bar count1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xn_count2_bar count2_bar count2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp_count2_bar count2_bar count2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xn_count3_bar count3_bar count3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp_count3_bar count3_bar count3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
cw_count1_bar count1_bar vss 1f $ wire estimate
cw_count2_bar count2_bar vss 1f $ wire estimate
cw_count3_bar count3_bar vss 1f $ wire estimate

* next count1, not(count2_bar or (count3_bar and nsel))
xn_next_count2 next1 count2_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xn_next_count3 next1 count3_bar next1_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xn_next_nsel next1_foot nsel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp_next_count2 next1_stack count2_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xp_next_count3 next1 count3_bar next1_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xp_next_nsel next1 nsel next1_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
cw_next1 next1 vss 1f $ wire estimate

* end of period, low in state 101 only
xn_decode_count1 decode count1 decode_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xn_decode_count2 decode_foot count2_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp_decode_count1 decode count1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xp_decode_count2 decode count2_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
cw_decode decode vss 1f $ wire estimate

* tap buffer, as div2's input buffer
xn_tap1 tap_bar tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the ring's tap
xp_tap1 tap_bar tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_tap2 tap_clock tap_bar vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xp_tap2 tap_clock tap_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
cw_tap_bar tap_bar vss 0.5f $ wire estimate
cw_tap_clock tap_clock vss 1f $ wire estimate

* counted tap edge, low at the tap edge before it only
* decode is low for the two tap periods that end on the counted edge, and clk is high in the first of
* them, so select = decode or not clk is low for the one tap edge that precedes the counted one. Both
* inputs change a div2 delay after a tap edge, which is the retime flop's hold margin.
xn_decode_bar decode_bar decode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_decode_bar decode_bar decode vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_select_decode select decode_bar select_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_select_clock select_foot clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_select_decode select decode_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_select_clock select clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_decode_bar decode_bar vss 1f $ wire estimate
cw_select select vss 1f $ wire estimate

* retiming flop on the tap clock
* fb rises one clock-to-output delay after the counted tap edge, so div2 and the counter leave the edge
* path. select is low for one tap period only, so qbar never holds a high level across an edge.
* retime, sized as count1
xp_retime_hold_data retime_hold_stack select vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_retime_hold_clock retime_hold tap_clock retime_hold_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_retime_hold_data retime_hold select vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_retime_precharge_reset retime_precharge_stack rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_retime_precharge_clock retime_precharge tap_clock retime_precharge_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_retime_precharge_hold retime_precharge retime_hold retime_precharge_foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_retime_precharge_clock retime_precharge_foot tap_clock vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_retime_precharge_reset retime_precharge rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_retime_qbar retime_qbar retime_precharge vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_retime_qbar_clock retime_qbar tap_clock retime_qbar_foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_retime_qbar_precharge retime_qbar_foot retime_precharge vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_retime_q out retime_qbar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum: a sharper edge into the pfd, and half the mismatch of its timing
xp_retime_q out retime_qbar vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for equal edges
cw_retime_hold retime_hold vss 0.5f $ wire estimate
cw_retime_precharge retime_precharge vss 0.5f $ wire estimate
cw_retime_qbar retime_qbar vss 0.5f $ wire estimate
cw_out out vss 1.0f $ wire estimate

.ends div45
