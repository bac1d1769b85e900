.subckt ring_stage in out vdd vss vbp vbn
xstarvep top vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=105 l=0.35 nf=12 ad=15.23 as=17.76 pd=108.5 ps=126.6 $ low threshold like its diode, short so that the gate load keeps the line above 15 MHz
xp out in top vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ twice the old inverter, less gate load on the node than three times
xn out in bottom vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ twice the old inverter
xstarven bottom vbn vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.35 nf=8 ad=6.09 as=7.612 pd=44.32 ps=55.4 $ sets the falling edge
.ends

* Every unit is a 2 um x 4.2 um MIM from the node to its own plate, with its own switch and keeper
* drawn at the plate, so that every unit carries the same small stray capacitance and the bits weigh
* 1, 2, 4 and 8 units. An off unit's keeper conducts while the node is low, so its plate swings from
* 0 V to about 1.6 V and never below ground.
.subckt ring_unit node vss bit bit_n
xcap node plate sky130_fd_pr__cap_mim_m3_1 w=2 l=4.2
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

.subckt ring vdd vss vctrl vpreset ibias_ring ibias_tune band5 band4 band3 band2 band1 band0 inj out_div out_pre out_buf vbp vbn ring1 ring2 ring3

* starving bias
* vbp and vbn are held by the starving devices' own gates, about 1 pf and 0.4 pf. the tuning current
* passes through both lines, and a decoupling capacitor there put a pole of about 3 mhz into the path
* from vctrl to the frequency, close to the loop's crossover. the lines run at several times the diode
* current at ibias_ring, so that they settle fast without more current from the bias block.
* the starving devices sit in triode for much of each edge, so a stage runs faster as its supply rises.
* two sinks take a current that rises with the supply off the nfet line: xsupply cancels more when cold
* and xsupplycopy more when hot, which matches the stages' larger step when cold. the long line devices
* keep the lines from following the supply through their own channel-length modulation.
xdiode ibias_ring ibias_ring vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.6 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ring current less the preset side's tuning current; at l = 1 um the line pole fell to about 10 mhz
xcopy vbn ibias_ring vdd vdd sky130_fd_pr__pfet_01v8 w=7.55 l=0.6 nf=2 ad=1.095 as=2.19 pd=8.13 ps=16.26 $ 4.5x, of which the supply sinks take about a third
xdioden vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.37 l=1 ad=0.9773 as=0.9773 pd=7.32 ps=7.32
xmirrorn vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.37 l=1 ad=0.9773 as=0.9773 pd=7.32 ps=7.32 $ 1:1, so both edges carry the same current
xdiodep vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.4 l=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ low threshold, so that xmirrorn stays in saturation at ss, -40 c and 1.71 v
xsupply vbn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.77 l=8.5 ad=0.2233 as=0.2233 pd=2.12 ps=2.12 $ long, so that its current follows (vdd - vt) squared, and falls when hot
xsupplyres vdd supply_diode vss sky130_fd_pr__res_high_po w=0.35 l=127 $ about 124 kohm, (vdd - vgs)/r rises when hot
xsupplydiode supply_diode supply_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsupplycopy vbn supply_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tuning pair
* the vctrl side's drain goes to vdd and the preset side's current is taken off the ring current, because
* the diode node sits too low for a drain. the resistor between the sources degenerates the pair without
* standing in series with the tail sinks, which keeps them in saturation at vctrl 0.5 and 1.3 v.
xtune vdd vctrl source_tune vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ low threshold and wide, so the tail sinks keep their headroom
xpreset preset_drain vpreset source_preset vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xdegen source_tune source_preset vss sky130_fd_pr__res_high_po w=0.35 l=248 $ about 240 kohm, not finished steering at 0.5 or 1.3 V, against the gain that the sinks add
xpresetdiode preset_drain preset_drain vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for the preset side's drain headroom at ss_m40c_1v71
xpresetcopy ibias_ring preset_drain vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ takes the preset side's current off xdiode

* tail, two sinks of half ibias_tune
xtaildiode ibias_tune ibias_tune vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailcopy tail_gate ibias_tune vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailreference tail_gate tail_gate vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ weak inversion, vdsat under 0.09 V
xsinktune source_tune tail_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsinkpreset source_preset tail_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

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
