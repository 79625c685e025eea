# delmix

delmix is the receive baseband of a short-range in-band full-duplex radio on SKY130. It is a mixer-first I/Q receiver: a four-phase 25% passive mixer on nfet_01v8_lvt switches feeds two fully differential transimpedance amplifiers (TIAs), one for I and one for Q. A second four-phase passive mixer, the vector-modulator (VM) downmixer, downconverts a replica of the transmit signal on the receiver's own LO phases and weights it into the TIA virtual grounds through binary res_high_po DACs, so that the replica cancels the transmit self-interference (SI) before the TIAs amplify it. Because replica and SI pass the same LO edges, transmit phase noise cancels with the carrier.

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

The datasheet, doc/datasheet.rst, gives the supply, the switch size, the carrier range and the flicker corner with the reasons for each, the input impedance, and the main curves against LO and baseband frequency. This README summarises it and the sign-off.

| Parameter (tt, 1.8 V, 27 C, 1 GHz LO, mid code) | Value |
|---|---|
| Conversion gain, rf to the differential I output | 28.8 dB |
| Band NF, 100 kHz to 5 MHz | 10.6 dB |
| Flicker corner | 196 kHz |
| Input impedance at rf | 18.1 - 1.0j ohm |
| Power, drivers included | 33.9 mW |

These come from the datasheet's runs of commit a8faafc on the extracted I path (gain, impedance and power from the gain bench's transient, noise from the nf bench's .noise estimate).

## Operating conditions

| Condition | Minimum | Typical | Maximum |
|---|---|---|---|
| Supply vdd | 1.71 V | 1.80 V | 1.89 V |
| Temperature | -40 C | 27 C | 85 C |
| LO frequency (25% four-phase, full swing) | 0.15 GHz | | 1 GHz |
| Source impedance of rf and rep | | 50 ohm | |
| Load on each TIA output pair | | 20 kohm across, 1 pF to ground a side | |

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

## Status

| Block | Schematic | Layout | DRC | LVS | Model |
|---|---|---|---|---|---|
| rx_path (switches, drivers, TIA) | done | drawn in Magic, extracted into every whole-channel bench | clean | match | gain and noise in delmix/model.py |
| vm, vm_dac | done, with the off slices dumped and the VM nodes held | not drawn | | | code choice, quantization and compression in delmix/model.py |
| bias | done | not drawn | | | |

## Results

The figures below come from the sign-off run of a fresh clone of commit 61bf50e (`signoff run signoff/delmix.toml` inside `.ci/run`, with an empty HOME), whose spec check met every row, with the extracted rx_path in every whole-channel bench and the vm and bias schematics (the held VM); its four planted faults were caught, and delmix.toml and rx_path.toml ended in SIGNOFF PASS. Each is the worst over the row's corners and temperatures. The sign-off writes every figure with its corner to build/signoff/delmix/ and spec/table.md, and signoff/pending holds each row that is not met, with its best figure.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Conversion gain, 1 GHz LO, I path, extracted | at least 22 dB | 27.7 dB | ff 85 C | met; 27.7 to 29.5 dB over every corner and temperature |
| Power at 1 GHz LO, drivers included | at most 40 mW | 33.9 mW | tt 27 C | met |
| DSB band NF (total output noise from 100 kHz to 5 MHz against the source's share), mid code | at most 15 dB | 11.9 dB | ff 85 C | met; the 12 dB stretch reads met on the equivalent, but referred to the transient's gain the worst is 12.9 dB (``make s4``, below) |
| TIA differential loop phase margin, extracted | at least 55 deg | 60.7 deg | ff -40 C | met |
| CMFB loop phase margin, extracted | at least 45 deg | 46.6 deg | ff -40 C | met |
| Bias start-up | at most 2 us | 1.97 us | ss 85 C | met |
| Cancellation of a -18 dBm SI, 0.5 GHz LO, mismatch samples, at the model's code | at least 24 dB | 31.5 dB | ff sample 1 | met; 31.5 to 38.6 dB over the six samples, so the 27 dB stretch is met too |
| Whole channel cancels the SI, typical corner | at least 24 dB | 37.0 dB | tt | met at the first code, (-20, 4) |
| Whole channel cancels the SI, every corner | at least 24 dB | 32.8 dB | ss | met; tt 37.0 dB, ss 32.8 dB, ff 37.3 dB; the full-level runs at reltol 2e-4 are converged at tt but not at ss and ff, where the first codes read 30.7 and 35.4 dB with their full-level runs at 5e-5 (pending row cancel_convergence) |
| Model against transistors, cancellation depth | within 2 dB | 0.58 dB | tt | met at tt, where the row is judged; the ss and ff runs' first codes came within 1.28 and 0.90 dB, and five of the six mismatch samples within 0.26 to 1.05 dB, but the ss sample 2 run predicted 44.5 dB and measured 38.6 dB (5.89 dB off, pending row model_compression); with the full-level runs converged the ss miss would read about 3.4 dB (pending row cancel_convergence; doc/cancel_accuracy.rst, sixth study) |
| Floor in 5 MHz, model | at most -80 dBm | -87.6 dBm | ff | met (model, from the extracted I path's block runs); the 115 ns SI path sets it |

Over carrier and corners (records of commit 07064ec, the same circuit, extracted I path): the replica fits the half-axis model within 0.058 to 0.234% at 0.15, 0.5 and 1 GHz in every quadrant (doc/r2_weights.rst); the canceller reached 29.0 and 30.8 dB at 1 GHz and 31.2 to 43.2 dB at 0.15 GHz (doc/carriers.rst), and 32.7 to 35.2 dB at slow hot and fast cold (doc/corners_cancel.rst); the model's first code missed by more than 2 dB at every 0.15 GHz phase and at ss 85 C with the SI at 45 degrees, which signoff/pending lists.

Outside the sign-off, ``make crossed`` held every row at the four crossed corners with the extracted I path and the held VM (doc/crossed.rst, commit b1589c7). Only the power row, which the specification sets at typical, read above its limit there, 41.1 mW at ff, 1.71 V, 85 C with the passives low. The power is not judged at the sign-off's own ff corner, where it reads 49.3 mW at 85 C (the gain bench at ff, commit 41ca357). ``make crossed-cancel`` cancelled 32.5 to 43.5 dB at the four crossed corners (doc/crossed_cancel.rst, commit 41ca357, the same cells). The model's first code came within 0.16 to 1.18 dB of its prediction, except at ss, 1.71 V, -40 C with the passives low, where the run measured 8.06 dB deeper than predicted, as at the sign-off's own ss corner (pending row model_compression).

## Running it

You need ngspice, Magic, netgen and KLayout, the SKY130 PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest, GNU make, and `signoff`, the project's sign-off command, which judges every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make` | Draws and extracts rx_path, then runs the whole channel at the typical corner (tt, 1.8 V, 27 C) through every bench, one after the other, with each run's progress, and prints every figure with the sign-off's verdict of its row. It goes on past an unmet row. |
| `make test` | What CI runs: the pytest tests, the pending list, the layout, then `signoff run` on each configuration in signoff/. A fresh clone of commit 61bf50e took 1 h 53 min and 419 CPU-minutes on an eight-core machine whose reference transient cost 0.386 ms a point (both configurations ended in SIGNOFF PASS), with cancel runs of 116,005 to 155,051 accepted time points; the same machine took 3,998 to 5,267 s a cancel run before, and an earlier eight-core machine at 0.23 ms a point ran the older bench's CI of commit 56db36e in 1 h 6 min. The CI of commit 94555d8 did not finish within 120 minutes (doc/cpu.rst). |
| `make layout` | Draws rx_path (layout/rx_path.tcl) into build/layout/rx_path.gds and extracts it for simulation. |
| `make picture` | Redraws the layout picture, doc/rx_path.png. |
| `make crossed` | Runs the short benches at the crossed corners and writes doc/crossed.rst. |
| `make crossed-cancel` | Runs the cancel bench at the four crossed corners and writes doc/crossed_cancel.rst. |
| `make datasheet` | Runs the gain bench at tt, 1.8 V, 27 C over the carrier range, from rf and from rep, and at both ends of the supply, the nf bench over the carrier range and at every corner, and the model bench at tt, 27 C for the switch and virtual-ground resistances, and writes doc/datasheet.rst with its curves (doc/datasheet_carrier.png, doc/datasheet_noise.png). It needs matplotlib. |
| `make s4` | Compares the conversion gain that the nf bench's linear equivalent implies with the gain bench's transient, from rf and from rep, at 0.15 and 1 GHz at tt, ss and ff, and writes doc/s4_transient.rst. |
| `make r9` | Cancellation at tt, 0.5 GHz, with the SI at eight phases 45 degrees apart, on the extracted I path, written to doc/r9_phases.rst. |
| `make carriers` | Cancellation at tt at 0.15 and 1 GHz with the SI at the four diagonal phases, written to doc/carriers.rst. |
| `make corners-cancel` | Cancellation at slow hot and fast cold at 0.5 GHz and in the 0.15 GHz band at ss, written to doc/corners_cancel.rst. |
| `make r8` | The gain against a 16-phase sweep at ss -40 C, written to doc/r8_sweep.rst. |
| `make cells` | Writes cells/vm.spice and cells/vm_dac.spice from tools/vm_cells.py. |
| `make cpu` | ngspice's accepted and rejected time points, Newton iterations and analysis seconds, summed per bench and corner from the last sign-off (or from `RUN=FOLDER`). |
| `make r2` | Replica weights against the half-axis model at 0.15, 0.5 and 1 GHz in each quadrant at tt, written to doc/r2_weights.rst. |
| `make r22` | The VM's linearity at each band's replica level and 10 dB below at ss -40 C and 85 C, written to doc/r22_levels.rst. |
| `make distortion` | The VM's full-level compression at tt, ss and ff at the nominal draw, from the replica alone at (2, 2) stepped from 6 dB below its level to it, printed by signoff sim into build/signoff/records. |
| `make nf-codes` | NF at mid code and at the largest canceller codes at every corner, written to doc/nf_codes.rst. |
| `make reference` | Times the fixed reference transient, benches/reference.sp, which gives this machine's speed beside any CPU figure. |
| `python3 tools/level_study.py FOLDER [BELOW_DB ...] [--reltol X]` | Repeats a cancel run's first-code full-level deck with the SI and the replica lowered (5 and 10 dB by default), or at another reltol, and prints the depth of each against the run's own SI response at that code. |
| `python3 tools/settling_study.py RECORD START:STOP[:HARMONICS[:DECAYS]] ...` | Refits one cancel run's record over other windows, with settling decays in the fit, as in the cancel bench's accuracy study. |

## Cells

| Cell | File | Contents | Note |
|---|---|---|---|
| delmix | cells/delmix.spice | Top level: bias, two rx_path, vm and the wire-load estimates between them | |
| rx_path | cells/rx_path.spice | Two mixer switches with their LO drivers, one TIA with R_F (2 kohm), C_F (6 pF) and C_BB (28.8 pF a side) | doc/rx_path.rst |
| ota | cells/ota.spice | Two-stage Miller OTA with continuous-time CMFB | doc/ota.rst |
| lo_driver | cells/lo_driver.spice | Tapered inverter chain from an LO pin to a switch gate | |
| vm | cells/vm.spice | Four VM switches with drivers, the code-bit inverters, the dump node and four vm_dac | doc/vm.rst |
| vm_dac | cells/vm_dac.spice | Five binary res_high_po slices per side with per-slice sign steering and a dump switch each, and the VM node hold capacitors | doc/vm.rst |
| bias | cells/bias.spice | Beta multiplier with start-up, the TIA bias currents and vcm | |

## Testbenches

| Bench | Kind | Figures |
|---|---|---|
| gain | deck, whole channel at mid code | gain_db from one run that steps a zero-offset 1 GHz tone through 0, 90, 180 and 270 degrees every 30 ns and fits each step's settling tail; power_mw; zin_re_ohm and zin_im_ohm, the driven port's impedance at the LO frequency |
| nf | deck, linear equivalent at mid code | nf_db, the worse of 0.15 and 1 GHz LO; each LO's band NF, the gain that the equivalent implies from rf and from rep, and the flicker corner of its spot noise |
| stability | deck, rx_path and bias with every load | pm_deg and cm_pm_deg from double-injection probes between out and fb, the least over the LO stopped with every switch open and stopped in one phase |
| startup | deck, whole channel with the LO stopped | settle_us, the worst of four starts |
| vground | deck, rx_path and the VM DACs, AC | ota_gain_db and the I path's transimpedance at mid code and at (0, 0) |
| cancel | command, whole channel | cancel_db, first_cancel_db, model_error_db, the codes, the quantization limit and the fitted droop |
| model | command, operating point, AC and noise runs of the blocks, and the model | floor_dbm (the worse of a short and a 115 ns SI path), and the model's gain and NF |

Every bench feeds rf and rep from 50 ohm sources through 1 nF board capacitors, drives the LO pins with 25% pulses of 40 ps edges through 100 ohm (behavioural sources of the trapezoid, which set no breakpoints), drives the code pins through 1 kohm, and loads each TIA output pair with 20 kohm across it and 1 pF from each side to ground. No bench guesses an operating point inside rx_path, and a run whose log warns of a guess on a missing node fails. Every transient window checks that each output pair's common mode stays within 50 mV of vcm at every sample.

The cancel bench chooses the code as the channel is meant to be calibrated. Low-level block runs feed the channel model in delmix/model.py, which holds one response per half-axis of the code and a droop, picks a code and predicts its depth: the SI alone at mid code over a short window, which only points to the quadrant; the replica alone at two codes of the quadrant at the guessed loading, which give the half-axes with the droop held at zero; a third replica run at the model's code when its loading lies more than two units from theirs, which fits the droop; and the SI alone again at the code that the fitted replica wants, the only SI response that the model takes. The runs that the model takes its responses from run at reltol 3e-4, because at 1e-3 the SI runs were about 3% off (Cancel bench accuracy, sixth study). The prediction is linear: the VM's compression is a property of the corner, which the distortion bench prints outside the sign-off (`make distortion`), and carrying it moved the prediction away from the transistors (design failure note: the model misses the full-level depth at tt with the held VM). A full-level run at that code, at reltol 2e-4, measures the residual, fitted with a term for its third harmonic, the model corrects the code once, and a final full-level run measures cancel_db where the correction moved the code. first_cancel_db is the depth at the first code, and model_error_db the difference between the prediction and first_cancel_db. The nine sign-off runs take fixed SI phases that cover every code quadrant, both diagonals and a near-worst rounding, and all runs of one sample share one netlist and seed. The cancel accuracy record (doc/cancel_accuracy.rst) gives the runs, the settings studies and the half-axis responses.

The noise figure is a band noise figure, the total output noise from 100 kHz to 5 MHz against the source's share of it, with the antenna's and the replica's 50 ohm sources at 290 K whatever the die's temperature. It comes from a .noise estimate on a linear equivalent of the mixers after Soer et al., "Unified Frequency-Domain Analysis of Switched-Series-RC Passive Mixers and Samplers". ngspice has no periodic noise analysis, so each switch appears as an on-state transistor and each virtual ground as the baseband conductance of its switch into C_BB, which the TIA drains through the period (doc/model.rst), with the harmonic folding computed for 0.15 and 1 GHz. The nf bench prints the conversion gain that its equivalent implies, and ``make s4`` compares it with the gain bench's transient at tt, ss and ff (doc/s4_transient.rst, commit 3b36f7f, extracted I path). From rf the equivalent stands 0.21 to 0.37 dB above the transient at 0.15 GHz and 0.48 to 1.49 dB above it at 1 GHz, so the band NF is optimistic by about as much. Referred to the transient's gain, the worst NF at mid code is 12.86 dB (ss, 85 C, 1 GHz LO), which meets 15 dB but not the 12 dB stretch. From rep the equivalent stands 0.34 to 1.26 dB above the transient, which overstates the replica source's noise. The spot noise figure rises toward 100 kHz from flicker noise in the OTA, mostly that of its CMFB trim devices. The nf bench reads the flicker corner on its spot noise, and the datasheet gives it at 196 kHz at tt, 1.8 V, 27 C and 135 to 341 kHz over the corners, the highest at ff, 1.89 V, 85 C, where the spot NF at 100 kHz is 18.2 dB with a 0.15 GHz LO and 18.0 dB with a 1 GHz LO (``make datasheet``, runs of commit a8faafc, extracted I path).

## Layout

rx_path is drawn by layout/rx_path.tcl from the kit's device generators and is extracted with capacitance only. Magic writes each finger of a drawn transistor as its own device, so layout/simnetlist.py joins the fingers of each drawn device before the benches simulate the cell. It also writes the wiring capacitances sorted by their nets, because Magic's order changes from one extraction to the next and moved the cancel bench's prediction by up to 3.3 dB. The sign-off's own DRC, LVS and extraction checks run on the GDS. In the sign-off runs of commits 5b48872 and 57a6951 the cell measured 278,157 um2 and carried 11.2 pF of extracted wiring capacitance. doc/rx_path.rst gives the floorplan and where the capacitance sits.

![rx_path layout](doc/rx_path.png)

## Records

The measurement, code-choice and netlist code is in delmix/ and layout/, with its tests in tests/. Design failures met so far, with their causes and fixes, are in doc/failures/. The datasheet is doc/datasheet.rst. The design review of the plan is in doc/design_review.rst, the CPU time of every bench in doc/cpu.rst, and the crossed-corner, R1 and R8 runs in doc/crossed.rst, doc/r1_codes.rst and doc/r8_sweep.rst. The cancel bench's records over SI phase, carrier and corner are doc/r9_phases.rst, doc/carriers.rst and doc/corners_cancel.rst.
