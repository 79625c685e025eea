* Vector modulator downmixer
* Written by tools/vm_cells.py; edit that and run make cells.
.include lo_driver.spice
.include vm_dac.spice

.subckt vm vdd vss vcm rep lo0 lo90 lo180 lo270 a_sign a4 a3 a2 a1 a0 b_sign b4 b3 b2 b1 b0 sum_i_p sum_i_n sum_q_p sum_q_n

* drive the mixer gates, one driver a finger
Xdrive0a vdd vss lo0 gate0a lo_driver
Xdrive0b vdd vss lo0 gate0b lo_driver
Xdrive90a vdd vss lo90 gate90a lo_driver
Xdrive90b vdd vss lo90 gate90b lo_driver
Xdrive180a vdd vss lo180 gate180a lo_driver
Xdrive180b vdd vss lo180 gate180b lo_driver
Xdrive270a vdd vss lo270 gate270a lo_driver
Xdrive270b vdd vss lo270 gate270b lo_driver

* mixer switches, Ron about 6.25 ohm at vcm
Xswitch0a rep gate0a i_vm_p vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
Xswitch0b rep gate0b i_vm_p vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
Xswitch90a rep gate90a q_vm_p vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
Xswitch90b rep gate90b q_vm_p vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
Xswitch180a rep gate180a i_vm_n vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
Xswitch180b rep gate180b i_vm_n vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
Xswitch270a rep gate270a q_vm_n vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
Xswitch270b rep gate270b q_vm_n vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6

* invert code a
Xinv_a_sign_p a_sign_b a_sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv_a_sign_n a_sign_b a_sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_a4_p a4_b a4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv_a4_n a4_b a4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_a3_p a3_b a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv_a3_n a3_b a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_a2_p a2_b a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv_a2_n a2_b a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_a1_p a1_b a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv_a1_n a1_b a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_a0_p a0_b a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv_a0_n a0_b a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decode code a into slice enables
Xnor_a_pos4_p1 a_pos4_mid a4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_a_pos4_p2 a_pos4 a_sign a_pos4_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_a_pos4_n1 a_pos4 a4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_a_pos4_n2 a_pos4 a_sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_a_neg4_p1 a_neg4_mid a4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_a_neg4_p2 a_neg4 a_sign_b a_neg4_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_a_neg4_n1 a_neg4 a4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_a_neg4_n2 a_neg4 a_sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_a_pos3_p1 a_pos3_mid a3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_a_pos3_p2 a_pos3 a_sign a_pos3_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_a_pos3_n1 a_pos3 a3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_a_pos3_n2 a_pos3 a_sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_a_neg3_p1 a_neg3_mid a3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_a_neg3_p2 a_neg3 a_sign_b a_neg3_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_a_neg3_n1 a_neg3 a3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_a_neg3_n2 a_neg3 a_sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_a_pos2_p1 a_pos2_mid a2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_a_pos2_p2 a_pos2 a_sign a_pos2_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_a_pos2_n1 a_pos2 a2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_a_pos2_n2 a_pos2 a_sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_a_neg2_p1 a_neg2_mid a2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_a_neg2_p2 a_neg2 a_sign_b a_neg2_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_a_neg2_n1 a_neg2 a2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_a_neg2_n2 a_neg2 a_sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_a_pos1_p1 a_pos1_mid a1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_a_pos1_p2 a_pos1 a_sign a_pos1_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_a_pos1_n1 a_pos1 a1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_a_pos1_n2 a_pos1 a_sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_a_neg1_p1 a_neg1_mid a1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_a_neg1_p2 a_neg1 a_sign_b a_neg1_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_a_neg1_n1 a_neg1 a1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_a_neg1_n2 a_neg1 a_sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_a_pos0_p1 a_pos0_mid a0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_a_pos0_p2 a_pos0 a_sign a_pos0_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_a_pos0_n1 a_pos0 a0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_a_pos0_n2 a_pos0 a_sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_a_neg0_p1 a_neg0_mid a0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_a_neg0_p2 a_neg0 a_sign_b a_neg0_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_a_neg0_n1 a_neg0 a0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_a_neg0_n2 a_neg0 a_sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* invert code b
Xinv_b_sign_p b_sign_b b_sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv_b_sign_n b_sign_b b_sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_b4_p b4_b b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv_b4_n b4_b b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_b3_p b3_b b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv_b3_n b3_b b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_b2_p b2_b b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv_b2_n b2_b b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_b1_p b1_b b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv_b1_n b1_b b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_b0_p b0_b b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv_b0_n b0_b b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decode code b into slice enables
Xnor_b_pos4_p1 b_pos4_mid b4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_b_pos4_p2 b_pos4 b_sign b_pos4_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_b_pos4_n1 b_pos4 b4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_b_pos4_n2 b_pos4 b_sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_b_neg4_p1 b_neg4_mid b4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_b_neg4_p2 b_neg4 b_sign_b b_neg4_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_b_neg4_n1 b_neg4 b4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_b_neg4_n2 b_neg4 b_sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_b_pos3_p1 b_pos3_mid b3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_b_pos3_p2 b_pos3 b_sign b_pos3_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_b_pos3_n1 b_pos3 b3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_b_pos3_n2 b_pos3 b_sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_b_neg3_p1 b_neg3_mid b3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_b_neg3_p2 b_neg3 b_sign_b b_neg3_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_b_neg3_n1 b_neg3 b3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_b_neg3_n2 b_neg3 b_sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_b_pos2_p1 b_pos2_mid b2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_b_pos2_p2 b_pos2 b_sign b_pos2_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_b_pos2_n1 b_pos2 b2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_b_pos2_n2 b_pos2 b_sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_b_neg2_p1 b_neg2_mid b2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_b_neg2_p2 b_neg2 b_sign_b b_neg2_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_b_neg2_n1 b_neg2 b2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_b_neg2_n2 b_neg2 b_sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_b_pos1_p1 b_pos1_mid b1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_b_pos1_p2 b_pos1 b_sign b_pos1_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_b_pos1_n1 b_pos1 b1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_b_pos1_n2 b_pos1 b_sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_b_neg1_p1 b_neg1_mid b1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_b_neg1_p2 b_neg1 b_sign_b b_neg1_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_b_neg1_n1 b_neg1 b1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_b_neg1_n2 b_neg1 b_sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_b_pos0_p1 b_pos0_mid b0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_b_pos0_p2 b_pos0 b_sign b_pos0_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_b_pos0_n1 b_pos0 b0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_b_pos0_n2 b_pos0 b_sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_b_neg0_p1 b_neg0_mid b0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_b_neg0_p2 b_neg0 b_sign_b b_neg0_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor_b_neg0_n1 b_neg0 b0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_b_neg0_n2 b_neg0 b_sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* weight I_vm and Q_vm by a + jb
* The Q_vm to TIA I DAC has its sum ports swapped, so that code b acts there as -b.
Xdac_ii vdd vss i_vm_p i_vm_n sum_i_p sum_i_n dump a_pos4 a_pos3 a_pos2 a_pos1 a_pos0 a_neg4 a_neg3 a_neg2 a_neg1 a_neg0 a4_b a3_b a2_b a1_b a0_b vm_dac
Xdac_qi vdd vss q_vm_p q_vm_n sum_i_n sum_i_p dump b_pos4 b_pos3 b_pos2 b_pos1 b_pos0 b_neg4 b_neg3 b_neg2 b_neg1 b_neg0 b4_b b3_b b2_b b1_b b0_b vm_dac
Xdac_iq vdd vss i_vm_p i_vm_n sum_q_p sum_q_n dump b_pos4 b_pos3 b_pos2 b_pos1 b_pos0 b_neg4 b_neg3 b_neg2 b_neg1 b_neg0 b4_b b3_b b2_b b1_b b0_b vm_dac
Xdac_qq vdd vss q_vm_p q_vm_n sum_q_p sum_q_n dump a_pos4 a_pos3 a_pos2 a_pos1 a_pos0 a_neg4 a_neg3 a_neg2 a_neg1 a_neg0 a4_b a3_b a2_b a1_b a0_b vm_dac

* quiet node of the off slices at vcm
Xdump vss vcm dump vm_dump

* wire-load estimates
Cwire_rep rep vss 50f
Cwire_i_vm_p i_vm_p vss 50f
Cwire_q_vm_p q_vm_p vss 50f
Cwire_i_vm_n i_vm_n vss 50f
Cwire_q_vm_n q_vm_n vss 50f
Cwire_sum_i_p sum_i_p vss 100f
Cwire_sum_i_n sum_i_n vss 100f
Cwire_sum_q_p sum_q_p vss 100f
Cwire_sum_q_n sum_q_n vss 100f

.ends vm
