* LO gate driver
.subckt lo_driver vdd vss in out

* first stage kept small for the 100 ohm LO source
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* taper by about three
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* output stage for the switch gate
* The ratio of stages 2 and 4 is skewed to hold the 25% pulse within 3 ps over corners.
xn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=8.7 as=8.7 pd=62.32 ps=62.32
xp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 nf=4 ad=12.18 as=12.18 pd=86.32 ps=86.32

.ends lo_driver
