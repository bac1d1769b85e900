.subckt ring_stage in out vdd vss vbp vbn
xstarvep top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=168 l=0.5 nf=28 ad=24.36 as=26.1 pd=176.12 ps=188.7 $ 20x its diode, wide for band 0 at ss_125c_1v71, l=0.5 for flicker
xp out in top vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ doubled, which lifts band 0 at ss_125c_1v71 more than band 63 at ff_m40c_1v89
xn out in bottom vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xstarven bottom vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 20x its diode
.ends

* Every unit is a 2 um x 4 um MIM from the node to its own plate, with its own switch and keeper
* drawn at the plate, so that every unit carries the same small stray capacitance and the bits weigh
* 1, 2, 4 and 8 units. An off unit's keeper conducts while the node is low, so its plate swings from
* 0 V to about 1.6 V and never below ground.
.subckt ring_unit node vss bit bit_n
xcap node plate sky130_fd_pr__cap_mim_m3_1 w=2 l=4
xswitch plate bit vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkeeper plate bit_n node vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* Bit 1 is a unit of the kit's smallest MIM (2 um x 2 um), which with its plate's stray weighs half a
* unit. Bit 0 divides that MIM against another to vss, for a quarter unit. Its off plate swings only
* about 0.8 V, so its keeper lifts it from vdd to about vdd - vt, where it stays above ground. The two
* cells leave about 8 fF on the node in every code, and together weigh about three quarters of a unit,
* so that mismatch cannot reverse the step from code x11 to the next x00.
.subckt ring_bank node vdd vss bit5 bit4 bit3 bit2 bit1 bit0 bit5_n bit4_n bit3_n bit2_n bit1_n bit0_n

* bit 0
xcap0 node plate0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdivider0 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xswitch0 plate0 bit0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkeeper0 vdd bit0_n plate0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1
xcap1 node plate1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xswitch1 plate1 bit1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkeeper1 plate1 bit1_n node vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2
xunit2_0 node vss bit2 bit2_n ring_unit

* bit 3
xunit3_0 node vss bit3 bit3_n ring_unit
xunit3_1 node vss bit3 bit3_n ring_unit

* bit 4
xunit4_0 node vss bit4 bit4_n ring_unit
xunit4_1 node vss bit4 bit4_n ring_unit
xunit4_2 node vss bit4 bit4_n ring_unit
xunit4_3 node vss bit4 bit4_n ring_unit

* bit 5
xunit5_0 node vss bit5 bit5_n ring_unit
xunit5_1 node vss bit5 bit5_n ring_unit
xunit5_2 node vss bit5 bit5_n ring_unit
xunit5_3 node vss bit5 bit5_n ring_unit
xunit5_4 node vss bit5 bit5_n ring_unit
xunit5_5 node vss bit5 bit5_n ring_unit
xunit5_6 node vss bit5 bit5_n ring_unit
xunit5_7 node vss bit5 bit5_n ring_unit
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
