rf and rep start at 0 V when the LO is stopped at the operating point
======================================================================

Failure
  The first gain run of the whole channel at tt read 23.4 dB, and its
  output levels drifted through every phase step.  The sum nodes sat at
  0.1 to 0.3 V instead of vcm.

Cause
  The testbench LO started with every phase low, so the operating point had
  all mixer switches open.  The board-coupled rf and rep nodes then had no
  DC path and solved to 0 V.  Once the LO ran, the 1 nF coupling
  capacitors charged to vcm through the switches and R_F, with a time
  constant near 0.5 us, pulling the virtual grounds down for the whole run.

Fix
  The testbench LO (benches/board.spice) starts with lo0 high, so the
  operating point sees one switch of each mixer conducting and puts rf and
  rep at vcm, as a running LO does on the board.  The same run without the
  vector modulator then read 28.1 dB with every phase step settled within
  60 ns.  The power-up settling of the board capacitors through R_F is a
  property of the receiver that the datasheet must state.
