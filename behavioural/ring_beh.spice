* behavioural ring: excess phase theta integrated against an exact carrier f0*time
.subckt ring_beh vdd vss vctrl vpreset ibias_ring ibias_tune band5 band4 band3 band2 band1 band0 inj out_div out_pre out_buf vbp vbn ring1 ring2 ring3
+ f0=1e9 kvco=1e8 vcenter=0.9 kinj=2.1e8 phase0=0 bandstep=0.008

* band code from the bit levels
bcode code vss v={32*(v(band5,vss)>0.9)+16*(v(band4,vss)>0.9)+8*(v(band3,vss)>0.9)
+ +4*(v(band2,vss)>0.9)+2*(v(band1,vss)>0.9)+(v(band0,vss)>0.9)}

* excess phase in cycles, against the carrier of band 32 at vcenter
ctheta theta vss 1
rtheta theta vss 1e12
btheta vss theta i={(time>0)*(kvco*(v(vctrl,vss)-vcenter) - f0*bandstep*(v(code,vss)-32)
+ - kinj*(v(inj,vss)/v(vdd,vss))*sin(2*pi*(f0*time+v(theta,vss)+phase0)))}

* rail-to-rail taps
bdiv out_div vss v={v(vdd,vss)/2*(1+tanh(8*sin(2*pi*(f0*time+v(theta,vss)+phase0))))}
bpre out_pre vss v={v(vdd,vss)/2*(1+tanh(8*sin(2*pi*(f0*time+v(theta,vss)+phase0))))}
bbuf out_buf vss v={v(vdd,vss)/2*(1+tanh(8*sin(2*pi*(f0*time+v(theta,vss)+phase0))))}

* the ring nodes of the transistor ring, held for benches that load them
rring1 ring1 vss 1meg
rring2 ring2 vss 1meg
rring3 ring3 vss 1meg
.ends
