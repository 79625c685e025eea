* delmix OTA gain and I path transimpedance with the LO stopped
.include ../cells/delmix.spice
.include board.spice

.param code=16

* supply and stopped LO
vdd vdd 0 {vdd}
rlo0 lo0 0 100
rlo90 lo90 0 100
rlo180 lo180 0 100
rlo270 lo270 0 100
xcode a_sign a4 a3 a2 a1 a0 b_sign b4 b3 b2 b1 b0 code_pins a={code} b={code}
xrf 0 rf board_port
xrep 0 rep board_port

* the channel as delmix wires it
xbias vdd 0 ibias_i ibias_q vcm bias
xrx_i vdd 0 rf lo0 lo180 sum_i_p sum_i_n out_i_p out_i_n out_i_p out_i_n vcm ibias_i rx_path
xrx_q vdd 0 rf lo90 lo270 sum_q_p sum_q_n out_q_p out_q_n out_q_p out_q_n vcm ibias_q rx_path
xvm vdd 0 vcm rep lo0 lo90 lo180 lo270 a_sign a4 a3 a2 a1 a0 b_sign b4 b3 b2 b1 b0
+ sum_i_p sum_i_n sum_q_p sum_q_n vm
xload_i out_i_p out_i_n next_stage
xload_q out_q_p out_q_n next_stage

* differential current into the I virtual grounds
iin sum_i_n sum_i_p dc 0 ac 1

.control
set num_threads=1

* run 0: mid code; 1: code (0, 0)
foreach run 0 1
  if $run eq 1
    alterparam code = 0
    reset
  end
  op
  echo "out_p=$&v(out_i_p) out_n=$&v(out_i_n) vcm=$&v(vcm)" > vground_{$run}.params
  ac lin 3 1k 2.5meg
  wrdata vground_{$run}.dat v(out_i_p) v(out_i_n) v(sum_i_p) v(sum_i_n)
end
rusage accept rejected totiter time
.endc
.end
