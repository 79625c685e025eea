* delmix receive channel
.include bias.spice
.include rx_path.spice
.include vm.spice

.subckt delmix vdd vss rf rep lo0 lo90 lo180 lo270
+ a_sign a4 a3 a2 a1 a0 b_sign b4 b3 b2 b1 b0
+ out_i_p out_i_n out_q_p out_q_n

* bias and common mode
xbias vdd vss ibias_i ibias_q vcm bias

* receive paths, I on lo0/lo180 and Q on lo90/lo270
xrx_i vdd vss rf lo0 lo180 sum_i_p sum_i_n out_i_p out_i_n out_i_p out_i_n vcm ibias_i rx_path
xrx_q vdd vss rf lo90 lo270 sum_q_p sum_q_n out_q_p out_q_n out_q_p out_q_n vcm ibias_q rx_path

* vector modulator into the virtual grounds
xvm vdd vss vcm rep lo0 lo90 lo180 lo270 a_sign a4 a3 a2 a1 a0 b_sign b4 b3 b2 b1 b0
+ sum_i_p sum_i_n sum_q_p sum_q_n vm

* wire-load estimates between the blocks
* rf fans out to four switches about 150 um apart
cw_rf rf vss 120f
* vm to each virtual ground, about 100 um
cw_sum_i_p sum_i_p vss 20f
cw_sum_i_n sum_i_n vss 20f
cw_sum_q_p sum_q_p vss 20f
cw_sum_q_n sum_q_n vss 20f
* bias lines run about 300 um to each TIA
cw_ibias_i ibias_i vss 40f
cw_ibias_q ibias_q vss 40f
cw_vcm vcm vss 60f
* outputs to the pads
cw_out_i_p out_i_p vss 30f
cw_out_i_n out_i_n vss 30f
cw_out_q_p out_q_p vss 30f
cw_out_q_n out_q_n vss 30f
.ends delmix
