dividers bench

.param t13 = {1/1.3g}
.param t24 = {1/2.4g}
.param t10 = 1n
.param edge = 40p
.param release = 4.6n

* bench inverter of kit devices, the source impedance of every clock and of reset
.subckt bench_inverter vdd vss in out wn=0.42 wp=0.84
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends bench_inverter

* supplies, one per measured block
vsupply vdd 0 {vdd}
vsupply_div vdd_div 0 {vdd}
vsupply_pre vdd_pre 0 {vdd}

* clock sources
vsource13 source13 0 pulse(0 {vdd} 0.25n {edge} {edge} {t13/2-edge} {t13})
vsource10 source10 0 pulse(0 {vdd} 0.25n {edge} {edge} {t10/2-edge} {t10})
vsource24 source24 0 pulse(0 {vdd} 0.25n {edge} {edge} {t24/2-edge} {t24})
vsource_reset source_reset 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)

* reset, released between clock edges
xreset1 vdd 0 source_reset reset_bar bench_inverter wn=0.84 wp=1.68
xreset2 vdd 0 reset_bar rst bench_inverter wn=2 wp=4

* pfd input
* the gates that the pfd's fb input puts on its net, with the pfd's own wire
.subckt pfd_input vdd vss in
xn vss in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=2.34 l=0.15 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
cw in vss 1f
.ends pfd_input

* loads
* pre32's out is loaded by the gates of an inverter as a flip-flop's clock pin (about 2 fF).

* div2 and div45 at 1.3 GHz, nsel high
xfast1 vdd 0 source13 fast_bar bench_inverter
xfast2 vdd 0 fast_bar fast_clk bench_inverter
cw_fast_clk fast_clk 0 3f $ wire estimate of the ring tap
xfast_div2 vdd 0 fast_clk rst fast_half div2
xfast_div45 vdd 0 fast_half fast_clk vdd rst fast_fb div45
xfast_pfd vdd 0 fast_fb pfd_input
cw_fast_fb fast_fb 0 10f $ route to the pfd
cw_fast_half fast_half 0 4f $ route from div2 to div45

* div2 and div45 at 1.0 GHz, nsel high, on their own supply
xten1 vdd 0 source10 ten_bar bench_inverter
xten2 vdd 0 ten_bar ten_clk bench_inverter
cw_ten_clk ten_clk 0 3f $ wire estimate of the ring tap
xten_div2 vdd_div 0 ten_clk rst ten_half div2
xten_div45 vdd_div 0 ten_half ten_clk vdd rst ten_fb div45
xten_pfd vdd 0 ten_fb pfd_input
cw_ten_fb ten_fb 0 10f $ route to the pfd
cw_ten_half ten_half 0 4f $ route from div2 to div45

* div2 and div45 at 1.0 GHz, nsel low
xeight1 vdd 0 source10 eight_bar bench_inverter
xeight2 vdd 0 eight_bar eight_clk bench_inverter
cw_eight_clk eight_clk 0 3f $ wire estimate of the ring tap
xeight_div2 vdd 0 eight_clk rst eight_half div2
xeight_div45 vdd 0 eight_half eight_clk 0 rst eight_fb div45
xeight_pfd vdd 0 eight_fb pfd_input
cw_eight_fb eight_fb 0 10f $ route to the pfd
cw_eight_half eight_half 0 4f $ route from div2 to div45

* pre32 at 2.4 GHz
xtop1 vdd 0 source24 top_bar bench_inverter
xtop2 vdd 0 top_bar top_clk bench_inverter
cw_top_clk top_clk 0 3f $ wire estimate of the ring tap
xtop_pre32 vdd 0 top_clk rst top_out pre32
xtop_load_n 0 top_out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtop_load_p vdd top_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pre32 at 1.0 GHz, on its own supply
xpre1 vdd 0 source10 pre_bar bench_inverter
xpre2 vdd 0 pre_bar pre_clk bench_inverter
cw_pre_clk pre_clk 0 3f $ wire estimate of the ring tap
xpre_pre32 vdd_pre 0 pre_clk rst pre_out pre32
xpre_load_n 0 pre_out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_load_p vdd pre_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
set num_threads=1

* 8 ps steps, 50 per cycle at 2.4 GHz
tran 8p 58n 0 8p
let supply = v(vdd)[0]
let half = supply/2
let t13 = 1/1.3e9
let t24 = 1/2.4e9
let t10 = 1e-9

* division ratios as input periods per output period
meas tran fast_first when v(fast_half)=half rise=3
meas tran fast_last when v(fast_half)=half rise=23
let div2_ratio_1g3 = (fast_last - fast_first)/(20*t13)
meas tran ten_first when v(ten_fb)=half rise=2
meas tran ten_last when v(ten_fb)=half rise=5
let div_ratio_n10 = (ten_last - ten_first)/(3*t10)
meas tran eight_first when v(eight_fb)=half rise=2
meas tran eight_last when v(eight_fb)=half rise=6
let div_ratio_n8 = (eight_last - eight_first)/(4*t10)
meas tran top_first when v(top_out)=half rise=2
meas tran top_last when v(top_out)=half rise=4
let pre32_ratio_2g4 = (top_last - top_first)/(2*t24)
meas tran pre_first when v(pre_out)=half fall=1
meas tran pre_last when v(pre_out)=half fall=2
let pre32_ratio_1g0 = (pre_last - pre_first)/(1*t10)

* counted edge and fb delay
* input edges are exact multiples of t10 after the first, and fb follows its counted edge by less than
* one input period, so the delay is the time from the last input edge before an fb edge.
meas tran clock_first when v(ten_clk)=half rise=1
meas tran reset_low when v(rst)=half fall=1
meas tran fb_first when v(ten_fb)=half rise=1
meas tran fb_third when v(ten_fb)=half rise=3
let fb_edge = floor((fb_third - clock_first)/t10)
let fb_delay_ps = 1e12*(fb_third - clock_first - fb_edge*t10)
let release_edge = ceil((reset_low - clock_first)/t10)
let fb_first_edges = floor((fb_first - clock_first)/t10) - release_edge + 1
meas tran eight_clock_first when v(eight_clk)=half rise=1
meas tran eight_fb_third when v(eight_fb)=half rise=3
let eight_fb_edge = floor((eight_fb_third - eight_clock_first)/t10)
let fb_delay_n8_ps = 1e12*(eight_fb_third - eight_clock_first - eight_fb_edge*t10)

* power at 1.0 GHz over whole output periods
meas tran div_current avg i(vsupply_div) from=20n to=50n
meas tran pre_current avg i(vsupply_pre) from=20n to=52n
let div_power_mw = -1e3*supply*div_current
let pre32_power_mw = -1e3*supply*pre_current

echo "div2_ratio_1g3 = $&div2_ratio_1g3"
echo "div_ratio_n10 = $&div_ratio_n10"
echo "div_ratio_n8 = $&div_ratio_n8"
echo "fb_delay_ps = $&fb_delay_ps"
echo "fb_delay_n8_ps = $&fb_delay_n8_ps"
echo "fb_first_edges = $&fb_first_edges"
echo "pre32_ratio_2g4 = $&pre32_ratio_2g4"
echo "pre32_ratio_1g0 = $&pre32_ratio_1g0"
echo "div_power_mw = $&div_power_mw"
echo "pre32_power_mw = $&pre32_power_mw"
rusage
.endc
.end
