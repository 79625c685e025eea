* delmix TIA loop stability, differential and common mode
.include ../cells/delmix.spice
.include board.spice

.csparam supply={vdd}

* supply and stopped LO
vdd vdd 0 {vdd}
vlo0 g0 0 0
vlo90 g90 0 0
vlo180 g180 0 0
vlo270 g270 0 0
rlo0 g0 lo0 100
rlo90 g90 lo90 100
rlo180 g180 lo180 100
rlo270 g270 lo270 100
xcode a_sign a4 a3 a2 a1 a0 b_sign b4 b3 b2 b1 b0 code_pins a=16 b=16
xrf 0 rf board_port
xrep 0 rep board_port

* the channel as delmix wires it, with the I loop opened between out and fb
xbias vdd 0 ibias_i ibias_q vcm bias
xrx_i vdd 0 rf lo0 lo180 sum_i_p sum_i_n out_p out_n fb_p fb_n vcm ibias_i rx_path
xrx_q vdd 0 rf lo90 lo270 sum_q_p sum_q_n out_q_p out_q_n out_q_p out_q_n vcm ibias_q rx_path
xvm vdd 0 vcm rep lo0 lo90 lo180 lo270 a_sign a4 a3 a2 a1 a0 b_sign b4 b3 b2 b1 b0
+ sum_i_p sum_i_n sum_q_p sum_q_n vm
xload_i out_p out_n next_stage
xload_q out_q_p out_q_n next_stage

* double-injection probes in both legs
vprobe_p out_p fb_p dc 0 ac 0
vprobe_n out_n fb_n dc 0 ac 0
iprobe_p 0 out_p dc 0 ac 0
iprobe_n 0 out_n dc 0 ac 0

.control
set num_threads=1
echo "supply=$&supply" > stability.params

* LO state 0: every switch open; 1: stopped in phase lo0
* mode 0: differential; 1: common mode
foreach state 0 1
  if $state eq 1
    alter vlo0 dc = $&supply
  end
  foreach mode 0 1
    alter @vprobe_p[acmag] = 1
    alter @vprobe_n[acmag] = 1
    alter @vprobe_n[acphase] = 180 - 180 * $mode
    alter @iprobe_p[acmag] = 0
    alter @iprobe_n[acmag] = 0
    op
    echo "out_p=$&v(out_p) out_n=$&v(out_n) vcm=$&v(vcm)" > stability_s{$state}_m{$mode}.params
    ac dec 20 10k 20g
    wrdata stability_s{$state}_m{$mode}_v.dat v(out_p) v(out_n) v(fb_p) v(fb_n)
    alter @vprobe_p[acmag] = 0
    alter @vprobe_n[acmag] = 0
    alter @iprobe_p[acmag] = 1
    alter @iprobe_n[acmag] = 1
    alter @iprobe_n[acphase] = 180 - 180 * $mode
    ac dec 20 10k 20g
    wrdata stability_s{$state}_m{$mode}_i.dat i(vprobe_p) i(vprobe_n)
  end
end
rusage accept rejected totiter time
.endc
.end
