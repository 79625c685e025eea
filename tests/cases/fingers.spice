* three-finger pair half, a shorted dummy and a capacitor, as Magic writes them
.subckt rx_path vdd vss rf lo_p lo_n sum_p sum_n out_p out_n fb_p fb_n vcm ibias
X0 x_p sum_p tail tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=687.3 ps=4.87746k w=10 l=0.5
X1 tail sum_p x_p tail sky130_fd_pr__pfet_01v8_lvt ad=0 pd=0 as=2.9 ps=20.58 w=10 l=0.5
X2 x_p sum_p tail tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=0 ps=0 w=10 l=0.5
X3 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X4 sum_p vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 sum_p vss 1.5f
.ends
