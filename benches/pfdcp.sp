pfdcp bench: pfd, charge pump and loop filter

* supplies and bench references
vvdd vdd 0 {vdd}
vpower vdd_measured 0 {vdd}
vpreset vpreset 0 0.9
vhalf half 0 {vdd/2}
iib ibias 0 10u

* kit-sized inverter pair between each source and its input
.subckt driver vdd in out
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 mid in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends

* 100 mhz reference, fb offset by -20, -10, -5, 0, 5, 10, 20 ps, then 500 ps with the loop open
vref ref_source 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
vfb fb_source 0 pwl(0 0 1000p 0 1050p {vdd} 5950p {vdd} 6000p 0 10980p 0 11030p {vdd} 15930p {vdd} 15980p 0 20990p 0 21040p {vdd} 25940p {vdd} 25990p 0 30995p 0 31045p {vdd} 35945p {vdd} 35995p 0 41000p 0 41050p {vdd} 45950p {vdd} 46000p 0 51005p 0 51055p {vdd} 55955p {vdd} 56005p 0 61010p 0 61060p {vdd} 65960p {vdd} 66010p 0 71020p 0 71070p {vdd} 75970p {vdd} 76020p 0 81500p 0 81550p {vdd} 86450p {vdd} 86500p 0 91500p 0 91550p {vdd} 96450p {vdd} 96500p 0)
venable enable_source 0 pwl(0 {vdd} 85n {vdd} 85.05n 0)
xrefd vdd ref_source refd driver
xfb vdd fb_source fb driver
xenable vdd enable_source ftl_en driver

* pfd and charge pump into vctrl held at 0.9 v
xpfd vdd_measured 0 refd fb up upb dn dnb pfd
xcp vdd_measured 0 up upb dn dnb ibias ftl_en 0 vpreset vctrl cp
vvctrl vctrl 0 0.9

* preset switch holding the filter from 0.8 v
xcp_preset vdd 0 0 vdd 0 vdd ibias_preset 0 vdd vpreset vctrl_preset cp
iib_preset ibias_preset 0 10u
xlpf vctrl_preset 0 lpf
.ic v(vctrl_preset)=0.8 v(xlpf.zero)=0.8

* static currents, up on and down on
xcp_up vdd 0 vdd 0 0 vdd ibias_up vdd 0 vpreset vctrl_up cp
iib_up ibias_up 0 10u
xcp_down vdd 0 0 vdd vdd 0 ibias_down vdd 0 vpreset vctrl_down cp
iib_down ibias_down 0 10u
vstatic vstatic 0 0.9
vvctrl_up vctrl_up vstatic 0
vvctrl_down vctrl_down vstatic 0

.control
set num_threads=1

* up and down currents over vctrl
dc vstatic 0.5 1.3 0.4
let iup = i(vvctrl_up)*1e6
let idn = -i(vvctrl_down)*1e6
let mis = 200*abs(iup-idn)/(iup+idn)
print iup idn mis
let icp_up_ua = iup[1]
let icp_dn_ua = idn[1]
let cp_mismatch_pct = vecmax(mis)
print icp_up_ua icp_dn_ua cp_mismatch_pct

* charge per cycle against phase offset
tran 1p 101n 0 2p
let n = length(time)
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let dt = t1 - t0
let ivctrl = i(vvctrl)
let iv = (ivctrl[0,n-2] + ivctrl[1,n-1])/2
let isupply = i(vpower)
let ip = (isupply[0,n-2] + isupply[1,n-1])/2
let uphigh = v(up) gt v(half)
let dnhigh = v(dn) gt v(half)
let upbhigh = v(upb) gt v(half)
let dnbhigh = v(dnb) gt v(half)
let uh = uphigh[0,n-2]
let dh = dnhigh[0,n-2]
let ubh = upbhigh[0,n-2]
let dbh = dnbhigh[0,n-2]
let charge = vector(7)
let up_width = vector(7)
let dn_width = vector(7)
let window = (t0 ge 10500p) & (t1 le 20500p)
let charge[0] = mean(dt*iv*window)*(n-1)*1e15
let up_width[0] = mean(dt*uh*window)*(n-1)*1e12
let dn_width[0] = mean(dt*dh*window)*(n-1)*1e12
let window = (t0 ge 20500p) & (t1 le 30500p)
let charge[1] = mean(dt*iv*window)*(n-1)*1e15
let up_width[1] = mean(dt*uh*window)*(n-1)*1e12
let dn_width[1] = mean(dt*dh*window)*(n-1)*1e12
let window = (t0 ge 30500p) & (t1 le 40500p)
let charge[2] = mean(dt*iv*window)*(n-1)*1e15
let up_width[2] = mean(dt*uh*window)*(n-1)*1e12
let dn_width[2] = mean(dt*dh*window)*(n-1)*1e12
let window = (t0 ge 40500p) & (t1 le 50500p)
let charge[3] = mean(dt*iv*window)*(n-1)*1e15
let up_width[3] = mean(dt*uh*window)*(n-1)*1e12
let dn_width[3] = mean(dt*dh*window)*(n-1)*1e12
let reset_width_ps = mean(dt*uh*dh*window)*(n-1)*1e12
let up_skew_ps = mean(dt*(uh eq ubh)*window)*(n-1)*1e12/2
let dn_skew_ps = mean(dt*(dh eq dbh)*window)*(n-1)*1e12/2
let pfdcp_power_uw = -mean(dt*ip*window)*(n-1)/10n*v(vdd)[0]*1e6
let window = (t0 ge 50500p) & (t1 le 60500p)
let charge[4] = mean(dt*iv*window)*(n-1)*1e15
let up_width[4] = mean(dt*uh*window)*(n-1)*1e12
let dn_width[4] = mean(dt*dh*window)*(n-1)*1e12
let window = (t0 ge 60500p) & (t1 le 70500p)
let charge[5] = mean(dt*iv*window)*(n-1)*1e15
let up_width[5] = mean(dt*uh*window)*(n-1)*1e12
let dn_width[5] = mean(dt*dh*window)*(n-1)*1e12
let window = (t0 ge 70500p) & (t1 le 80500p)
let charge[6] = mean(dt*iv*window)*(n-1)*1e15
let up_width[6] = mean(dt*uh*window)*(n-1)*1e12
let dn_width[6] = mean(dt*dh*window)*(n-1)*1e12
let window = (t0 ge 90.5n) & (t1 le 100.5n)
let leak_ftl_off_na = mean(dt*iv*window)*(n-1)/10n*1e9
let window = (t0 ge 99n) & (t1 le 100n)
let preset_error_mv = abs(mean(v(vctrl_preset)[0,n-2]*window)/mean(window) - 0.9)*1e3

* dead zone and offset from the sweep
let offset = vector(7)
let offset[0] = -20
let offset[1] = -10
let offset[2] = -5
let offset[3] = 0
let offset[4] = 5
let offset[5] = 10
let offset[6] = 20
let charge_at_m5ps_fc = charge[2]
let charge_at_p5ps_fc = charge[4]
let charge_gain_fc_per_ps = (charge[5] - charge[1])/20
let charge_monotonic = 1
let k = 0
while k < 6
  if charge[k+1] le charge[k]
    let charge_monotonic = 0
  end
  if (charge[k] le 0) & (charge[k+1] gt 0)
    let cp_offset_ps = offset[k] - charge[k]*(offset[k+1] - offset[k])/(charge[k+1] - charge[k])
  end
  let k = k + 1
end
echo "offset_ps charge_fc up_ps dn_ps"
let listed = charge[0]
let listed_up = up_width[0]
let listed_dn = dn_width[0]
echo "-20 $&listed $&listed_up $&listed_dn"
let listed = charge[1]
let listed_up = up_width[1]
let listed_dn = dn_width[1]
echo "-10 $&listed $&listed_up $&listed_dn"
let listed = charge[2]
let listed_up = up_width[2]
let listed_dn = dn_width[2]
echo "-5 $&listed $&listed_up $&listed_dn"
let listed = charge[3]
let listed_up = up_width[3]
let listed_dn = dn_width[3]
echo "0 $&listed $&listed_up $&listed_dn"
let listed = charge[4]
let listed_up = up_width[4]
let listed_dn = dn_width[4]
echo "5 $&listed $&listed_up $&listed_dn"
let listed = charge[5]
let listed_up = up_width[5]
let listed_dn = dn_width[5]
echo "10 $&listed $&listed_up $&listed_dn"
let listed = charge[6]
let listed_up = up_width[6]
let listed_dn = dn_width[6]
echo "20 $&listed $&listed_up $&listed_dn"
print reset_width_ps up_skew_ps dn_skew_ps charge_at_p5ps_fc charge_at_m5ps_fc charge_gain_fc_per_ps charge_monotonic
print cp_offset_ps leak_ftl_off_na pfdcp_power_uw preset_error_mv
.endc
.end
