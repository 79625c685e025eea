* Binary resistor DAC of the vector modulator
* Written by tools/vm_cells.py; edit that and run make cells.
.subckt vm_dac vdd vss vm_p vm_n sum_p sum_n pos4 pos3 pos2 pos1 pos0 neg4 neg3 neg2 neg1 neg0

* Each slice has its own straight and crossed switch, so no switch resistance is
* shared between slices. A slice with both enables low is left open at the sum end.

* slice 1 of the p half
* unit about 4.0 kohm with heads at tt
XRp0_0 vm_p tap_p0 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
* 10 um per unit weight, Ron about 3% of the slice at vcm
XSp0_straight tap_p0 pos0 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSp0_crossed tap_p0 neg0 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* slice 2 of the p half
XRp1_0 vm_p tap_p1 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRp1_1 vm_p tap_p1 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XSp1_straight tap_p1 pos1 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSp1_crossed tap_p1 neg1 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* slice 4 of the p half
XRp2_0 vm_p tap_p2 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRp2_1 vm_p tap_p2 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRp2_2 vm_p tap_p2 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRp2_3 vm_p tap_p2 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XSp2_straight tap_p2 pos2 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XSp2_crossed tap_p2 neg2 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* slice 8 of the p half
XRp3_0 vm_p tap_p3 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRp3_1 vm_p tap_p3 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRp3_2 vm_p tap_p3 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRp3_3 vm_p tap_p3 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRp3_4 vm_p tap_p3 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRp3_5 vm_p tap_p3 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRp3_6 vm_p tap_p3 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRp3_7 vm_p tap_p3 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XSp3_straight tap_p3 pos3 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6
XSp3_crossed tap_p3 neg3 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6

* slice 16 of the p half
XRp4_0 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRp4_1 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRp4_2 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRp4_3 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRp4_4 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRp4_5 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRp4_6 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRp4_7 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRp4_8 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRp4_9 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRp4_10 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRp4_11 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRp4_12 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRp4_13 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRp4_14 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRp4_15 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XSp4_straight tap_p4 pos4 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 ad=46.4 as=46.4 pd=320.6 ps=320.6
XSp4_crossed tap_p4 neg4 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 ad=46.4 as=46.4 pd=320.6 ps=320.6

* slice 1 of the n half
XRn0_0 vm_n tap_n0 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XSn0_straight tap_n0 pos0 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSn0_crossed tap_n0 neg0 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* slice 2 of the n half
XRn1_0 vm_n tap_n1 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRn1_1 vm_n tap_n1 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XSn1_straight tap_n1 pos1 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSn1_crossed tap_n1 neg1 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* slice 4 of the n half
XRn2_0 vm_n tap_n2 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRn2_1 vm_n tap_n2 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRn2_2 vm_n tap_n2 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRn2_3 vm_n tap_n2 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XSn2_straight tap_n2 pos2 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XSn2_crossed tap_n2 neg2 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* slice 8 of the n half
XRn3_0 vm_n tap_n3 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRn3_1 vm_n tap_n3 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRn3_2 vm_n tap_n3 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRn3_3 vm_n tap_n3 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRn3_4 vm_n tap_n3 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRn3_5 vm_n tap_n3 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRn3_6 vm_n tap_n3 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRn3_7 vm_n tap_n3 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XSn3_straight tap_n3 pos3 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6
XSn3_crossed tap_n3 neg3 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6

* slice 16 of the n half
XRn4_0 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRn4_1 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRn4_2 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRn4_3 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRn4_4 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRn4_5 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRn4_6 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRn4_7 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRn4_8 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRn4_9 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRn4_10 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRn4_11 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRn4_12 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRn4_13 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRn4_14 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XRn4_15 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=7.4
XSn4_straight tap_n4 pos4 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 ad=46.4 as=46.4 pd=320.6 ps=320.6
XSn4_crossed tap_n4 neg4 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 ad=46.4 as=46.4 pd=320.6 ps=320.6

.ends vm_dac
