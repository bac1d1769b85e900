* behavioural pfd, charge pump, filter, pulse generator, bias and buffer
.subckt pfd_beh vdd vss refd fb up upb dn dnb reset_delay=120e-12
aref [refd fb vdd] [refd_d fb_d one] adc_pfd
aup one refd_d null rst up_d upb_d dff_pfd
adn one fb_d null rst dn_d dnb_d dff_pfd
arst [up_d dn_d] rst and_pfd
.model and_pfd d_and(rise_delay={reset_delay} fall_delay=1e-12)
.model dff_pfd d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
adac [up_d upb_d dn_d dnb_d] [up upb dn dnb] dac_pfd
.model adc_pfd adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1e-12 fall_delay=1e-12)
.model dac_pfd dac_bridge(out_low=0 out_high=1.8 t_rise=20e-12 t_fall=20e-12)
.ends

* icp is the transistor pump's charge gain at tt over its whole range, 1.2 times its 5 ua static current
.subckt cp_beh vdd vss up upb dn dnb ibias_cp ftl_en preset vpreset vctrl icp=6e-6 rpreset=1e3
bpump vctrl vss i={-icp*(v(ftl_en,vss)>0.9)*((v(up,vss)>0.9)-(v(dn,vss)>0.9))}
bpreset vctrl vss i={(v(preset,vss)>0.9)*(v(vctrl,vss)-v(vpreset,vss))/rpreset}
.ends

.subckt lpf_beh vctrl vss r=20e3 c1=100e-12 c2=5e-12
rz vctrl zero {r}
c1 zero vss {c1}
c2 vctrl vss {c2}
.ends

.subckt injpulse_beh vdd vss ref inj_en nsel vbp vbn band5 band4 band3 band2 band1 band0 inj refd width=300e-12 inj_delay=100e-12 refd_delay=150e-12
aref [ref inj_en] [ref_d en_d] adc_inj
adel ref_d ref_w inv_width
apulse [ref_d ref_w en_d] inj_d and_inj
.model inv_width d_inverter(rise_delay={width} fall_delay={width})
.model and_inj d_and(rise_delay={inj_delay} fall_delay={inj_delay})
aref2 ref_d refd_d buf_refd
.model buf_refd d_buffer(rise_delay={refd_delay} fall_delay={refd_delay})
adac [inj_d refd_d] [inj refd] dac_inj
.model adc_inj adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1e-12 fall_delay=1e-12)
.model dac_inj dac_bridge(out_low=0 out_high=1.8 t_rise=30e-12 t_fall=30e-12)
.ends

.subckt bias_beh vdd vss en ibias_cp ibias_ring ibias_tune vpreset
vpre vpreset vss 0.9
* the sinks fade below 0.2 V, so a pin with no consumer settles instead of floating
bcp ibias_cp vss i={10u*min(1, max(0, v(ibias_cp,vss)/0.2))}
bring ibias_ring vss i={25u*min(1, max(0, v(ibias_ring,vss)/0.2))}
btune ibias_tune vss i={5u*min(1, max(0, v(ibias_tune,vss)/0.2))}
.ends

.subckt outbuf_beh vdd vss in out
bdrive drive vss v={v(vdd,vss)/2*(1+tanh(20*(v(in,vss)-v(vdd,vss)/2)))}
rout drive out 25
.ends
