Channel model
=============

The model of the channel is delmix/model.py.  It holds the conversion
gain, the noise floor with the LO phase noise that the SI keeps, the code
quantization, the compression of the vector modulator (VM) and the
canceller's code choice, as one set of equations whose parameters come
from block runs at the same corner and mismatch sample.  Two benches use
it.  The model bench (``python3 -m delmix.model_bench``) runs the
operating-point, AC and noise analyses that the gain, noise and floor
need, and prints the floor row's figure.  The cancel bench fits the
canceller's half-axis responses and the VM's compression from its own
transients, and takes its code choice and predicted depth from the model.

Gain
----

The mixer works in current mode.  A source of EMF V_s drives the RF
current through the source, the conducting switch and the virtual ground
that the mixer transforms to rf::

   I_RF = V_s / (R_s + R_sw + gamma R_B),   gamma = 2 / pi^2

The I path takes 0.45 I_RF (the fundamental of the difference of two
opposite 25% pulse trains, halved by the product) into 2 R_F, so the gain
from the available voltage V_s / 2 to the differential I output is::

   G = 0.45 x 2 R_F x W(x) / (R_s + R_sw + gamma R_B)

At low carriers the on-time is no longer short against RC = (R_s + R_sw)
C_node.  The source then charges the node through an exponential window,
while the TIA drains the node through the whole period and holds only its
mean at the virtual ground, so the node starts each on-time below its
mean.  In that periodic state the drain current weights the source over
the on-time by::

   h(t) ~ 1 + beta exp(-(T_on - t) / RC),   beta = T_off / (RC (1 - exp(-x))),   x = T_on / RC

W(x) is the fundamental of h over that of a current-mode switch
(model.drained_window).  It is 0.96 (-0.36 dB) at x = 0.98, the drawn
path at 0.15 GHz.  The same periodic state gives the node's baseband
conductance, G_B = C T / Q with
Q = P^2 / (1 - exp(-x)) + RC T_on - RC^2 (1 - exp(-x)) - T_off^2 / 2 and
P = RC (1 - exp(-x)) + T_off, and G carries the whole thermal noise of
R_s + R_sw.  The nf bench's linear equivalent uses the same G_B and the
folding factor of h.  A node held at its value between on-times, with no
drain, would lose 3.9 dB at 0.15 GHz, which the gain bench's transient
there does not show (design failure note: the noise equivalent put the
0.15 GHz gain 3.2 dB below the circuit's).

Noise and floor
---------------

The noise figure F is the nf bench's estimate on the linear equivalent
(the deck benches/nf.sp, run by the model bench behind the corner's header
and the extracted netlist), the worse of the 0.15 and 1 GHz LO, with the
antenna's and the replica's 50 ohm sources at T_0 whatever the die's
temperature.  The
input-referred floor in B = 5 MHz is the thermal floor plus the phase
noise that the SI keeps::

   floor = k T_0 B F + P_SI x S,   T_0 = 290 K,  P_SI = -18 dBm

The residual tone is excluded.  The canceller removes the SI's tone but
none of its phase noise, because the replica passes the receiver's own LO
and carries none, so S applies to the whole SI at any depth.

LO phase noise
--------------

The LO phase noise is L(f) = A / f^2, falling at 20 dB per decade, with A
set so that it integrates to -38 dBc from f_low to B.  With a shared LO an
SI delayed by tau keeps the share 4 sin^2(pi f tau) of it at offset f, and
with separate LOs it keeps all of it::

   S = integral from f_low to B of 4 sin^2(pi f tau) A / f^2 df

Most of the -38 dBc sits near f_low, where a 115 ns delay decorrelates
almost nothing, so f_low decides the delayed floor.  The model states it
once, f_low = 300 Hz, which reproduces the shared-clock row of the
co-integrated transmitter and shared-LO phase-noise paper (Section III,
Table III: 115 ns delay, -18 dBm SI, 27 dB cancellation, 3.3 dB over a
-88.5 dBm floor in 12 MHz).  The model gives 3.25 dB there.  A lower edge
of 200 Hz gives 2.4 dB and one of 400 Hz 4.0 dB, and from 100 kHz a
115 ns SI keeps -7.3 dB of the phase noise and the delmix floor would read
-63 dBm.  With f_low = 300 Hz and B = 5 MHz a 115 ns SI keeps -70.5 dBc,
which is -88.5 dBm.  The floor is printed for a short SI path (no delay)
and for a 115 ns one, and floor_dbm is the worse.

Code quantization
-----------------

The canceller's weight is a + jb with sign and five bits on each axis.
An ideal complex code of magnitude M rounds with an error of at most half
a step on each axis, 0.707 in all, so the depth at the worst SI phase is::

   D_q = 20 log10(M / 0.707)

This is 27.1 dB at M = 16 and 29.9 dB at M = 22.  The depth at any code
comes from the half-axis responses of the replica, which the cancel bench
fits from its low-level runs (one complex response per code step for each
half-axis and output, with a complex droop g(s) = 1 / (1 + k s) in the
loading s = \|a\| + \|b\|), and from the SI response by loading::

   R(a, b) = g(|a| + |b|) (|a| u(sign a) + |b| v(sign b))
   depth(a, b) = min over I and Q of 20 log10(|SI| / |SI(s) + R(a, b)|)

A code table (codes with their I and Q responses, as the bench writes
replica_runs.txt) is refused with an error that names a wrong length, a
non-number, a code beyond 31 or unequal I and Q entries.

Distortion
----------

The first pass runs 20 dB below full level, so the TIAs stay linear.  At
full level the VM compresses, about 1% at tt by the cancel accuracy
record.  The VM's compression is a property of the corner, not of a
sample's code choice, and carrying it moved the prediction away from the
transistors (the runs below), so the cancel bench's prediction is linear
and the bench no longer measures it.  The distortion bench measures it
once a corner, outside the sign-off, in the transient that the cancel
bench ran until commit 94555d8: the replica alone at a code of magnitude 2
on each axis, small enough that the TIAs stay linear at full level, 6 dB
below full level for 200 ns and then stepped to full level on a whole
period of the tone.  A third-order compression grows with the
square of the amplitude, so the ratio of the two levels, scaled by their
levels, holds 1 - 10^(-0.6) of the full-level compression::

   C_measured = 1 + (ratio - 1) / (1 - 10^(-0.6))

The distortion bench (delmix/distortion_bench.py, records.toml) prints
C_measured as compression_db at its code.  The SI path's compression is
not measured.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt value
     - Source
   * - R_s
     - 50 ohm
     - board source
   * - R_sw
     - 8.85 ohm
     - model bench, AC at 1 kHz into rf with lo_p held high: v(rf) - v(sum_p)
   * - R_F
     - 1998 ohm
     - model bench, the same run: differential output over the current
   * - R_B
     - 1.79 ohm
     - model bench, the same run: differential virtual ground over the current
   * - C_node
     - 40.6 pF at 1 GHz
     - model bench, AC at the carrier: the virtual ground's reactance (C_BB,
       the pair and the wiring)
   * - F
     - 13.24 dB
     - model bench, noise runs of the nf bench's linear equivalent
   * - L(f)
     - -38 dBc, 300 Hz to 5 MHz, 1/f^2
     - stated in the model
   * - P_SI, tau
     - -18 dBm; 0 and 115 ns
     - specification and the phase-noise paper
   * - u, v, k
     - per run
     - cancel bench, replica alone at three or four codes at low level
   * - SI by loading
     - per run
     - cancel bench, SI alone at mid code and at the code the fit wants
   * - C_measured
     - per run
     - cancel bench, the two-level replica run

Model bench
-----------

You run it with ``signoff sim signoff/delmix.toml model --corner CORNER``.
It writes two decks in its run folder, both beginning with the sign-off's
header and netlist, so that the extracted rx_path wins over the schematic
that cells/delmix.spice includes.  The block deck holds the bias and the
I path with its next-stage load and the LO stopped in lo_p, and makes an
operating point (checked for the running state) and AC runs at 1 kHz,
0.15 GHz and 1 GHz.  The noise deck is benches/nf.sp with its includes
made absolute.  The bench exits non-zero when ngspice fails, its log
reports an error, an operating point is not the running one, or a figure
cannot be read.

The figures below come from commit 6869097 with
``signoff sim signoff/delmix.toml model --corner CORNER``, on the
extracted I path with the vm and bias schematics.  Commit 658d135 gave
the same figures.  The gain is the
model's, at 1 GHz and at 0.15 GHz.  The NF is the nf bench's deck at the
corner's own temperature.  CPU is the bench's own count for both decks,
with other simulations sharing the cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - floor_dbm (115 ns SI)
     - -87.37
     - -87.36
     - -87.26
   * - floor, short SI path
     - -93.75
     - -93.71
     - -93.32
   * - NF (dB)
     - 13.24
     - 13.27
     - 13.67
   * - model gain, 1 GHz (dB)
     - 29.20
     - 30.03
     - 28.12
   * - model gain, 0.15 GHz (dB)
     - 26.56
     - 27.63
     - 25.27
   * - R_sw, R_F, R_B (ohm)
     - 8.85, 1998, 1.79
     - 9.21, 2204, 1.78
     - 8.34, 1765, 3.16
   * - OTA gain (dB)
     - 60.9
     - 61.8
     - 55.0
   * - C_node at 1 GHz (pF)
     - 40.6
     - 42.9
     - 37.8
   * - CPU (s)
     - 3.4
     - 5.4
     - 3.4

The floor row (at most -80 dBm) is met at every corner with about 7 dB to
spare, set by the 115 ns path.  The gain bench read 28.41 dB at tt 27 C
(the CPU record of the benches, f2d1c84), so the model reads 0.8 dB high there.  It leaves out
the LO edges, the Q path's switches on rf and the share of the signal that
the DAC slices take.  The quantization limit that the bench prints is the
analytic one at magnitude 16, the smallest that the replica level allows.

Cancel bench at tt
------------------

The cancel bench ran with ``signoff sim signoff/delmix.toml cancel --corner
tt --samples 0`` (SI at 0 degrees, 0.5 GHz LO) on the extracted I path with
the vm and bias schematics.  The first run carried the compression into
the prediction and took its reference 20 dB below full level.  The second
is the bench as committed.

.. list-table::
   :header-rows: 1

   * - Figure
     - 658d135
     - 34f511e
   * - Replica fit misfit, droop k
     - 1.6e-3, 0.060 + 0.033j
     - 1.6e-3, 0.060 + 0.033j
   * - First code, predicted_db (linear)
     - (-19, 3), 32.22 dB
     - (-19, 3), 32.22 dB
   * - compressed_predicted_db
     - 30.68 dB (the row's figure in this run)
     - 29.89 dB
   * - first_cancel_db
     - 33.34 dB
     - 33.34 dB
   * - model_error_db
     - 2.66 dB, missed (1.12 dB on the linear prediction)
     - 1.12 dB, met
   * - Final code, cancel_db
     - (-20, 3), 40.42 dB
     - (-20, 3), 40.42 dB
   * - quantization_limit_db
     - 29.13 dB
     - 29.13 dB
   * - compression_db, code_compression_db
     - -0.099 dB, -0.026 dB
     - -0.350 dB, -0.090 dB
   * - cpu_s
     - 2,412 (compression run 403)
     - 2,407 (compression run 430)

Both runs chose the same codes from identical first-pass runs, so only
the compression run and the prediction that the row takes differ.  The
rows function_tt, function and agreement are met at tt in the
second run.  The first pass's error at the first code differs between the
outputs: the linear model put I at 32.2 dB and Q at 37.5 dB against 33.6
and 33.3 dB measured.  A common gain on the replica cannot remove both,
and any compression lowers the I output's predicted depth further, so
the agreement stays on the linear prediction.  The compression run's
reference, in the first 200 ns of the run, has not settled on the I
output either (design failure note: carried VM compression moves the
prediction away from the transistors).  The compression at the small
code, -0.35 dB, carried to (-19, 3) gives -0.09 dB, about 1%, which is
the size that the cancel accuracy record found there.

Planted fault
-------------

The fault vcm_divider_tap ties the middle resistor of the bias cell's vcm
divider to vdd instead of the top resistor's tap, so vcm sits at vdd/2.
It is aimed at the agreement row.  With the fault at tt a cancel run on
658d135, stopped after its first full-level run, measured the VM's gain
at (-2, 2) as 0.851 (-1.40 dB), and its first code (-16, 2) measured
17.6 dB.  The full-level residual there implies a replica gain of 0.838
on both outputs, about 16% of compression that the low-level first pass
cannot see.

On 34f511e, with ``signoff sim signoff/delmix.toml cancel --corner tt
--samples 0`` on a scratch copy with the patch applied, the model picked
(-15, 2) and predicted 32.13 dB, the full-level run measured 15.78 dB, and
model_error_db read 16.35 dB against the 2 dB of the row.  The correction
still reached 30.43 dB at (-20, 2), so the cancel bench's other rows are
met.  The compression run read -1.91 dB at (-2, 2), and the prediction
with it carried, 23.33 dB, lay nearer the transistors than the linear
one.  The unpatched design met the row at 1.12 dB in the run above.  The
model bench's NF with the fault, 17.3 dB at ss, shows that the nf row
would catch it there too.

No circuit slip that was tried moves the floor row past -80 dBm.  With
the 115 ns path the floor passes -80 dBm only when F exceeds about 26 dB,
13 dB above the design.  The model bench on scratch copies gave:

.. list-table::
   :header-rows: 1

   * - Slip (cells/bias.spice)
     - Corner
     - NF (dB)
     - floor_dbm
   * - core resistor ten times long (l = 156)
     - tt
     - 17.3
     - -86.0
   * - I-path bias mirror a tenth as wide (w = 1.6)
     - tt
     - 20.3
     - -84.5
   * - I-path bias mirror with its source on the core resistor
     - tt
     - 18.7
     - -85.4
   * - vcm divider tap on vdd (the planted fault)
     - tt, ss
     - 14.7, 17.3
     - -87.0, -86.0

The fault therefore costs one cancel run at tt in CI, about 40 CPU-minutes
on this machine.

Not run
-------

The model bench ran at the three corners' own temperatures only, which is
where the floor row is judged.  The cancel bench with the compression run
ran at tt on the nominal sample only.  ss, ff, the mismatch samples, the
other carriers and the eight-phase record were not run with it, so the
compression and the agreement there are not known.  The model's gain was
compared with the gain bench at tt 27 C only, from the CPU record.  The
planted fault was not run at ss or ff, where the agreement row is not
judged.
