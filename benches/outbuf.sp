outbuf testbench: tap-sized driver, outbuf and 0.5 pF clock spine at 1.0 GHz and 800 MHz

* supplies
vsource source 0 {vdd}
vbuf1g vbuf1g 0 {vdd}
vbuf800 vbuf800 0 {vdd}

* spine wire
* The spine is 500 um of met4, 2 um wide, with a stack of 12 vias a level from the driver. It
* crosses met3 routing on a third of its tracks, met5 straps cover a fifth of it, and other met4
* wires run 2 um away on both sides. Magic's extraction of that structure with the kit's rules
* (make spine-wire) gives 168 fF, 252 fF at high and 120 fF at low capacitance. The kit's corner
* files carry no metal capacitance, so the corner is read from rm4, which moves with it. The
* resistance takes rm4, tol_m4 and the via resistances of the corner (12.7 ohm at typical).
.param spine_r = {rm4*500/(2 + tol_m4*1e6) + (rcvia + rcvia2 + rcvia3)/12}
.param spine_c = {rm4 > 0.05 ? 252e-15 : (rm4 < 0.044 ? 120e-15 : 168e-15)}

* 1.0 ghz clock through an inverter sized as the ring's tap
vclk1g clk1g 0 pulse(0 {vdd} 0.3n 50p 50p 450p 1n)
xtapn1g in1g clk1g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtapp1g in1g clk1g source source sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdut1g vbuf1g 0 in1g out1g outbuf

* spine at 1.0 ghz
r1g1 out1g s1g1 {spine_r/5}
c1g1 s1g1 0 {spine_c/5}
r1g2 s1g1 s1g2 {spine_r/5}
c1g2 s1g2 0 {spine_c/5}
r1g3 s1g2 s1g3 {spine_r/5}
c1g3 s1g3 0 {spine_c/5}
r1g4 s1g3 s1g4 {spine_r/5}
c1g4 s1g4 0 {spine_c/5}
r1g5 s1g4 spine1g {spine_r/5}
c1g5 spine1g 0 {spine_c/5}
cload1g spine1g 0 0.5p

* 800 mhz clock through an inverter sized as the ring's tap
vclk800 clk800 0 pulse(0 {vdd} 0.3n 50p 50p 575p 1.25n)
xtapn800 in800 clk800 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtapp800 in800 clk800 source source sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdut800 vbuf800 0 in800 out800 outbuf

* spine at 800 mhz
r800a out800 s800a {spine_r/5}
c800a s800a 0 {spine_c/5}
r800b s800a s800b {spine_r/5}
c800b s800b 0 {spine_c/5}
r800c s800b s800c {spine_r/5}
c800c s800c 0 {spine_c/5}
r800d s800c s800d {spine_r/5}
c800d s800d 0 {spine_c/5}
r800e s800d spine800 {spine_r/5}
c800e spine800 0 {spine_c/5}
cload800 spine800 0 0.5p

.control
set num_threads=1
save in1g spine1g in800 spine800 vbuf1g#branch vbuf800#branch source
tran 0.5p 10.5n 0 5p
linearize in1g spine1g in800 spine800 vbuf1g#branch vbuf800#branch source

* whole cycles from 5 ns to 10 ns on a 0.5 ps grid
let vddv = v(source)[0]
let first = 10000
let last = 19999
let dt = 0.5e-12

* spine as the corner draws it
let spine_r_ohm = 5*@r1g1[resistance]
let spine_c_ff = 5*@c1g1[capacitance]*1e15
echo "spine_r_ohm = $&spine_r_ohm"
echo "spine_c_ff = $&spine_c_ff"

* edge times from samples counted in each band
foreach rate 1g 800
  if $rate eq '1g'
    let cycles = 5
  else
    let cycles = 4
  end
  let input = v(in$rate)[first,last]
  let spine = v(spine$rate)[first,last]
  let slope = v(spine$rate)[first+1,last+1] - spine
  let inhigh = input gt vddv/2
  let inrise = (v(in$rate)[first+1,last+1] gt vddv/2)*(1-inhigh)
  let outhigh = spine gt vddv/2
  let outrise = (v(spine$rate)[first+1,last+1] gt vddv/2)*(1-outhigh)
  let outfall = (v(spine$rate)[first+1,last+1] le vddv/2)*outhigh
  let band = (spine gt 0.2*vddv)*(spine lt 0.8*vddv)
  let rise_ps = mean(band*(slope gt 0))*length(band)*dt/cycles*1e12
  let fall_ps = mean(band*(slope lt 0))*length(band)*dt/cycles*1e12
  let duty_pct = mean(outhigh)*100
  let delay_ps = 0.5*mean(inhigh*(1-outhigh) + outhigh*(1-inhigh))*length(inhigh)*dt/cycles*1e12
  let outbuf_power_mw = -vddv*mean(i(vbuf{$rate})[first,last])*1e3

* A spine that misses an edge prints an error and no figures, which voids the run.
  let edges_ok = (mean(inrise)*length(inrise) eq cycles)*(mean(outrise)*length(outrise) eq cycles)*(mean(outfall)*length(outfall) eq cycles)
  if edges_ok and cycles eq 5
    echo "rise_ps = $&rise_ps"
    echo "fall_ps = $&fall_ps"
    echo "duty_pct = $&duty_pct"
    echo "outbuf_power_mw = $&outbuf_power_mw"
    echo "delay_ps = $&delay_ps"
  end
  if edges_ok and cycles eq 4
    echo "rise_ps_800 = $&rise_ps"
    echo "fall_ps_800 = $&fall_ps"
    echo "duty_pct_800 = $&duty_pct"
    echo "outbuf_power_mw_800 = $&outbuf_power_mw"
    echo "delay_ps_800 = $&delay_ps"
  end
  if not edges_ok
    echo "Error: spine at $rate does not toggle once a cycle"
  end
end
.endc
.end
