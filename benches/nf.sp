* delmix DSB noise figure on the linear equivalent
.include ../cells/delmix.spice
.include ../cells/vm_dac.spice
.include board.spice

* slice enables of one DAC code, sign and magnitude, as the decoder in vm sets them
.subckt slice_enables pos4 pos3 pos2 pos1 pos0 neg4 neg3 neg2 neg1 neg0 off4 off3 off2 off1 off0
+ code=16
.param m={abs(code)} positive={code < 0 ? 0 : 1}
.param bit4={floor(m/16) - 2*floor(m/32)} bit3={floor(m/8) - 2*floor(m/16)}
.param bit2={floor(m/4) - 2*floor(m/8)} bit1={floor(m/2) - 2*floor(m/4)} bit0={m - 2*floor(m/2)}
vpos4 pos4 0 {vdd*bit4*positive}
vpos3 pos3 0 {vdd*bit3*positive}
vpos2 pos2 0 {vdd*bit2*positive}
vpos1 pos1 0 {vdd*bit1*positive}
vpos0 pos0 0 {vdd*bit0*positive}
vneg4 neg4 0 {vdd*bit4*(1 - positive)}
vneg3 neg3 0 {vdd*bit3*(1 - positive)}
vneg2 neg2 0 {vdd*bit2*(1 - positive)}
vneg1 neg1 0 {vdd*bit1*(1 - positive)}
vneg0 neg0 0 {vdd*bit0*(1 - positive)}
voff4 off4 0 {vdd*(1 - bit4)}
voff3 off3 0 {vdd*(1 - bit3)}
voff2 off2 0 {vdd*(1 - bit2)}
voff1 off1 0 {vdd*(1 - bit1)}
voff0 off0 0 {vdd*(1 - bit0)}
.ends slice_enables

* Linear equivalent of each switch into its held node, after Soer et al.,
* "Unified Frequency-Domain Analysis of Switched-Series-RC Passive Mixers
* and Samplers", with the node drained by the TIA.  Over each on-time the
* source charges C_BB through R = R_s + R_sw.  The TIA holds the node's
* mean over the period at its virtual ground and draws a current that is
* constant over the period, so the node starts each on-time below its mean.
* The periodic state gives each sum node a baseband conductance G = C T / Q
* (Q below, from the on-time, the off-time and RC), and G carries the whole
* thermal noise of R, the source's share in series with an on-state switch.
* Current mode (x = Ton / RC -> 0) gives the familiar 4 (R_s + R_sw) per
* node.  The VM nodes are resistive, held through the slices by C_BB, so
* they take the current-mode limit.  The source's own noise at the LO
* fundamental is its noise over the folding factor, which the post script
* computes from the same x.

.param flo=1g duty=0.25
* receive switch and C_BB as drawn in rx_path, switch resistance at tt
.param rsource=50 rswitch=9 wswitch=140 cbb=28.8p
* VM switch of vm, two fingers of 100 um
.param rswitch_vm=6.25 wswitch_vm=200
.param ton={duty/flo} toff={(1 - duty)/flo} rpath={rsource + rswitch} tau={rpath*cbb}
.param x={ton/tau} charged={1 - exp(-x)}
.param lead={tau*charged + toff}
.param qwin={lead*lead/charged + tau*ton - tau*tau*charged - toff*toff/2}
.param gwin={cbb/(flo*qwin)}
.param rnoisy={1/gwin}
.param wscale={rpath/rnoisy}
.csparam flo={flo}
.csparam x={x}
.csparam duty={duty}
.csparam rshare={rnoisy*rsource/rpath}
.csparam rsource={rsource}
* Norton current of the fundamental of a 1 V replica tone on a VM branch
.csparam repac={sin(3.14159265358979*duty)/(3.14159265358979*rsource)}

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
rsrc_i_n sum_i_n mid_i_n {rnoisy*rsource/rpath}
xsw_i_n mid_i_n vdd rf_common 0 sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15
+ ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw + 0.29)} ps={2*(wsw + 0.29)}
* source EMFs of opposite sign in the I branches, as Norton currents, for
* the conversion gain that the equivalent implies; the noise run ignores them
isig_i_p mid_i_p sum_i_p dc 0 ac {rpath/(rnoisy*rsource)}
isig_i_n mid_i_n sum_i_n dc 0 ac {rpath/(rnoisy*rsource)} 180
rsrc_q_p sum_q_p mid_q_p {rnoisy*rsource/rpath}
xsw_q_p mid_q_p vdd rf_common 0 sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15
+ ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw + 0.29)} ps={2*(wsw + 0.29)}
rsrc_q_n sum_q_n mid_q_n {rnoisy*rsource/rpath}
xsw_q_n mid_q_n vdd rf_common 0 sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15
+ ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw + 0.29)} ps={2*(wsw + 0.29)}
chold_rf rf_common 0 1m

* VM at the code (code_a, code_b), the DACs as vm wires them, with the VM
* nodes brought out and each off slice on the dump node
.param code_a=16 code_b=16
xcode_a a_pos4 a_pos3 a_pos2 a_pos1 a_pos0 a_neg4 a_neg3 a_neg2 a_neg1 a_neg0
+ a_off4 a_off3 a_off2 a_off1 a_off0 slice_enables code={code_a}
xcode_b b_pos4 b_pos3 b_pos2 b_pos1 b_pos0 b_neg4 b_neg3 b_neg2 b_neg1 b_neg0
+ b_off4 b_off3 b_off2 b_off1 b_off0 slice_enables code={code_b}
xdac_ii vdd 0 i_vm_p i_vm_n sum_i_p sum_i_n dump a_pos4 a_pos3 a_pos2 a_pos1 a_pos0
+ a_neg4 a_neg3 a_neg2 a_neg1 a_neg0 a_off4 a_off3 a_off2 a_off1 a_off0 vm_dac
xdac_qi vdd 0 q_vm_p q_vm_n sum_i_n sum_i_p dump b_pos4 b_pos3 b_pos2 b_pos1 b_pos0
+ b_neg4 b_neg3 b_neg2 b_neg1 b_neg0 b_off4 b_off3 b_off2 b_off1 b_off0 vm_dac
xdac_iq vdd 0 i_vm_p i_vm_n sum_q_p sum_q_n dump b_pos4 b_pos3 b_pos2 b_pos1 b_pos0
+ b_neg4 b_neg3 b_neg2 b_neg1 b_neg0 b_off4 b_off3 b_off2 b_off1 b_off0 vm_dac
xdac_qq vdd 0 q_vm_p q_vm_n sum_q_p sum_q_n dump a_pos4 a_pos3 a_pos2 a_pos1 a_pos0
+ a_neg4 a_neg3 a_neg2 a_neg1 a_neg0 a_off4 a_off3 a_off2 a_off1 a_off0 vm_dac
xdump 0 vcm dump vm_dump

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
* replica EMFs on the VM branches at the phases of their LO, for the
* replica's conversion gain
isig_i_vm_p vmid_i_vm_p i_vm_p dc 0 ac 0 0
isig_i_vm_n vmid_i_vm_n i_vm_n dc 0 ac 0 180
isig_q_vm_p vmid_q_vm_p q_vm_p dc 0 ac 0 -90
isig_q_vm_n vmid_q_vm_n q_vm_n dc 0 ac 0 90
chold_rep rep_common 0 1m

* die thermometer, for the sources' temperature below
vtherm therm 0 1
rtherm therm 0 1k tc1=1m noisy=0

* the running state, so that the operating point never falls back to a
* pseudo-transient that leaves the 1 mF holds unsettled
.nodeset v(sum_i_p)=0.6 v(sum_i_n)=0.6 v(sum_q_p)=0.6 v(sum_q_n)=0.6
+ v(rf_common)=0.6 v(rep_common)=0.6

.control
set num_threads=1

* operating point, checked by the post script
op
echo "sum_dc=$&v(sum_i_p) vcm_dc=$&v(vcm)" > nf_0.params

* Hold both 50 ohm sources at the noise figure's 290 K while the die sweeps
* its temperature.  This takes dtemp from the thermometer, because a
* resistor's own temp= gave noise at that temperature plus 300.15 K in
* ngspice 45.
let die = 27 + (-1/(1k*i(vtherm)) - 1)/1m
let offset = 16.85 - die
set offset = "$&offset"
set die = "$&die"
set sources = ( rsrc_i_p rsrc_i_n rsrc_q_p rsrc_q_n rsrc_i_vm_p rsrc_i_vm_n rsrc_q_vm_p rsrc_q_vm_n )

* each LO, 1 GHz and then 0.15 GHz: the band noise, the spot noise, then
* the gains that the equivalent implies from rf and from rep, with the RF
* port's source off
foreach run 1 2
  if $run = 2
    alterparam flo = 0.15e9
    reset
  end
  foreach name $sources
    set target = "@{$name}[dtemp]"
    alter $target = $offset
  end
  noise v(out_i_p,out_i_n) vrf dec 20 100k 5meg 1
  echo "flo=$&flo x=$&x duty=$&duty total=$&onoise_total src_p=$&onoise_total_rsrc_i_p src_n=$&onoise_total_rsrc_i_n die=$die dtemp=$&@rsrc_i_p[dtemp]" > nf_{$run}.params

  * spot noise from 1 kHz, below the band, for the flicker corner
  noise v(out_i_p,out_i_n) vrf dec 10 1k 10meg 1
  setplot previous
  wrdata nf_spectrum_{$run}.dat onoise_spectrum onoise_rsrc_i_p onoise_rsrc_i_n
  alter @vrf[acmag] = 0
  ac lin 1 100k 100k
  let eq_out = mag(v(out_i_p) - v(out_i_n))
  set eq_out = "$&eq_out"
  alter @isig_i_p[acmag] = 0
  alter @isig_i_n[acmag] = 0
  foreach name isig_i_vm_p isig_i_vm_n isig_q_vm_p isig_q_vm_n
    set target = "@{$name}[acmag]"
    alter $target = $&repac
  end
  ac lin 1 100k 100k
  let rep_out = mag(v(out_i_p) - v(out_i_n))
  echo "flo=$&flo rshare=$&rshare rsource=$&rsource eq_out=$eq_out rep_out=$&rep_out" > nf_gain_{$run}.params
end
rusage time
.endc
.end
