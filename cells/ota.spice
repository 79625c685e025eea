* Two-stage fully differential OTA
.subckt ota vdd vss in_p in_n out_p out_n cm_p cm_n vcm ibias

* bias reference, 50 uA sunk at ibias
xpref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* tail, 2.2 mA
xptail tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=440 l=0.5 nf=44 ad=127.6 as=127.6 pd=905.52 ps=905.52

* input pair, body on the tail for headroom
* Two 960 um halves a side keep the pair's own thermal noise under 1 nV/rtHz. Each
* half is its own instance because the kit's model finds no bin for one call much
* above 1000 um. L of 2 sets the first-stage gain: at 0.5 the pair's own output
* conductance held the OTA near 44 dB.
xpin_p1 x_p in_p tail tail sky130_fd_pr__pfet_01v8_lvt w=960 l=2 nf=96 ad=278.4 as=278.4 pd=1975.68 ps=1975.68
xpin_p2 x_p in_p tail tail sky130_fd_pr__pfet_01v8_lvt w=960 l=2 nf=96 ad=278.4 as=278.4 pd=1975.68 ps=1975.68
xpin_n1 x_n in_n tail tail sky130_fd_pr__pfet_01v8_lvt w=960 l=2 nf=96 ad=278.4 as=278.4 pd=1975.68 ps=1975.68
xpin_n2 x_n in_n tail tail sky130_fd_pr__pfet_01v8_lvt w=960 l=2 nf=96 ad=278.4 as=278.4 pd=1975.68 ps=1975.68

* load bias from replicas of the pair, about 50 uA
* The loads carry a fixed share of what the pair conducts, so there is no state with
* the pair starved and the loads holding x low. Keep the mirrors long: in weak
* inversion a short mirror gains about 2 from its drain voltage, and the loads then
* outrun the pair and latch the outputs high.
xprep_p rep in_p tail tail sky130_fd_pr__pfet_01v8_lvt w=45 l=2 nf=5 ad=13.05 as=13.05 pd=92.9 ps=92.9
xprep_n rep in_n tail tail sky130_fd_pr__pfet_01v8_lvt w=45 l=2 nf=5 ad=13.05 as=13.05 pd=92.9 ps=92.9
xnrep rep rep vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnrep_mirror pbias rep vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpbias_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpbias nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnbias nbias nbias nbias_deg vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 4.8 kohm, 0.24 V
xrnbias nbias_deg vss vss sky130_fd_pr__res_high_po w=1.41 l=20

* hold x up when the pair and loads are both off, about 25 uA
xpup_p x_p ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpup_n x_n ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first-stage loads, about two thirds of the pair current, the rest from the CMFB
* Source resistors cut the loads' flicker noise at x by about 1 + gm R. Keep the
* trim devices short: an 80/2 trim loads the CMFB output and took its margin to
* 21 degrees at ss 85 C.
xnload_p x_p nbias load_p vss sky130_fd_pr__nfet_01v8 w=130 l=2 nf=13 ad=37.7 as=37.7 pd=267.54 ps=267.54
xnload_n x_n nbias load_n vss sky130_fd_pr__nfet_01v8 w=130 l=2 nf=13 ad=37.7 as=37.7 pd=267.54 ps=267.54
* about 300 ohm, 0.23 V
xrload_p load_p vss vss sky130_fd_pr__res_high_po w=5.73 l=4.1
xrload_n load_n vss vss sky130_fd_pr__res_high_po w=5.73 l=4.1
xntrim_p x_p cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xntrim_n x_n cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* Miller compensation with nulling resistor
xcc_p x_p cz_p sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xrz_p cz_p out_p vss sky130_fd_pr__res_high_po w=5.73 l=2.3
xcc_n x_n cz_n sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xrz_n cz_n out_n vss sky130_fd_pr__res_high_po w=5.73 l=2.3

* second stage, about 1.1 mA a side
* R_F and the next stage load the output with about 0.6 mS, so the gain of this
* stage comes from its current more than from its length.
xnout_p out_p x_p vss vss sky130_fd_pr__nfet_01v8 w=480 l=0.9 nf=48 ad=139.2 as=139.2 pd=987.84 ps=987.84
xnout_n out_n x_n vss vss sky130_fd_pr__nfet_01v8 w=480 l=0.9 nf=48 ad=139.2 as=139.2 pd=987.84 ps=987.84
xpout_p out_p ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=1 nf=64 ad=185.6 as=185.6 pd=1317.12 ps=1317.12
xpout_n out_n ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=1 nf=64 ad=185.6 as=185.6 pd=1317.12 ps=1317.12

* common-mode sense, capacitors bypass the sense resistors
xrsense_p cm_p cm_sense vss sky130_fd_pr__res_high_po w=0.69 l=100
xrsense_n cm_n cm_sense vss sky130_fd_pr__res_high_po w=0.69 l=100
xcsense_p cm_p cm_sense sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcsense_n cm_n cm_sense sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* CMFB amplifier, 60 uA tail, mirror load
* Keep the tail current up against the compensation capacitor: 20 uA into 22 pF
* slewed so slowly that the common mode ran a limit cycle at start-up at ss 85 C.
* The pair is long so that its drains stay in saturation at ff 85 C, where the
* short pair left the reference side in triode and the outputs 42 mV above vcm.
* Its area sets the offset: every doubling of the pair costs about 2 degrees of
* CMFB margin on the extracted path.
xpctail ctail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcm_sense cmfb cm_sense ctail ctail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcm_ref cref vcm ctail ctail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The mirror's gate sits within 70 mV of the trims' gate at every corner, so both
* halves of the pair see the same drain voltage.
xncm_ref cref cref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncm_mirror cmfb cref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CMFB compensation, zero near 2.5 MHz
* Twelve units win back the margin that the long pair costs. The tail, which
* sits at the edge of saturation and carries about 47 uA at tt, slews them at
* about 2.2 V/us.
xrcm cmfb cmfb_zero vss sky130_fd_pr__res_high_po w=1.41 l=12.2
xccm1 cmfb_zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm2 cmfb_zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm3 cmfb_zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm4 cmfb_zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm5 cmfb_zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm6 cmfb_zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm7 cmfb_zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm8 cmfb_zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm9 cmfb_zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm10 cmfb_zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm11 cmfb_zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm12 cmfb_zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends ota
