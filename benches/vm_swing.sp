* delmix VM node swing with the replica alone
.include ../cells/delmix.spice
.include board.spice

* The replica sits 10 MHz off the LO, so that the window holds one whole beat
* and its peak, and the hold capacitors still pass the beat.
.param flo=0.5g rep_dbm=-6 code_a=2 code_b=0 offset=10meg settle=20n window=100n
.param level={rep_dbm}
.param rep_amplitude={sqrt(8*50*1e-3*pwr(10, level/10))}
.csparam start={settle}
.csparam stop={settle + window}

* supply and LO
vdd vdd 0 {vdd}
xlo lo0 lo90 lo180 lo270 lo_phases period={1/flo}
xcode a_sign a4 a3 a2 a1 a0 b_sign b4 b3 b2 b1 b0 code_pins a={code_a} b={code_b}

* replica alone, rf terminated
vrep rep_source 0 sin(0 {rep_amplitude} {flo + offset})
xrep rep_source rep board_port
xrf 0 rf board_port

xdut vdd 0 rf rep lo0 lo90 lo180 lo270 a_sign a4 a3 a2 a1 a0 b_sign b4 b3 b2 b1 b0
+ out_i_p out_i_n out_q_p out_q_n delmix
xload_i out_i_p out_i_n next_stage
xload_q out_q_p out_q_n next_stage

.save v(xdut.xvm.i_vm_p) v(xdut.xvm.q_vm_n) v(xdut.xvm.dump) v(xdut.vcm) v(xdut.sum_i_p)
.control
set num_threads=1
tran 10p $&stop 0 20p

* peak of each VM node about the dump, over the window
meas tran dump_dc avg v(xdut.xvm.dump) from=$&start
meas tran i_high max v(xdut.xvm.i_vm_p) from=$&start
meas tran i_low min v(xdut.xvm.i_vm_p) from=$&start
meas tran q_high max v(xdut.xvm.q_vm_n) from=$&start
meas tran q_low min v(xdut.xvm.q_vm_n) from=$&start
meas tran sum_dc avg v(xdut.sum_i_p) from=$&start
meas tran vcm_dc avg v(xdut.vcm) from=$&start
let peaks = vector(4)
let peaks[0] = i_high - dump_dc
let peaks[1] = dump_dc - i_low
let peaks[2] = q_high - dump_dc
let peaks[3] = dump_dc - q_low
let swing_mv = 1e3*vecmax(peaks)
let dump_offset_mv = 1e3*(dump_dc - sum_dc)
print swing_mv
print dump_offset_mv
rusage time
.endc
.end
