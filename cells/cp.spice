.subckt cp vdd vss up upb dn dnb ibias_cp ftl_en preset vpreset vctrl

* current mirrors
* 5/8 units sit in strong inversion at 1.25 ua, which keeps the up and down currents within 1 % of each other.
xmirror_reference ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=8 m=8 $ takes the 10 ua from the bias block
xmirror_up source ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4 $ up source, 5 ua
xmirror_feed nbias ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
xmirror_nref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
xmirror_down sink nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4 $ down sink, 5 ua

* cascode bias
xcasp_feed casp nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 1.25 ua
xcasp_diode casp casp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, leaves 0.3 v or more across the up mirror
xcasn_feed casn ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcasn_diode casn casn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, leaves 0.25 v or more across the down mirror

* loop enable on the cascode gates
* The cascodes keep the mirror drains off the steering node. Each switch moves that node by the difference between
* vctrl and dump and by the switches' own mismatch, and the charge this takes from vctrl scales with its capacitance.
xgate_up_on gate_up ftl_en casp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_up_off gate_up ftl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_down_on gate_down ftl_en_b casn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_down_off gate_down ftl_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcascode_up steer_source gate_up source vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=2.58 ps=6.58 $ two fingers, shared drain on the steering node
xcascode_down steer_sink gate_down sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.58 pd=1.58 ps=3.58 $ two fingers, shared drain on the steering node
xopen_up dump ftl_en source vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the source current while open
xopen_down dump ftl_en_b sink vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenable_inv_p ftl_en_b ftl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenable_inv_n ftl_en_b ftl_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* steering switches
* The pmos pair works with its source only about a volt above its gate, so a standard device sits near
* threshold and the steering node follows the pair's threshold mismatch in full. Low-threshold devices
* conduct well above threshold there.
xsteer_up vctrl upb steer_source vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shortest low-threshold pmos
xsteer_up_dump dump up steer_source vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_down vctrl dn steer_sink vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, for a quarter of the threshold mismatch
xsteer_down_dump dump dnb steer_sink vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58

* dump follower
* The nmos stage holds dump from the middle of the range to the top and the pmos stage at the bottom. Its
* loads are low-threshold pmos, whose small source-gate voltage keeps the pair in saturation up to vctrl
* 1.3 v at 1.71 v. Standard 5/4 loads let dump fall up to 240 mv below vctrl there.
xbuffer_ntail ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8 $ 10 ua, twice the pump current
xbuffer_nin nload vctrl ntail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2 $ large pair for a low offset
xbuffer_nfb dump dump ntail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
xbuffer_nload nload nload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low threshold, for the headroom above
xbuffer_nout dump nload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbuffer_ptail ptail ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=8 m=8 $ 10 ua
xbuffer_pin pload vctrl ptail vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2
xbuffer_pfb dump dump ptail vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2
xbuffer_pload pload pload vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, holds the pair's drains near dump at vctrl 0.5 v
xbuffer_pout dump pload vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdump_cap dump vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds dump through short steering pulses

* preset switch
xpreset_n vctrl preset vpreset vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kohm beside the divider's 25 kohm, longer than minimum for less leakage into vctrl
xpreset_p vctrl preset_b vpreset vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
cw_casp casp vss 1f
cw_casn casn vss 1f
.ends
