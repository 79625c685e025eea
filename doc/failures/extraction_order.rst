The model's prediction moved with the order of the extracted netlist
====================================================================

Failure
  Two fresh-clone CI runs of the same circuit (commits 7c701c2 and
  3798185, whose difference is one line of signoff/pending) signed off
  with the cancel bench's predictions apart by up to 3.3 dB.  The
  transistors gave the same codes and depths within 0.03 dB in all nine
  runs, but model_error_db read 0.74 and 0.16 dB at tt, 7.23 and 3.92 dB at
  ss, and 0.29 and 0.98 dB at ff.  At tt the first replica run, code
  (-2, 2), differed by 0.5% in its Q response (0.03497 against 0.03480),
  so the model asked for the replica at (-18, 6) in one run and (-17, 6)
  in the other, and predicted 36.12 dB against 37.02 dB for a run that
  measured 36.86 dB both times.

Cause
  Magic wrote the wiring capacitances of rx_path in another order and
  with another terminal order on each extraction, and about one value in
  a hundred with another last digit.  The two netlists held the same 253
  capacitances, but ngspice numbers its nodes in the order it meets them,
  so the low-level transients at reltol 2e-4 rounded differently.  A
  prediction of a 35 to 40 dB null turns an error of 0.1% in one
  response into decibels.

Fix
  layout/simnetlist.py writes the capacitances sorted by their nets, with
  the nets in order and five significant digits, so that every extraction
  of one layout gives the same simulation netlist (three extractions gave
  one file).  This makes a run repeatable.  It does not make the
  prediction less sensitive: the low-level runs have not been rerun at a
  quarter of their reltol, and the spread above is how far rounding alone
  moves model_error_db, which the pending list keeps
  (cancel_convergence).  The first CI run of the sorted netlist (commit
  dcb488a) read 0.85 dB at tt, 6.67 dB at ss and 2.03 dB at ff, a third
  sample of the same spread.
