* delmix start-up with the LO stopped
.include ../cells/delmix.spice
.include board.spice

.param v_start=0 t_ramp=1u ic_level=0
.csparam supply={vdd}

* supply ramp and stopped LO
vdd vdd 0 pwl(0 {v_start} {t_ramp} {vdd})
xcode a_sign a4 a3 a2 a1 a0 b_sign b4 b3 b2 b1 b0 code_pins a=16 b=16
xrf 0 rf board_port
xrep 0 rep board_port
rlo0 lo0 0 100
rlo90 lo90 0 100
rlo180 lo180 0 100
rlo270 lo270 0 100

xdut vdd 0 rf rep lo0 lo90 lo180 lo270 a_sign a4 a3 a2 a1 a0 b_sign b4 b3 b2 b1 b0
+ out_i_p out_i_n out_q_p out_q_n delmix
xload_i out_i_p out_i_n next_stage
xload_q out_q_p out_q_n next_stage

* the running state, for the reference operating point
.nodeset v(xdut.xbias.ng)=0.6 v(xdut.xbias.pg)={vdd - 0.8}
* TIA sum and output nodes for the high start
.ic v(out_i_p)={ic_level} v(out_i_n)={ic_level} v(out_q_p)={ic_level} v(out_q_n)={ic_level}
+ v(xdut.sum_i_p)={ic_level} v(xdut.sum_i_n)={ic_level}
+ v(xdut.sum_q_p)={ic_level} v(xdut.sum_q_n)={ic_level}

.save v(xdut.xbias.rs) v(xdut.vcm) v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)
.control
set num_threads=1

* reference: the running bias at full supply
alterparam v_start = $&supply
reset
op
let rs_ref = v(xdut.xbias.rs)
let vcm_ref = v(xdut.vcm)
echo "supply=$&supply rs_ref=$&rs_ref vcm_ref=$&vcm_ref" > startup.params

* run 1: 1 us ramp from zero
alterparam v_start = 0
alterparam t_ramp = 1u
reset
tran 2n 6u
wrdata startup_1.dat v(xdut.xbias.rs) v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* run 2: 50 us ramp, timed from its end
alterparam t_ramp = 50u
reset
tran 10n 56u
wrdata startup_2.dat v(xdut.xbias.rs) v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* run 3: zero state at full supply
alterparam v_start = $&supply
alterparam t_ramp = 1n
reset
tran 2n 6u uic
wrdata startup_3.dat v(xdut.xbias.rs) v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* run 4: sum and output nodes start at the supply
alterparam ic_level = $&supply
reset
tran 2n 6u uic
wrdata startup_4.dat v(xdut.xbias.rs) v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)
rusage accept rejected totiter time
.endc
.end
