* Binary resistor DAC of the vector modulator
* Written by tools/vm_cells.py; edit that and run make cells.
.subckt vm_dac vdd vss vm_p vm_n sum_p sum_n dump pos4 pos3 pos2 pos1 pos0 neg4 neg3 neg2 neg1 neg0 off4 off3 off2 off1 off0

* Each slice has its own straight, crossed and dump switch, so no switch resistance
* is shared between slices. A slice that is off goes to the dump node, so every
* code leaves the VM node the same load.

* hold the VM nodes between their LO pulses, about 12.5 pF a DAC
* The TIAs charge these at start-up through the slices, which is what bounds them.
XChold_p vm_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=7
XChold_n vm_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=7

* slice 1 of the p half
* unit about 5.1 kohm with heads at tt
XRp0_0 vm_p tap_p0 vss sky130_fd_pr__res_high_po w=0.69 l=10
* 8 um per unit weight, Ron about 3% of the slice at vcm
XSp0_straight tap_p0 pos0 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSp0_crossed tap_p0 neg0 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSp0_dump tap_p0 off0 dump vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* slice 2 of the p half
XRp1_0 vm_p tap_p1 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRp1_1 vm_p tap_p1 vss sky130_fd_pr__res_high_po w=0.69 l=10
XSp1_straight tap_p1 pos1 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSp1_crossed tap_p1 neg1 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSp1_dump tap_p1 off1 dump vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* slice 4 of the p half
XRp2_0 vm_p tap_p2 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRp2_1 vm_p tap_p2 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRp2_2 vm_p tap_p2 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRp2_3 vm_p tap_p2 vss sky130_fd_pr__res_high_po w=0.69 l=10
XSp2_straight tap_p2 pos2 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XSp2_crossed tap_p2 neg2 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XSp2_dump tap_p2 off2 dump vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* slice 8 of the p half
XRp3_0 vm_p tap_p3 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRp3_1 vm_p tap_p3 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRp3_2 vm_p tap_p3 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRp3_3 vm_p tap_p3 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRp3_4 vm_p tap_p3 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRp3_5 vm_p tap_p3 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRp3_6 vm_p tap_p3 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRp3_7 vm_p tap_p3 vss sky130_fd_pr__res_high_po w=0.69 l=10
XSp3_straight tap_p3 pos3 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 ad=18.56 as=18.56 pd=128.6 ps=128.6
XSp3_crossed tap_p3 neg3 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 ad=18.56 as=18.56 pd=128.6 ps=128.6
XSp3_dump tap_p3 off3 dump vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 ad=18.56 as=18.56 pd=128.6 ps=128.6

* slice 16 of the p half
XRp4_0 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRp4_1 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRp4_2 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRp4_3 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRp4_4 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRp4_5 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRp4_6 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRp4_7 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRp4_8 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRp4_9 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRp4_10 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRp4_11 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRp4_12 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRp4_13 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRp4_14 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRp4_15 vm_p tap_p4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XSp4_straight tap_p4 pos4 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 ad=37.12 as=37.12 pd=256.6 ps=256.6
XSp4_crossed tap_p4 neg4 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 ad=37.12 as=37.12 pd=256.6 ps=256.6
XSp4_dump tap_p4 off4 dump vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 ad=37.12 as=37.12 pd=256.6 ps=256.6

* slice 1 of the n half
XRn0_0 vm_n tap_n0 vss sky130_fd_pr__res_high_po w=0.69 l=10
XSn0_straight tap_n0 pos0 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSn0_crossed tap_n0 neg0 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSn0_dump tap_n0 off0 dump vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* slice 2 of the n half
XRn1_0 vm_n tap_n1 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRn1_1 vm_n tap_n1 vss sky130_fd_pr__res_high_po w=0.69 l=10
XSn1_straight tap_n1 pos1 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSn1_crossed tap_n1 neg1 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSn1_dump tap_n1 off1 dump vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* slice 4 of the n half
XRn2_0 vm_n tap_n2 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRn2_1 vm_n tap_n2 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRn2_2 vm_n tap_n2 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRn2_3 vm_n tap_n2 vss sky130_fd_pr__res_high_po w=0.69 l=10
XSn2_straight tap_n2 pos2 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XSn2_crossed tap_n2 neg2 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XSn2_dump tap_n2 off2 dump vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* slice 8 of the n half
XRn3_0 vm_n tap_n3 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRn3_1 vm_n tap_n3 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRn3_2 vm_n tap_n3 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRn3_3 vm_n tap_n3 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRn3_4 vm_n tap_n3 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRn3_5 vm_n tap_n3 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRn3_6 vm_n tap_n3 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRn3_7 vm_n tap_n3 vss sky130_fd_pr__res_high_po w=0.69 l=10
XSn3_straight tap_n3 pos3 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 ad=18.56 as=18.56 pd=128.6 ps=128.6
XSn3_crossed tap_n3 neg3 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 ad=18.56 as=18.56 pd=128.6 ps=128.6
XSn3_dump tap_n3 off3 dump vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 ad=18.56 as=18.56 pd=128.6 ps=128.6

* slice 16 of the n half
XRn4_0 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRn4_1 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRn4_2 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRn4_3 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRn4_4 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRn4_5 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRn4_6 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRn4_7 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRn4_8 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRn4_9 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRn4_10 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRn4_11 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRn4_12 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRn4_13 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRn4_14 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XRn4_15 vm_n tap_n4 vss sky130_fd_pr__res_high_po w=0.69 l=10
XSn4_straight tap_n4 pos4 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 ad=37.12 as=37.12 pd=256.6 ps=256.6
XSn4_crossed tap_n4 neg4 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 ad=37.12 as=37.12 pd=256.6 ps=256.6
XSn4_dump tap_n4 off4 dump vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 ad=37.12 as=37.12 pd=256.6 ps=256.6

.ends vm_dac

* Quiet node for the off slices of the vector modulator
* Written by tools/vm_cells.py; edit that and run make cells.
.subckt vm_dump vss vcm dump

* The off slices carry the ripple of the held VM nodes, so the node has its own
* decoupling.
* No DC current flows in the filter, so the node sits at vcm. The filter is long
* because vcm comes from a 30 kohm divider: the virtual grounds charge the node
* through the slices at start-up, and a shorter filter held vcm low meanwhile.
XRfilter vcm dump vss sky130_fd_pr__res_high_po w=0.35 l=2000
XCdecouple dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
.ends vm_dump
