.subckt cp vdd vss up upb dn dnb ibias_cp ftl_en preset vpreset vctrl

* current mirrors
xmirror_reference ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4 $ long channel for matching, vsg near 1 v at 10 ua
xmirror_up source ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4 $ up source, 1:1
xmirror_feed nbias ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2 $ feeds the nmos reference, 1:2
xmirror_nref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 ua reference saves power
xmirror_down sink nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ down sink, 2:1

* loop enable, in series with the sources
xenable_up steer_source ftl_en_b source vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ acts as a cascode when on
xenable_down steer_sink ftl_en sink vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xopen_up dump ftl_en source vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the source current while open
xopen_down dump ftl_en_b sink vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_inv_p ftl_en_b ftl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenable_inv_n ftl_en_b ftl_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* steering switches
xsteer_up vctrl upb steer_source vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small to keep charge injection low
xsteer_up_dump dump up steer_source vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_down vctrl dn steer_sink vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsteer_down_dump dump dnb steer_sink vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* dump buffer, complementary inputs cover vctrl 0.5 to 1.3 v
xbuffer_ntail ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ 10 ua, so the buffer absorbs a steady 10 ua
xbuffer_nin nload vctrl ntail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion pair
xbuffer_nfb dump dump ntail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuffer_nload nload nload vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbuffer_nout dump nload vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbuffer_ptail ptail ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4 $ 10 ua
xbuffer_pin pload vctrl ptail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbuffer_pfb dump dump ptail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbuffer_pload pload pload vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuffer_pout dump pload vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdump_cap dump vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds dump through short steering pulses

* preset switch
xpreset_n vctrl preset vpreset vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm with the pmos
xpreset_p vctrl preset_b vpreset vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpreset_inv_p preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpreset_inv_n preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimate
cw_source source vss 2f
cw_sink sink vss 2f
cw_steer_source steer_source vss 1f
cw_steer_sink steer_sink vss 1f
cw_dump dump vss 4f
cw_vctrl vctrl vss 4f
cw_ibias_cp ibias_cp vss 4f
cw_nbias nbias vss 3f
.ends
