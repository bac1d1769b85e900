.subckt div2 vdd vss clk rst out

* input buffer
xn_input1 clock_bar clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the injected ring node
xp_input1 clock_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for equal edges
xn_input2 clock clock_bar vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives four clock gates with sharp edges
xp_input2 clock clock_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice the nfet for equal edges
cw_clock_bar clock_bar vss 0.5f $ wire estimate
cw_clock clock vss 1f $ wire estimate

* toggle flop
* toggle hold stage
xp_toggle_hold_data toggle_hold_stack toggle_qbar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, half a cycle to rise
xp_toggle_hold_clock toggle_hold clock toggle_hold_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as its partner
xn_toggle_hold_data toggle_hold toggle_qbar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a whole high phase to fall
* toggle precharge stage
xp_toggle_precharge_reset toggle_precharge_stack rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series reset switch, sized with the clock device
xp_toggle_precharge_clock toggle_precharge clock toggle_precharge_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, half a cycle to precharge
xn_toggle_precharge_hold toggle_precharge toggle_hold toggle_precharge_foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ evaluates right after the edge
xn_toggle_precharge_clock toggle_precharge_foot clock vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ same as its partner
xn_toggle_precharge_reset toggle_precharge rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static reset only
* toggle output stage
xp_toggle_qbar toggle_qbar toggle_precharge vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ raises qbar once precharge falls
xn_toggle_qbar_clock toggle_qbar clock toggle_qbar_foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series, the clock-to-output path
xn_toggle_qbar_precharge toggle_qbar_foot toggle_precharge vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ same as its partner
xn_toggle_q out toggle_qbar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the sixteen clock gates of div45
xp_toggle_q out toggle_qbar vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for equal edges
cw_toggle_hold toggle_hold vss 0.5f $ wire estimate
cw_toggle_precharge toggle_precharge vss 0.5f $ wire estimate
cw_toggle_qbar toggle_qbar vss 0.5f $ wire estimate
cw_out out vss 3.0f $ wire estimate

.ends div2
