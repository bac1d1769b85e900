pfdcp bench: pfd, charge pump and loop filter fed from the bias block

* supplies
vvdd vdd 0 {vdd}
vpower vdd_measured 0 {vdd}
vhalf half 0 {vdd/2}

* a kit-sized inverter, then a copy of the output inverter of div45 and of the refd path
.subckt driver vdd in out
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 mid in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* bias block with the ring's diode as the load of its second output
.subckt biased vdd ibias_cp vpreset
xbias vdd 0 vdd ibias_cp ibias_ring ibias_tune vpreset bias
xring_load ibias_ring ibias_ring vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtune_load ibias_tune ibias_tune vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* 100 mhz reference, fb offset by -20, -10, -5, 0, 5, 10, 20 ps, then 500 ps with the loop open
* Both sources stop after the last cycle, so the long preset run that follows takes coarse steps.
vref ref_source 0 pwl(0 0 1000p 0 1050p {vdd} 5950p {vdd} 6000p 0 11000p 0 11050p {vdd} 15950p {vdd} 16000p 0 21000p 0 21050p {vdd} 25950p {vdd} 26000p 0 31000p 0 31050p {vdd} 35950p {vdd} 36000p 0 41000p 0 41050p {vdd} 45950p {vdd} 46000p 0 51000p 0 51050p {vdd} 55950p {vdd} 56000p 0 61000p 0 61050p {vdd} 65950p {vdd} 66000p 0 71000p 0 71050p {vdd} 75950p {vdd} 76000p 0 81000p 0 81050p {vdd} 85950p {vdd} 86000p 0 91000p 0 91050p {vdd} 95950p {vdd} 96000p 0)
vfb fb_source 0 pwl(0 0 1000p 0 1050p {vdd} 5950p {vdd} 6000p 0 10980p 0 11030p {vdd} 15930p {vdd} 15980p 0 20990p 0 21040p {vdd} 25940p {vdd} 25990p 0 30995p 0 31045p {vdd} 35945p {vdd} 35995p 0 41000p 0 41050p {vdd} 45950p {vdd} 46000p 0 51005p 0 51055p {vdd} 55955p {vdd} 56005p 0 61010p 0 61060p {vdd} 65960p {vdd} 66010p 0 71020p 0 71070p {vdd} 75970p {vdd} 76020p 0 81500p 0 81550p {vdd} 86450p {vdd} 86500p 0 91500p 0 91550p {vdd} 96450p {vdd} 96500p 0)
venable enable_source 0 pwl(0 {vdd} 85n {vdd} 85.05n 0)
xrefd vdd ref_source refd driver
xfb vdd fb_source fb driver
xenable vdd enable_source ftl_en driver
cw_refd refd 0 10f
cw_fb fb 0 10f

* pfd and charge pump into vctrl held at 0.9 v
xbias_main vdd ibias vpreset biased
xpfd vdd_measured 0 refd fb up upb dn dnb pfd
xcp vdd_measured 0 up upb dn dnb ibias ftl_en 0 vpreset vctrl cp
vvctrl vctrl 0 0.9

* preset switch charging the filter from 0 v
xbias_preset vdd ibias_preset vpreset_preset biased
xcp_preset vdd 0 0 vdd 0 vdd ibias_preset 0 vdd vpreset_preset vctrl_preset cp
xlpf vctrl_preset 0 lpf
.ic v(vctrl_preset)=0 v(xlpf.zero)=0

* filter impedance, held at dc by a bench resistor
xlpf_ac zac 0 lpf
iac 0 zac dc 0 ac 1
rhold zac 0 1e12

* static currents, up on and down on
xbias_up vdd ibias_up vpreset_up biased
xcp_up vdd 0 vdd 0 0 vdd ibias_up vdd 0 vpreset_up vctrl_up cp
xbias_down vdd ibias_down vpreset_down biased
xcp_down vdd 0 0 vdd vdd 0 ibias_down vdd 0 vpreset_down vctrl_down cp
vstatic vstatic 0 0.9
vvctrl_up vctrl_up vstatic 0
vvctrl_down vctrl_down vstatic 0

.control
set num_threads=1

* filter values: total capacitance at 10 hz, resistance at 10 mhz, ripple capacitor at 1 ghz
ac lin 1 10 10
let ctotal = -1/(2*pi*10*imag(v(zac)))*1e12
set ctotal = "$&ctotal"
ac lin 1 10meg 10meg
let lpf_r_kohm = 1/real(1/v(zac))*1e-3
print lpf_r_kohm
ac lin 1 1g 1g
let lpf_c2_pf = imag(1/v(zac))/(2*pi*1e9)*1e12
let lpf_c1_pf = $ctotal - lpf_c2_pf
print lpf_c1_pf lpf_c2_pf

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
tran 1p 101n 0 5p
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
let window = (t0 ge 10.5n) & (t1 le 20.5n)
let charge[0] = mean(dt*iv*window)*(n-1)*1e15
let up_width[0] = mean(dt*uh*window)*(n-1)*1e12
let dn_width[0] = mean(dt*dh*window)*(n-1)*1e12
let window = (t0 ge 20.5n) & (t1 le 30.5n)
let charge[1] = mean(dt*iv*window)*(n-1)*1e15
let up_width[1] = mean(dt*uh*window)*(n-1)*1e12
let dn_width[1] = mean(dt*dh*window)*(n-1)*1e12
let window = (t0 ge 30.5n) & (t1 le 40.5n)
let charge[2] = mean(dt*iv*window)*(n-1)*1e15
let up_width[2] = mean(dt*uh*window)*(n-1)*1e12
let dn_width[2] = mean(dt*dh*window)*(n-1)*1e12
let window = (t0 ge 40.5n) & (t1 le 50.5n)
let charge[3] = mean(dt*iv*window)*(n-1)*1e15
let up_width[3] = mean(dt*uh*window)*(n-1)*1e12
let dn_width[3] = mean(dt*dh*window)*(n-1)*1e12
let window = (t0 ge 50.5n) & (t1 le 60.5n)
let charge[4] = mean(dt*iv*window)*(n-1)*1e15
let up_width[4] = mean(dt*uh*window)*(n-1)*1e12
let dn_width[4] = mean(dt*dh*window)*(n-1)*1e12
let window = (t0 ge 60.5n) & (t1 le 70.5n)
let charge[5] = mean(dt*iv*window)*(n-1)*1e15
let up_width[5] = mean(dt*uh*window)*(n-1)*1e12
let dn_width[5] = mean(dt*dh*window)*(n-1)*1e12
let window = (t0 ge 70.5n) & (t1 le 80.5n)
let charge[6] = mean(dt*iv*window)*(n-1)*1e15
let up_width[6] = mean(dt*uh*window)*(n-1)*1e12
let dn_width[6] = mean(dt*dh*window)*(n-1)*1e12

* overlap, skews and power in the cycle with refd and fb aligned
let half_v = v(half)[0]
meas tran up_rise when v(up)=$&half_v rise=1 td=40.5n > /dev/null
meas tran up_fall when v(up)=$&half_v fall=1 td=40.5n > /dev/null
meas tran dn_rise when v(dn)=$&half_v rise=1 td=40.5n > /dev/null
meas tran dn_fall when v(dn)=$&half_v fall=1 td=40.5n > /dev/null
let first_fall = (up_fall + dn_fall - abs(up_fall - dn_fall))/2
let last_rise = (up_rise + dn_rise + abs(up_rise - dn_rise))/2
let reset_width_ps = (first_fall - last_rise)*1e12
let window = (t0 ge 40.5n) & (t1 le 50.5n)
let up_skew_ps = mean(dt*(uh eq ubh)*window)*(n-1)*1e12/2
let dn_skew_ps = mean(dt*(dh eq dbh)*window)*(n-1)*1e12/2
let pfdcp_power_uw = -mean(dt*ip*window)*(n-1)/10n*v(vdd)[0]*1e6
let window = (t0 ge 90.5n) & (t1 le 100.5n)
let leak_ftl_off_na = mean(dt*iv*window)*(n-1)/10n*1e9

* curve, dead zone and offset
let offset = vector(7)
let offset[0] = -20
let offset[1] = -10
let offset[2] = -5
let offset[3] = 0
let offset[4] = 5
let offset[5] = 10
let offset[6] = 20
let charge_m20ps_fc = charge[0]
let charge_m10ps_fc = charge[1]
let charge_m5ps_fc = charge[2]
let charge_0ps_fc = charge[3]
let charge_p5ps_fc = charge[4]
let charge_p10ps_fc = charge[5]
let charge_p20ps_fc = charge[6]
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

* a curve that stays on one side of zero is extended along its end segment, so a far offset still reads as a number
if (charge[0] gt 0) & (charge[1] gt charge[0])
  let cp_offset_ps = offset[0] - charge[0]*(offset[1] - offset[0])/(charge[1] - charge[0])
end
if (charge[6] le 0) & (charge[6] gt charge[5])
  let cp_offset_ps = offset[6] - charge[6]*(offset[6] - offset[5])/(charge[6] - charge[5])
end
echo "pulse widths at vdd/2 (ps), offset -20 to 20 ps:"
print up_width dn_width
print charge_m20ps_fc charge_m10ps_fc charge_m5ps_fc charge_0ps_fc charge_p5ps_fc charge_p10ps_fc charge_p20ps_fc
print reset_width_ps up_skew_ps dn_skew_ps charge_gain_fc_per_ps charge_monotonic
print cp_offset_ps leak_ftl_off_na pfdcp_power_uw

* preset from 0 v through the bias block's divider
* The zero node lags vctrl, so its crossing of the 0.1 % band is the settling time.
tran 20n 200u 0 100n
let preset_v = v(vctrl_preset)[length(time)-1]
let band_low = 0.999*preset_v
meas tran settle_vctrl when v(vctrl_preset)=$&band_low rise=1 > /dev/null
meas tran settle_zero when v(xlpf.zero)=$&band_low rise=1 > /dev/null
let preset_settle_us = (settle_vctrl + settle_zero + abs(settle_vctrl - settle_zero))/2*1e6
print preset_v preset_settle_us
.endc
.end
