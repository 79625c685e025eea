* LO gate driver
.subckt lo_driver vdd vss in out

* Stages 1 to 3 pass the 1 GHz 25% pulse at ss 85 C with 40 fF of wiring on
* each inner node. At half these widths, the 20 to 25 fF that the layout puts
* there shrank the pulse until the switch gate no longer reached vdd.

* first stage, 6 um of gate, a 1 ps load on the 100 ohm LO source
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* taper by about three
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16

xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

* output stage for the switch gate
* The p to n ratios of stages 2 and 4, below those of stages 1 and 3, hold the
* 1 ns LO's 25% pulse at 238 to 247 ps over corners, 236 to 256 ps with 20 fF
* of wiring on each inner node.
xn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=8.7 as=8.7 pd=62.32 ps=62.32
xp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 nf=4 ad=12.18 as=12.18 pd=86.32 ps=86.32

.ends lo_driver
