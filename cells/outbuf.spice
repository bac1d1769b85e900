.subckt outbuf vdd vss in out

* The first two stages are skewed to delay the spine's rising edge by as much as the driver's
* fast pfet advances it, so the chain alone moves the duty cycle by less than 1 %.

* input stage
xn1 stage1 in vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98   $ lighter than the ring's tap, so the tap keeps its edge
xp1 stage1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ p/n 2.9, skewed to trim duty

* second stage
xn2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ taper 2.9
xp2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56   $ p/n 2.1, skewed to trim duty

* third stage
xn3 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16   $ strong pull-down, it turns the driver's pfet on
xp3 stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=4 ad=1.885 as=2.827 pd=14.16 ps=21.24   $ taper 2.8 into the driver's gate

* spine driver
* The driver is as narrow as the edges allow because charging its gate takes most of the 0.6 mW
* that the buffer spends beside the load at typical. The pfet is sized for ss at -40 C and the
* nfet for ss at 125 C.
xn4 out stage3 vss vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=8 ad=3.77 as=4.712 pd=28.32 ps=35.4   $ fall 20-80 under 100 ps into 0.6 pF
xp4 out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=74 l=0.15 nf=22 ad=10.73 as=11.71 pd=80.38 ps=87.69   $ rise 20-80 under 100 ps into 0.6 pF

* wire estimates
cw_in in vss 4f   $ wire estimate, 20 um from the ring's tap
cw_stage1 stage1 vss 2f   $ wire estimate, 10 um
cw_stage2 stage2 vss 3f   $ wire estimate, 15 um
cw_stage3 stage3 vss 6f   $ wire estimate, 30 um across the driver's fingers
cw_out out vss 4f   $ wire estimate, 20 um strap to the spine
.ends
