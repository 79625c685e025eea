* delmix DSB noise figure on the linear equivalent
.include ../cells/delmix.spice
.include ../cells/vm_dac.spice
.include board.spice

* Linear equivalent after Soer et al., "Unified Frequency-Domain Analysis
* of Switched-Series-RC Passive Mixers and Samplers".  A 25% switch from a
* source R into a held node C delivers, per LO period T, the charge of an
* exponential window w(t) = exp(-(Ton - t)/RC)/R over its on-time.  At
* baseband that is a conductance G = C (1 - exp(-x))/T, x = Ton/(R C),
* carrying the noise of R weighted by (1/T) int w^2, which is the thermal
* noise of G times k = (1 + exp(-x))/2.  So each sum node gets a noisy
* branch of conductance k G (the source and an on-state switch of the same
* share, in series) and a noiseless branch of (1 - k) G.  Current mode
* (x -> 0) gives the familiar 4 (Rs + Rsw) per node.  The VM nodes are
* resistive, held through the slices by C_BB, so they take the current-mode
* limit.  The source's own noise at the LO fundamental is its windowed
* noise over the folding factor, which the post script computes from the
* same x.

.param flo=1g duty=0.25
* receive switch and C_BB as drawn in rx_path, switch resistance at tt
.param rsource=50 rswitch=9 wswitch=140 cbb=28.8p
* VM switch of vm
.param rswitch_vm=12.5 wswitch_vm=100
.param ton={duty/flo} rpath={rsource + rswitch} x={ton/(rpath*cbb)}
.param gwin={cbb*(1 - exp(-x))*flo} kwin={(1 + exp(-x))/2}
.param rnoisy={1/(kwin*gwin)} rquiet={1/((1 - kwin)*gwin)}
.param wscale={rpath/rnoisy}
.csparam flo={flo}
.csparam x={x}
.csparam duty={duty}

* switch widths of the equivalents
.param wsw={wswitch*wscale} wsw_vm={wswitch_vm*duty}

* supply, stopped LO, bias and both TIAs
vdd vdd 0 {vdd}
xbias vdd 0 ibias_i ibias_q vcm bias
xrx_i vdd 0 rf 0 0 sum_i_p sum_i_n out_i_p out_i_n out_i_p out_i_n vcm ibias_i rx_path
xrx_q vdd 0 rf 0 0 sum_q_p sum_q_n out_q_p out_q_n out_q_p out_q_n vcm ibias_q rx_path
xload_i out_i_p out_i_n next_stage
xload_q out_q_p out_q_n next_stage
vrf rf_source 0 dc 0 ac 1
xrf rf_source rf board_port

* receive-path equivalents into a common node held by the board
rsrc_i_p sum_i_p mid_i_p {rnoisy*rsource/rpath}
xsw_i_p mid_i_p vdd rf_common 0 sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15
+ ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw + 0.29)} ps={2*(wsw + 0.29)}
rquiet_i_p sum_i_p rf_common {rquiet} noisy=0
rsrc_i_n sum_i_n mid_i_n {rnoisy*rsource/rpath}
xsw_i_n mid_i_n vdd rf_common 0 sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15
+ ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw + 0.29)} ps={2*(wsw + 0.29)}
rquiet_i_n sum_i_n rf_common {rquiet} noisy=0
rsrc_q_p sum_q_p mid_q_p {rnoisy*rsource/rpath}
xsw_q_p mid_q_p vdd rf_common 0 sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15
+ ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw + 0.29)} ps={2*(wsw + 0.29)}
rquiet_q_p sum_q_p rf_common {rquiet} noisy=0
rsrc_q_n sum_q_n mid_q_n {rnoisy*rsource/rpath}
xsw_q_n mid_q_n vdd rf_common 0 sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15
+ ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw + 0.29)} ps={2*(wsw + 0.29)}
rquiet_q_n sum_q_n rf_common {rquiet} noisy=0
chold_rf rf_common 0 1m

* VM at mid code: the DACs as vm wires them, with the VM nodes brought out
vcode_high code_high 0 {vdd}
xdac_ii vdd 0 i_vm_p i_vm_n sum_i_p sum_i_n code_high 0 0 0 0 0 0 0 0 0 vm_dac
xdac_qi vdd 0 q_vm_p q_vm_n sum_i_n sum_i_p code_high 0 0 0 0 0 0 0 0 0 vm_dac
xdac_iq vdd 0 i_vm_p i_vm_n sum_q_p sum_q_n code_high 0 0 0 0 0 0 0 0 0 vm_dac
xdac_qq vdd 0 q_vm_p q_vm_n sum_q_p sum_q_n code_high 0 0 0 0 0 0 0 0 0 vm_dac
* VM node equivalents, current mode
rsrc_i_vm_p i_vm_p vmid_i_vm_p {rsource/duty}
xsw_i_vm_p vmid_i_vm_p vdd rep_common 0 sky130_fd_pr__nfet_01v8_lvt w={wsw_vm} l=0.15
+ ad={0.29*wsw_vm} as={0.29*wsw_vm} pd={2*(wsw_vm + 0.29)} ps={2*(wsw_vm + 0.29)}
rsrc_i_vm_n i_vm_n vmid_i_vm_n {rsource/duty}
xsw_i_vm_n vmid_i_vm_n vdd rep_common 0 sky130_fd_pr__nfet_01v8_lvt w={wsw_vm} l=0.15
+ ad={0.29*wsw_vm} as={0.29*wsw_vm} pd={2*(wsw_vm + 0.29)} ps={2*(wsw_vm + 0.29)}
rsrc_q_vm_p q_vm_p vmid_q_vm_p {rsource/duty}
xsw_q_vm_p vmid_q_vm_p vdd rep_common 0 sky130_fd_pr__nfet_01v8_lvt w={wsw_vm} l=0.15
+ ad={0.29*wsw_vm} as={0.29*wsw_vm} pd={2*(wsw_vm + 0.29)} ps={2*(wsw_vm + 0.29)}
rsrc_q_vm_n q_vm_n vmid_q_vm_n {rsource/duty}
xsw_q_vm_n vmid_q_vm_n vdd rep_common 0 sky130_fd_pr__nfet_01v8_lvt w={wsw_vm} l=0.15
+ ad={0.29*wsw_vm} as={0.29*wsw_vm} pd={2*(wsw_vm + 0.29)} ps={2*(wsw_vm + 0.29)}
chold_rep rep_common 0 1m

* the running state, so that the operating point never falls back to a
* pseudo-transient that leaves the 1 mF holds unsettled
.nodeset v(sum_i_p)=0.6 v(sum_i_n)=0.6 v(sum_q_p)=0.6 v(sum_q_n)=0.6
+ v(rf_common)=0.6 v(rep_common)=0.6

.control
set num_threads=1

* operating point, checked by the post script
op
echo "sum_dc=$&v(sum_i_p) vcm_dc=$&v(vcm)" > nf_0.params

* 1 GHz LO
noise v(out_i_p,out_i_n) vrf dec 20 100k 5meg 1
echo "flo=$&flo x=$&x duty=$&duty total=$&onoise_total src_p=$&onoise_total_rsrc_i_p src_n=$&onoise_total_rsrc_i_n" > nf_1.params

* 0.15 GHz LO
alterparam flo = 0.15e9
reset
noise v(out_i_p,out_i_n) vrf dec 20 100k 5meg 1
echo "flo=$&flo x=$&x duty=$&duty total=$&onoise_total src_p=$&onoise_total_rsrc_i_p src_n=$&onoise_total_rsrc_i_n" > nf_2.params
rusage time
.endc
.end
