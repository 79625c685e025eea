delmix datasheet
================

Written by tools/datasheet.py (make datasheet) from its own runs; edit that,
not this file.

delmix is the receive baseband of a short-range in-band full-duplex radio.
A four-phase 25% passive mixer feeds two TIAs, and a vector-modulator
downmixer cancels the transmit self-interference at the TIA virtual
grounds on the receiver's own LO phases.  Every figure below comes from a
simulation of the whole channel with the drawn and extracted I path and
the vector modulator and bias from their schematics, at mid code
(16, 16) and with no mismatch sample.  The runs started on commit a8faafc.
Conversion gain, power and input impedance come from the gain bench's
transient with the LO running.  Noise figures are .noise estimates on the
nf bench's linear equivalent of the mixers, and the noise figure is the
band noise figure, the total output noise from 100 kHz to 5 MHz against
the source's share of it.  The limits that the sign-off holds at every
corner, with their worst figures, are in the README.

Summary
-------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Conditions
   * - Supply
     - 1.71 to 1.89 V
     - one rail
   * - Temperature
     - -40 to 85 C
     -  
   * - LO frequency
     - 0.15 to 1 GHz
     - 25% four-phase, full swing
   * - Receive switch
     - nfet_01v8_lvt, 140 by 0.15 um, 8.85 ohm
     - one per LO phase, on-resistance at tt, 27 C
   * - Conversion gain
     - 28.8 dB
     - 1 GHz LO, tt, 1.8 V, 27 C
   * - Band NF, 100 kHz to 5 MHz
     - 10.6 dB
     - 1 GHz LO, tt, 1.8 V, 27 C
   * - Flicker corner
     - 196 kHz
     - 1 GHz LO, tt, 1.8 V, 27 C
   * - Flicker corner, highest
     - 341 kHz
     - ff, 85 C, 1 GHz LO
   * - Input impedance at rf
     - 18.1 -1.0j ohm
     - 1 GHz LO, tt, 1.8 V, 27 C
   * - Power, drivers included
     - 33.9 mW
     - 1 GHz LO, tt, 1.8 V, 27 C

Supply
------

The channel runs from one rail of 1.8 V within 5%, 1.71 to 1.89 V, and every
device is a 1.8 V device of the PDK.  The LO drivers swing the switch gates
from rail to rail, so the switches' on-resistance falls and the gain rises
with the supply, while the drivers' power rises with it.  The power limit of
40 mW applies at the typical supply.  Of the crossed corners, the CMFB
margin is thinnest at ss, 1.71 V, -40 C with the passives low, 46.2
degrees against 48.4 at ss, 1.89 V, -40 C with the passives high (record
'Crossed corners').

.. list-table::
   :header-rows: 1

   * - Supply (V)
     - Gain (dB)
     - Power (mW)
   * - 1.71
     - 28.49
     - 30.7
   * - 1.8
     - 28.77
     - 33.9
   * - 1.89
     - 29.01
     - 37.2

The table is for a 1 GHz LO at tt and 27 C.

Switch size
-----------

Each receive switch is a nfet_01v8_lvt of 140 by 0.15 um in 28 fingers, 8.85 ohm at tt and 27 C in the model bench's block runs.
Its resistance is in series with the 50 ohm source, so it costs gain and
adds thermal noise of about R_sw / R_s of the source's, which is
0.71 dB of noise figure.  The width is set for that margin at ss,
where the on-resistance is highest.  A wider switch loads the tapered
drivers with more gate capacitance, which the supply charges once a period.
Over the carrier range the power rises by 17.3 mW per GHz of LO from 16.5 mW
extrapolated to a stopped LO, so the LO drivers of both mixers take about
17.3 of the 33.9 mW at 1 GHz.  Each vector modulator switch is two
fingers of 100 um with a driver each, about 6 ohm at vcm, a few percent of
the 165 ohm that all 31 units of one DAC present.

Carrier range
-------------

The LO may run from 0.15 to 1 GHz.  Over that range the transient's gain
stays within 28.77 to 29.16 dB and the band NF within 10.61 to 10.83 dB at tt,
1.8 V and 27 C, so the receive path itself does not set either end.  At
0.15 GHz each switch's on-time of 1.67 ns is as long as the time constant
of the source, the switch and C_BB (29 pF a side), so the mixer is close to
sampling.  The TIA drains the node between on-times, which keeps the gain.
The source's noise folded from every LO harmonic is 1.28 times its noise at
the fundamental, against 1.23 at 1 GHz, and the input turns capacitive (14.2 -6.4j ohm).
The canceller is what is weakest at the low end.  The vector modulator
compresses beyond its budget at 0.15 GHz at ss (record 'Replica level and VM linearity'), and
the model's first code missed its prediction by more than 2 dB at the
0.15 GHz diagonal phases (record 'The canceller at 0.15 and 1 GHz'), although every run there
cancelled at least 31 dB.  Both are unmet on the pending list.  Power sets
the high end.  The LO drivers add 17.3 mW per GHz, so the 40 mW limit would be
reached near 1.35 GHz at tt, 1.8 V and 27 C, and the gain falls by 0.38 dB
from its peak to 1 GHz.  The band NF is given on the equivalent's own gain
and referred to the transient's gain.  The transient's gain is the lower,
so the second figure is the conservative one.

.. image:: datasheet_carrier.png
   :alt: gain, band NF and power against LO

.. list-table::
   :header-rows: 1

   * - LO (GHz)
     - Gain, transient (dB)
     - Gain, equivalent (dB)
     - Band NF (dB)
     - Band NF at the transient's gain (dB)
     - Noise folding
     - Power (mW)
     - Z_in at rf (ohm)
   * - 0.15
     - 28.93
     - 29.20
     - 10.83
     - 11.09
     - 1.283
     - 19.1
     - 14.2 -6.4j
   * - 0.2
     - 29.06
     - 29.35
     - 10.73
     - 11.02
     - 1.261
     - 20.0
     - 12.8 -5.1j
   * - 0.3
     - 29.16
     - 29.46
     - 10.66
     - 10.97
     - 1.246
     - 21.7
     - 16.1 -0.8j
   * - 0.5
     - 29.12
     - 29.52
     - 10.63
     - 11.03
     - 1.238
     - 25.2
     - 15.6 -0.6j
   * - 0.7
     - 29.02
     - 29.54
     - 10.62
     - 11.14
     - 1.236
     - 28.7
     - 16.1 -0.5j
   * - 1
     - 28.77
     - 29.55
     - 10.61
     - 11.38
     - 1.235
     - 33.9
     - 18.1 -1.0j

Flicker corner
--------------

The spot noise figure rises toward low baseband frequencies from flicker
noise in the OTA.  The flicker corner is read on the nf bench's spot noise.
It is where the spot noise factor, followed down from its least value
between 100 kHz and 5 MHz, reaches twice that value.  It lies at 135 to 341 kHz
over the corners, rising with temperature, and is nearly the same for both
ends of the carrier range.  A breakdown of the nf deck's output noise by
device (tt, 27 C, 1 GHz LO, commit a8faafc, with the noise vectors written
out) put 70% of it at 100 kHz in flicker noise: 48% from the two CMFB trim
devices (20 by 0.5 um nfet_01v8_lvt, undegenerated) and 19% from the
first-stage loads (130 by 2 um on 300 ohm).  The trims stay short and
undegenerated because a degenerated trim left the TIA stuck low or
swinging from rail to rail at ss -40 C, and a 40 by 1 um trim took the
CMFB margin to 35 degrees at ff -40 C (design failure note: OTA
first-stage noise dominates the noise figure).  The band noise figure
starts at 100 kHz, below the corner.  If your channel uses the lowest part
of the band, you will see the spot figure there, not the band figure.

.. image:: datasheet_noise.png
   :alt: spot noise figure against baseband

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - LO (GHz)
     - Flicker corner (kHz)
     - Spot NF at 100 kHz (dB)
     - Spot NF at 1 MHz (dB)
   * - ff
     - -40
     - 0.15
     - 222
     - 14.7
     - 10.1
   * - ff
     - -40
     - 1
     - 223
     - 14.5
     - 9.9
   * - ff
     - 85
     - 0.15
     - 339
     - 18.2
     - 11.9
   * - ff
     - 85
     - 1
     - 341
     - 18.0
     - 11.7
   * - ss
     - -40
     - 0.15
     - 135
     - 13.3
     - 10.0
   * - ss
     - -40
     - 1
     - 136
     - 13.1
     - 9.8
   * - ss
     - 85
     - 0.15
     - 168
     - 15.7
     - 11.6
   * - ss
     - 85
     - 1
     - 169
     - 15.5
     - 11.4
   * - tt
     - -40
     - 0.15
     - 169
     - 13.8
     - 9.9
   * - tt
     - -40
     - 1
     - 170
     - 13.6
     - 9.7
   * - tt
     - 27
     - 0.15
     - 194
     - 15.3
     - 10.9
   * - tt
     - 27
     - 1
     - 196
     - 15.1
     - 10.6
   * - tt
     - 85
     - 0.15
     - 226
     - 16.5
     - 11.6
   * - tt
     - 85
     - 1
     - 227
     - 16.3
     - 11.4

Each corner runs at its own supply and passives (tt 1.8 V, ss 1.71 V with
the passives high, ff 1.89 V with the passives low).  The highest band NF
of these runs is 11.91 dB, at ff 85 C.

Input impedance
---------------

The mixer is not matched to 50 ohm.  The gain bench reads the impedance
of the driven port at the LO frequency, from the current through its
50 ohm source over the last ten LO periods of its record.  The impedance
at rf is the switch in series with the TIA's virtual ground as the mixer
transforms it, R_sw + 2 R_B / pi^2 in the model.  The model bench's block
runs at tt and 27 C put R_sw at 8.85 ohm and R_B at 1.79 ohm, so the
model's impedance is 9.2 ohm.  The transient reads 12.8 to 18.1 ohm in its
real part over the carrier range, more than the model, and the model's
gain at 1 GHz, 29.65 dB, stands 0.87 dB above the transient's.  The
impedance at rep is that of the vector modulator at mid code, which the
replica's attenuator drives.

.. list-table::
   :header-rows: 1

   * - LO (GHz)
     - Z_in at rf (ohm)
     - Z_in at rep (ohm)
     - Gain from rep at mid code (dB)
   * - 0.15
     - 14.2 -6.4j
     - 28.9 -13.2j
     - 17.43
   * - 0.5
     - 15.6 -0.6j
     - 25.1 -5.8j
     - 18.02
   * - 1
     - 18.1 -1.0j
     - 25.7 -5.8j
     - 17.88
