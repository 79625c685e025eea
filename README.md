# delmix

delmix is the receive baseband of a short-range in-band full-duplex radio on SKY130. It is a mixer-first I/Q receiver: a four-phase 25% passive mixer on nfet_01v8_lvt switches feeds two fully differential transimpedance amplifiers (TIAs), one for I and one for Q. A second four-phase passive mixer, the vector-modulator (VM) downmixer, downconverts a replica of the transmit signal on the receiver's own LO phases and weights it into the TIA virtual grounds through binary res_high_po DACs, so that the replica cancels the transmit self-interference (SI) before the TIAs amplify it. Because replica and SI pass the same LO edges, transmit phase noise cancels with the carrier.

## Block diagram

```
 lo0 lo90 lo180 lo270  (25% four-phase LO, 0.15 to 1 GHz)
   |    |    |     |
rf o--+--[rx_path I: switches lo0/lo180, drivers]--sum_i_p/n--[TIA I]--out_i_p/n
 50R  |                                                 ^^
      +--[rx_path Q: switches lo90/lo270, drivers]--sum_q_p/n--[TIA Q]--out_q_p/n
                                                        ^^
rep o----[vm: four switches, drivers]--I_vm,Q_vm--[DACs a->I, -b->I, b->Q, a->Q]
                                                   codes a, b: sign + 5 bits
bias: beta multiplier with start-up --> ibias_i, ibias_q, vcm
```

## Results

The figures below come from the schematic: `signoff sim` runs of each bench at every corner and temperature of its row on commit 77b7533, and for the cancel bench the same nine runs driven in the sign-off's own run folders. The layout is not drawn yet. CI repeats every run with `signoff run`; its spec/table.md is the record.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Conversion gain, 1 GHz LO, I path | at least 22 dB | 27.3 dB | tt 85 C | met (tt -40 C 28.2, ss 85 C 27.6, ff -40 C 27.4 dB) |
| Power at 1 GHz LO, drivers included | at most 40 mW | 24.3 mW | tt | met |
| DSB NF, 100 kHz to 5 MHz, mid code, worse of 0.15 and 1 GHz | at most 15 dB | 12.9 dB | ff 85 C | met; stretch 12 dB missed at ff 85 C only |
| Cancellation of a -18 dBm SI, 0.5 GHz LO, mismatch samples | at least 24 dB | 33.8 dB | ff sample 2 | met, and the 27 dB stretch |
| Whole channel cancels the SI, typical corner | at least 24 dB | 29.5 dB | tt | met |
| Whole channel cancels the SI, every corner | at least 24 dB | 29.5 dB | tt | met (ss 50.5, ff 34.1 dB) |
| Model against transistors, cancellation depth | within 2 dB | 6.4 dB | tt | unmet, on the pending list |
| TIA differential loop phase margin | at least 55 deg | 63.7 deg | ff -40 C | met |
| CMFB loop phase margin | at least 45 deg | 50.6 deg | ff -40 C | met |
| Bias start-up | at most 2 us | 1.71 us | ss -40 C | met |
| Floor in 5 MHz, model | at most -80 dBm | | | not built: the model comes later |

The gain at tt 27 C, ss -40 C and ff 85 C and the power were read before the last change to the gain bench (an op before its transient) and were 27.9, 28.5 and 25.5 dB and 24.3 mW; the other gain figures are from the final bench. Open items and their reasons are in signoff/pending.

## Set-up

You need ngspice, the SKY130 PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest, GNU make, and `signoff`, the sign-off command that judges every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending.

| Command | What it does |
|---|---|
| `make` | Runs the whole channel at the typical corner through every bench and prints its figures. |
| `make test` | What CI runs: the pytest tests, then `signoff run` on each configuration in signoff/, then the pending list. |
| `make r1` | Cancellation at tt and at ss 85 C with the SI at 0 and 45 degrees (design review case R1). |
| `make cpu` | CPU seconds of every bench run of the last sign-off. |

## Cells

| Cell | File | Contents |
|---|---|---|
| delmix | cells/delmix.spice | Top level: bias, two rx_path, vm and the wire-load estimates between them. |
| rx_path | cells/rx_path.spice | Two mixer switches with their LO drivers, one TIA with R_F, C_F and C_BB. |
| ota | cells/ota.spice | Two-stage Miller OTA with continuous-time CMFB. |
| lo_driver | cells/lo_driver.spice | Tapered inverter chain from an LO pin to a switch gate. |
| vm | cells/vm.spice | Four VM switches with drivers, the code-bit inverters and four vm_dac. |
| vm_dac | cells/vm_dac.spice | Five binary res_high_po slices per side with per-slice sign steering. |
| bias | cells/bias.spice | Beta multiplier with start-up, the TIA bias currents and vcm. |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| rf | input | Antenna input from a 50 ohm source, AC-coupled on the board |
| rep | input | Transmit replica from a 50 ohm source, AC-coupled on the board |
| lo0, lo90, lo180, lo270 | input | Non-overlapping 25% LO phases, full swing |
| a_sign, a4 to a0 | static input | Code a, sign and magnitude, -31 to +31 |
| b_sign, b4 to b0 | static input | Code b, same format |
| out_i_p, out_i_n, out_q_p, out_q_n | output | TIA outputs, common mode at vcm (0.6 V) |

## Testbenches

| Bench | Kind | Figures |
|---|---|---|
| gain | deck, whole channel at mid code | gain_db from one run that steps a zero-offset 1 GHz tone through 0, 90, 180 and 270 degrees; power_mw |
| nf | deck, linear equivalent at mid code | nf_db, the worse of 0.15 and 1 GHz LO |
| stability | deck, rx_path and bias with every load | pm_deg and cm_pm_deg from double-injection probes between out and fb, the least over the LO stopped with every switch open and stopped in one phase |
| startup | deck, whole channel with the LO stopped | settle_us, the worst of four starts: a 1 us supply ramp, the end of a 50 us ramp, a zero state at full supply, and the TIA sum and output nodes at vdd; every TIA output must also settle within 50 mV of vcm |
| cancel | command, whole channel | cancel_db, model_error_db and the chosen codes |

Every bench feeds rf and rep from 50 ohm sources through 1 nF board capacitors, drives the LO pins with 25% pulses of 40 ps edges through 100 ohm, drives the code pins through 1 kohm, and loads each TIA output pair with 20 kohm across it and 1 pF from each side to ground. The LO starts with lo0 high, so that the operating point sets rf and rep at vcm through a conducting switch. The transient benches start the TIA outputs and sum nodes at vcm and wait before their first window, and every window checks that the outputs sit at vcm.

The cancel bench chooses the code in the way the channel is meant to be calibrated. Three low-level runs (the SI alone at mid code, the replica alone at (16, 8) and (8, 16)) feed the model in delmix/canceller.py, which picks a code and predicts its depth. A full-level run at that code measures the residual, and up to two more full-level runs correct the code, first along the model's slope and then along the slope that the full-level runs measured. cancel_db is the depth of the best full-level run, on the worse of the I and Q outputs, referred to the small-signal SI response of the first pass. model_error_db compares the first-pass prediction with the full-level run at that same code. The nine sign-off runs take fixed SI phases that cover every code quadrant, both diagonals and a near-worst rounding. All runs of one sample share one netlist and seed, and the bench fails unless ibias_i agrees to 1e-4 across them.

The noise figure is a .noise estimate on a linear equivalent of the mixer after Soer et al., "Unified Frequency-Domain Analysis of Switched-Series-RC Passive Mixers and Samplers". ngspice has no periodic noise analysis, so each switch appears as an on-state transistor and each virtual ground as the windowed conductance of its source, with the harmonic folding computed for the on-time and C_BB at 0.15 and 1 GHz.

The measurement and code-choice code is in delmix/, with its tests in tests/. tools/vm_cells.py writes cells/vm.spice and cells/vm_dac.spice (`make cells`). Design failures met so far, with their causes and fixes, are in doc/failures/, and the design review of the plan is in doc/design_review.rst.
