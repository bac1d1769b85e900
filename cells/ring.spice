.subckt ring_stage in out vdd vss vbp vbn
xstarvep top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=168 l=0.5 nf=28 ad=24.36 as=26.1 pd=176.12 ps=188.7 $ 20x its diode, wide for band 0 at ss_125c_1v71, l=0.5 for flicker
xp out in top vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ doubled, which lifts band 0 at ss_125c_1v71 more than band 63 at ff_m40c_1v89
xn out in bottom vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xstarven bottom vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 20x its diode
.ends

* Bits 2 to 5 are 1, 2, 4 and 8 unit MIMs (2 um x 4 um) with switches scaled alike. Their off
* plate follows the ring node through a keeper that conducts while the node is low, so the plate
* swings from 0 V to about 1.7 V and never below ground. Bits 0 and 1 divide a unit MIM against
* a MIM to vss (quarter and half a unit step, because a smaller MIM is not sensible). Their off
* plate swings only about 0.6 V, and a keeper to vdd lifts it to about vdd - vt, so it also stays
* above ground. Dividers of three and six units keep the two cells together well below one unit,
* so that mismatch cannot reverse the step from code x11 to the next x00. Their switches are 1.5
* times the unit width, because the larger plate capacitance otherwise left the cells at about two
* thirds of their weight at ss_125c_1v71.
.subckt ring_bank node vdd vss bit5 bit4 bit3 bit2 bit1 bit0 bit5_n bit4_n bit3_n bit2_n bit1_n bit0_n

* bit 0
xcap0 node plate0 sky130_fd_pr__cap_mim_m3_1 w=2 l=4
xdivider0 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=4 mult=3 m=3 $ sets the quarter step
xswitch0 plate0 bit0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xkeeper0 vdd bit0_n plate0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1
xcap1 node plate1 sky130_fd_pr__cap_mim_m3_1 w=2 l=4 mult=2 m=2
xdivider1 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=4 mult=6 m=6 $ sets the half step
xswitch1 plate1 bit1 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xkeeper1 vdd bit1_n plate1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bits 2 to 5
xcap2 node plate2 sky130_fd_pr__cap_mim_m3_1 w=2 l=4
xswitch2 plate2 bit2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um a unit
xkeeper2 plate2 bit2_n node vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap3 node plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=4 mult=2 m=2
xswitch3 plate3 bit3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xkeeper3 plate3 bit3_n node vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap4 node plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=4 mult=4 m=4
xswitch4 plate4 bit4 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xkeeper4 plate4 bit4_n node vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap5 node plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=4 mult=8 m=8
xswitch5 plate5 bit5 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xkeeper5 plate5 bit5_n node vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt ring_tap in out vdd vss
xn1 stage1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same small load on every ring node
xp1 stage1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn3 out stage2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp3 out stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
.ends

.subckt ring vdd vss vctrl ibias_ring band5 band4 band3 band2 band1 band0 inj out_div out_pre out_buf vbp vbn ring1 ring2 ring3

* starving bias
* The tuning current is split between the diode at ibias_ring, which feeds both starving lines, and
* vbp, which feeds the pfet line alone. The ring follows the nfet line, whose gain d ln f / d ln I is
* 0.30 at ss_125c_1v71 and 0.67 at ff_m40c_1v89, and the pfet line hardly moves it. The split is set
* for the gain limit at every corner, which leaves the fine range at 6.5 % at ss_125c_1v71.
xdiode ibias_ring ibias_ring vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 20 uA from the bias block
xtune ibias_ring vctrl degen vss sky130_fd_pr__nfet_01v8 w=0.84 l=2.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.75 uA at vctrl = 0.9 V and 6 uA at 1.3 V (tt_27c_1v80), times 4 in the mirror
xtunep vbp vctrl degen vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ holds degen at about 0.17 V at the preset, which degenerates xtune
xdegen degen vss vss sky130_fd_pr__res_high_po w=0.35 l=4.8 $ shared by both tuning nfets
xmirror vbn ibias_ring vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 4x, so the bias lines settle within 4 ns
xdioden vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 2.5x starving current against the extracted node
xmirrorn vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ short of the nfet line by the pfet tuning current at the preset
xdiodep vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.5 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ vbp at 0.24 to 0.39 V, against 0.14 to 0.22 V with 4.2 um, which narrows the spread over corners

* ring
xstage1 ring3 ring1 vdd vss vbp vbn ring_stage
xstage2 ring1 ring2 vdd vss vbp vbn ring_stage
xstage3 ring2 ring3 vdd vss vbp vbn ring_stage

* band bit buffers
xbuffer5n bit5_n band5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer5p bit5_n band5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver5n bit5 bit5_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver5p bit5 bit5_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer4n bit4_n band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer4p bit4_n band4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver4n bit4 bit4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver4p bit4 bit4_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer3n bit3_n band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer3p bit3_n band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver3n bit3 bit3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver3p bit3 bit3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer2n bit2_n band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer2p bit2_n band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver2n bit2 bit2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver2p bit2 bit2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer1n bit1_n band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer1p bit1_n band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver1n bit1 bit1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver1p bit1 bit1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer0n bit0_n band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer0p bit0_n band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver0n bit0 bit0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver0p bit0 bit0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* band banks
xbank1 ring1 vdd vss bit5 bit4 bit3 bit2 bit1 bit0 bit5_n bit4_n bit3_n bit2_n bit1_n bit0_n ring_bank
xbank2 ring2 vdd vss bit5 bit4 bit3 bit2 bit1 bit0 bit5_n bit4_n bit3_n bit2_n bit1_n bit0_n ring_bank
xbank3 ring3 vdd vss bit5 bit4 bit3 bit2 bit1 bit0 bit5_n bit4_n bit3_n bit2_n bit1_n bit0_n ring_bank

* injection switch and its dummies
xinject ring1 inj vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three fingers against the drawn node's 241 fF
xdummy2 ring2 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy3 ring3 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* taps
* out_div rises when the injected node falls, so the divider counts the edge that the switch pulls.
xtap1 ring1 out_div vdd vss ring_tap
xtap2 ring2 out_pre vdd vss ring_tap
xtap3 ring3 out_buf vdd vss ring_tap
.ends
