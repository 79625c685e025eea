* delmix bias
.subckt bias vdd vss ibias_i ibias_q vcm

* set the core current
XM1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 pg ng rs vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ four fingers of XM1
XRS rs vss vss sky130_fd_pr__res_high_po w=1.41 l=15.6 $ about 3.9 kohm for 25 uA at tt

* mirror back to ng
XM3 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt for headroom at ss
XM4 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* decouple the bias lines
XCN ng vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCP vdd pg sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* kick a dead core
XMKP kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ under 1 uA pull-up
XMKN kick ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSU pg kick ng vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink the ota bias
XMI ibias_i ng vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ two fingers of XM1, 50 uA
XMQ ibias_q ng vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ two fingers of XM1, 50 uA

* divide down to vcm
XRT1 vdd top vss sky130_fd_pr__res_high_po w=0.69 l=94 $ about 45 kohm unit, 30 kohm Thevenin
XRT2 top vcm vss sky130_fd_pr__res_high_po w=0.69 l=94
XRB vcm vss vss sky130_fd_pr__res_high_po w=0.69 l=94
XCV vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2

.ends bias
