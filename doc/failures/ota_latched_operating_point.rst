The OTA's operating point needed guesses and could latch high
=============================================================

Failure
  The benches guided the TIA operating point with .nodeset guesses on inner
  OTA nodes, which an extracted rx_path would ignore.  Without them, and
  with the longer input pair, ngspice's Newton, gmin and source stepping all
  failed at ss -40 C, and the pseudo-transient that follows left the TIA
  outputs at 0.36 V or at the supply.

Cause
  The first-stage loads took a fixed bias from ibias.  With the outputs high
  the inputs follow through R_F, the pair turns off and the loads hold the
  first-stage outputs low, which keeps the outputs high: a latched state
  that a latch-release circuit on the tail undid.  That circuit acts on the
  tail's rise above the ibias pin, which the longer pair raised in normal
  operation at ss -40 C from 0.36 V to 0.44 V.  With the release in place
  the longer pair's operating point did not converge at ss -40 C.  The low
  state found there was a pseudo-transient that stopped with about 15 uA
  still charging the CMFB capacitors, not a solution of the DC equations.

Fix
  The load bias now comes from two small replicas of the pair (gates on the
  inputs, sources on the tail), so the loads carry a fixed share of the pair
  current and let go of the first-stage outputs whenever the pair stops.
  The latch-release devices were removed.  A first version with 0.5 um bias
  mirrors latched high at 85 C: in weak inversion the short PMOS mirror gained
  2.2 from its drain voltage and the loads outran the pair, so the mirrors
  are 2 um long and the pull-ups 4 um wide.  The benches carry no guesses on
  nodes inside rx_path, and the post script fails a run whose log reports a
  guess on a non-existent node.
