.subckt pre32 vdd vss clk rst out

* input buffer
xn_input clock clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives four clock gates at 2.4 GHz
xp_input clock clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice the nfet for equal edges
cw_clock clock vss 1f $ wire estimate

* five toggle stages, each clocked by the one before
* stage1 hold stage
xp_stage1_hold_data stage1_hold_stack stage1_qbar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, half a cycle to rise
xp_stage1_hold_clock stage1_hold clock stage1_hold_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as its partner
xn_stage1_hold_data stage1_hold stage1_qbar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a whole high phase to fall
* stage1 precharge stage
xp_stage1_precharge_reset stage1_precharge_stack rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series reset switch, sized with the clock device
xp_stage1_precharge_clock stage1_precharge clock stage1_precharge_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, half a cycle to precharge
xn_stage1_precharge_hold stage1_precharge stage1_hold stage1_precharge_foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ evaluates right after the edge
xn_stage1_precharge_clock stage1_precharge_foot clock vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ same as its partner
xn_stage1_precharge_reset stage1_precharge rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static reset only
* stage1 output stage
xp_stage1_qbar stage1_qbar stage1_precharge vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ raises qbar once precharge falls
xn_stage1_qbar_clock stage1_qbar clock stage1_qbar_foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series, the clock-to-output path
xn_stage1_qbar_precharge stage1_qbar_foot stage1_precharge vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ same as its partner
xn_stage1_q stage1 stage1_qbar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ isolates the dynamic qbar node
xp_stage1_q stage1 stage1_qbar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for equal edges
cw_stage1_hold stage1_hold vss 0.5f $ wire estimate
cw_stage1_precharge stage1_precharge vss 0.5f $ wire estimate
cw_stage1_qbar stage1_qbar vss 0.5f $ wire estimate
cw_stage1 stage1 vss 1.0f $ wire estimate

* stage2, sized as stage1
xp_stage2_hold_data stage2_hold_stack stage2_qbar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_stage2_hold_clock stage2_hold stage1 stage2_hold_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_stage2_hold_data stage2_hold stage2_qbar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_stage2_precharge_reset stage2_precharge_stack rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_stage2_precharge_clock stage2_precharge stage1 stage2_precharge_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_stage2_precharge_hold stage2_precharge stage2_hold stage2_precharge_foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_stage2_precharge_clock stage2_precharge_foot stage1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_stage2_precharge_reset stage2_precharge rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_stage2_qbar stage2_qbar stage2_precharge vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_stage2_qbar_clock stage2_qbar stage1 stage2_qbar_foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_stage2_qbar_precharge stage2_qbar_foot stage2_precharge vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_stage2_q stage2 stage2_qbar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_stage2_q stage2 stage2_qbar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_stage2_hold stage2_hold vss 0.5f $ wire estimate
cw_stage2_precharge stage2_precharge vss 0.5f $ wire estimate
cw_stage2_qbar stage2_qbar vss 0.5f $ wire estimate
cw_stage2 stage2 vss 1.0f $ wire estimate

* stages 3 to 5 sized as stage 1, with 0.3 um channels
* their dynamic nodes float for up to 16 ns at the slowest ring, longer than minimum-length devices
* hold them at 125 c, so the longer channel stays although these stages need no speed.
* stage3
xp_stage3_hold_data stage3_hold_stack stage3_qbar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_stage3_hold_clock stage3_hold stage2 stage3_hold_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_stage3_hold_data stage3_hold stage3_qbar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_stage3_precharge_reset stage3_precharge_stack rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_stage3_precharge_clock stage3_precharge stage2 stage3_precharge_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_stage3_precharge_hold stage3_precharge stage3_hold stage3_precharge_foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_stage3_precharge_clock stage3_precharge_foot stage2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_stage3_precharge_reset stage3_precharge rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_stage3_qbar stage3_qbar stage3_precharge vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_stage3_qbar_clock stage3_qbar stage2 stage3_qbar_foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_stage3_qbar_precharge stage3_qbar_foot stage3_precharge vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_stage3_q stage3 stage3_qbar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_stage3_q stage3 stage3_qbar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_stage3_hold stage3_hold vss 0.5f $ wire estimate
cw_stage3_precharge stage3_precharge vss 0.5f $ wire estimate
cw_stage3_qbar stage3_qbar vss 0.5f $ wire estimate
cw_stage3 stage3 vss 1.0f $ wire estimate

* stage4
xp_stage4_hold_data stage4_hold_stack stage4_qbar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_stage4_hold_clock stage4_hold stage3 stage4_hold_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_stage4_hold_data stage4_hold stage4_qbar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_stage4_precharge_reset stage4_precharge_stack rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_stage4_precharge_clock stage4_precharge stage3 stage4_precharge_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_stage4_precharge_hold stage4_precharge stage4_hold stage4_precharge_foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_stage4_precharge_clock stage4_precharge_foot stage3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_stage4_precharge_reset stage4_precharge rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_stage4_qbar stage4_qbar stage4_precharge vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_stage4_qbar_clock stage4_qbar stage3 stage4_qbar_foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_stage4_qbar_precharge stage4_qbar_foot stage4_precharge vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_stage4_q stage4 stage4_qbar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_stage4_q stage4 stage4_qbar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_stage4_hold stage4_hold vss 0.5f $ wire estimate
cw_stage4_precharge stage4_precharge vss 0.5f $ wire estimate
cw_stage4_qbar stage4_qbar vss 0.5f $ wire estimate
cw_stage4 stage4 vss 1.0f $ wire estimate

* stage5
xp_stage5_hold_data stage5_hold_stack stage5_qbar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_stage5_hold_clock stage5_hold stage4 stage5_hold_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_stage5_hold_data stage5_hold stage5_qbar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_stage5_precharge_reset stage5_precharge_stack rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_stage5_precharge_clock stage5_precharge stage4 stage5_precharge_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_stage5_precharge_hold stage5_precharge stage5_hold stage5_precharge_foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_stage5_precharge_clock stage5_precharge_foot stage4 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_stage5_precharge_reset stage5_precharge rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_stage5_qbar stage5_qbar stage5_precharge vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_stage5_qbar_clock stage5_qbar stage4 stage5_qbar_foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_stage5_qbar_precharge stage5_qbar_foot stage5_precharge vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn_stage5_q out stage5_qbar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the counter clock pin
xp_stage5_q out stage5_qbar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for equal edges
cw_stage5_hold stage5_hold vss 0.5f $ wire estimate
cw_stage5_precharge stage5_precharge vss 0.5f $ wire estimate
cw_stage5_qbar stage5_qbar vss 0.5f $ wire estimate
cw_out out vss 1.0f $ wire estimate

.ends pre32
