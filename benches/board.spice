* delmix board fixtures

* four 25% LO phases, 40 ps 10-90% edges, through 100 ohm.  Each phase is
* a behavioural source of the trapezoid computed from time: high(t) is
* high from a quarter to a half of the period, modulo the period, and each
* phase shifts it by its delay.  Pulse sources put a breakpoint at each of
* their corners, 16 in a period, after each of which ngspice restarts its
* integration at first order, and the cancel runs then do not converge
* steadily with reltol (Cancel bench accuracy, sixth study).
* lo0 starts high and lo270 low, as pulse sources would, so that the
* operating point sets rf and rep at vcm through a conducting switch, as a
* running LO does on the board.
.subckt lo_phases lo0 lo90 lo180 lo270 period=1n
.param edge=50p quarter={period/4}
.func ramp(x) {min(max(x/edge + 0.5, 0), 1)}
.func high(t) {ramp(t - period*floor(t/period) - quarter) - ramp(t - period*floor(t/period) - 2*quarter)}
b0 g0 0 v = {vdd} * (time < {edge/2} ? 1 : high(time + {quarter}))
b90 g90 0 v = {vdd} * high(time)
b180 g180 0 v = {vdd} * high(time - {quarter})
b270 g270 0 v = {vdd} * (time < {edge/2} ? 0 : high(time - {2*quarter}))
r0 g0 lo0 100
r90 g90 lo90 100
r180 g180 lo180 100
r270 g270 lo270 100
.ends lo_phases

* static code pins through 1 kohm, sign and magnitude
.subckt code_pins a_sign a4 a3 a2 a1 a0 b_sign b4 b3 b2 b1 b0 a=16 b=16
.param am={abs(a)} bm={abs(b)}
vas nas 0 {a < 0 ? vdd : 0}
va4 na4 0 {vdd*(floor(am/16) - 2*floor(am/32))}
va3 na3 0 {vdd*(floor(am/8) - 2*floor(am/16))}
va2 na2 0 {vdd*(floor(am/4) - 2*floor(am/8))}
va1 na1 0 {vdd*(floor(am/2) - 2*floor(am/4))}
va0 na0 0 {vdd*(am - 2*floor(am/2))}
vbs nbs 0 {b < 0 ? vdd : 0}
vb4 nb4 0 {vdd*(floor(bm/16) - 2*floor(bm/32))}
vb3 nb3 0 {vdd*(floor(bm/8) - 2*floor(bm/16))}
vb2 nb2 0 {vdd*(floor(bm/4) - 2*floor(bm/8))}
vb1 nb1 0 {vdd*(floor(bm/2) - 2*floor(bm/4))}
vb0 nb0 0 {vdd*(bm - 2*floor(bm/2))}
ras nas a_sign 1k
ra4 na4 a4 1k
ra3 na3 a3 1k
ra2 na2 a2 1k
ra1 na1 a1 1k
ra0 na0 a0 1k
rbs nbs b_sign 1k
rb4 nb4 b4 1k
rb3 nb3 b3 1k
rb2 nb2 b2 1k
rb1 nb1 b1 1k
rb0 nb0 b0 1k
.ends code_pins

* next stage on one TIA output pair
.subckt next_stage p n
rload p n 20k
cp p 0 1p
cn n 0 1p
.ends next_stage

* 50 ohm source and board coupling capacitor
.subckt board_port source pin
rs source mid 50
cc mid pin 1n
.ends board_port
