* delmix conversion gain and power at 1 GHz
.include ../cells/delmix.spice
.include board.spice

* Keep step at 30 ns or longer.  The post fits each step's settling tail
* from 10 ns after the step, and a shorter window no longer pins the TIA's
* time constant of about 16 ns.
.param flo=1g vs=10m step=30n settle=10n phase0=0 port=0
.csparam flo={flo}
.csparam vs={vs}
.csparam step={step}
.csparam settle={settle}
.csparam phase0={phase0}
.csparam stop={settle + 4*step}
.csparam supply={vdd}
.csparam port={port}

* supply and LO
vdd vdd 0 {vdd}
xlo lo0 lo90 lo180 lo270 lo_phases period={1/flo}
xcode a_sign a4 a3 a2 a1 a0 b_sign b4 b3 b2 b1 b0 code_pins a=16 b=16

* zero-offset tone, phase stepped by 90 degrees every step after the settle
* time, on rf (port 0) or on rep (port 1)
btone tone 0 v = vs * cos(2*pi*flo*time + pi/180*phase0 + pi/2*floor(max(time - settle, 0)/step))
brf rf_source 0 v = (1 - port) * v(tone)
brep rep_source 0 v = port * v(tone)
xrf rf_source rf board_port
xrep rep_source rep board_port

xdut vdd 0 rf rep lo0 lo90 lo180 lo270 a_sign a4 a3 a2 a1 a0 b_sign b4 b3 b2 b1 b0
+ out_i_p out_i_n out_q_p out_q_n delmix
xload_i out_i_p out_i_n next_stage
xload_q out_q_p out_q_n next_stage

.save v(out_i_p) v(out_i_n) i(vdd) v(xdut.vcm)
.save v(rf_source) v(xrf.mid) v(rf) v(rep_source) v(xrep.mid) v(rep)
.control
set num_threads=1
* operating point, reported in the log ahead of the transient
op
* Cap the step at 10 ps.  With 25 ps the gain at tt -40 C read 0.13 dB
* below a run with reltol 1e-4, for about the same CPU.
tran 5p $&stop 0 10p
let idd = -i(vdd)
wrdata gain.dat v(out_i_p) v(out_i_n) idd v(xdut.vcm)
wrdata gain_port.dat v(rf_source) v(xrf.mid) v(rf) v(rep_source) v(xrep.mid) v(rep)
echo "flo=$&flo vs=$&vs step=$&step settle=$&settle phase0=$&phase0 supply=$&supply port=$&port" > gain.params
rusage accept rejected totiter time
.endc
.end
