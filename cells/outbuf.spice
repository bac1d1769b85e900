.subckt outbuf vdd vss in out

* The input stage is skewed p-heavy and the second stage's pfet is sized so that the chain's own
* duty shift stays within 1.2 % at every corner and crossing run.

* input stage
xn1 stage1 in vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98   $ lighter than the ring's tap, so the tap keeps its edge
xp1 stage1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ p/n 2.9, skewed to trim duty

* second stage
xn2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ taper 2.9 from the input stage
xp2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16   $ p/n 2.5, trims the chain's duty shift

* third stage
xn3 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96   $ taper 4.8, pulls the driver's pfet gate down fast
xp3 stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=19.2 l=0.15 nf=6 ad=2.784 as=3.712 pd=20.94 ps=27.92   $ taper 5.3 into the driver's gate

* spine driver
* The driver's gate takes most of the power that the buffer spends beside its load, so the driver
* is only as wide as the edges need. The pfet is sized for ss at -40 C and the nfet for ss at 125 C.
xn4 out stage3 vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 nf=12 ad=6.09 as=7.105 pd=45.48 ps=53.06   $ fall 20-80 near 85 ps at ss_125c_1v71 into 0.5 pF and the 252 fF spine wire
xp4 out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=0.15 nf=32 ad=16.24 as=17.25 pd=121.3 ps=128.9   $ rise 20-80 near 85 ps at ss and -40 C into the same load

* wire estimates
cw_in in vss 4f   $ 20 um from the ring's tap
cw_stage1 stage1 vss 2f   $ 10 um
cw_stage2 stage2 vss 3f   $ 15 um
cw_stage3 stage3 vss 8f   $ 40 um across the driver's gates
cw_out out vss 6f   $ 30 um of drain strap to the via stack
.ends
