* ammolite top level: every leaf block joined, with estimated route loads between them
.subckt ammolite vdd vss ref en inj_en ftl_en preset nsel div_rst pre_rst
+ band5 band4 band3 band2 band1 band0 clk_out pre_clk

* bias
xbias vdd vss en ibias_cp ibias_ring ibias_tune vpreset bias

* reference path
xinjpulse vdd vss ref inj_en nsel vbp vbn band5 band4 band3 band2 band1 band0 inj refd injpulse

* oscillator
xring vdd vss vctrl vpreset ibias_ring ibias_tune band5 band4 band3 band2 band1 band0 inj out_div out_pre out_buf vbp vbn ring1 ring2 ring3 ring

* feedback divider
xdiv2 vdd vss out_div div_rst div2_out div2
xdiv45 vdd vss div2_out out_div nsel div_rst fb div45

* tracking loop
xpfd vdd vss refd fb up upb dn dnb pfd
xcp vdd vss up upb dn dnb ibias_cp ftl_en preset vpreset vctrl cp
xlpf vctrl vss lpf

* outputs
xoutbuf vdd vss out_buf clk_out outbuf
xpre32 vdd vss out_pre pre_rst pre_clk pre32

* route estimates between blocks
cw_inj inj vss 8f
cw_refd refd vss 10f
cw_fb fb vss 10f
cw_vctrl vctrl vss 20f
cw_div2_out div2_out vss 4f
.ends
