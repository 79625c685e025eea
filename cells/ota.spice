* Two-stage fully differential OTA
.subckt ota vdd vss in_p in_n out_p out_n cm_p cm_n vcm ibias

* bias reference, 50 uA sunk at ibias
xpref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* tail, 2.2 mA
xptail tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=440 l=0.5 nf=44 ad=127.6 as=127.6 pd=905.52 ps=905.52

* input pair, body on the tail for headroom
* Two 960 um halves a side give about 14 mS at 1.1 mA, which keeps the pair's own
* thermal noise under 1 nV/rtHz. Each half is its own instance because the kit's
* model finds no bin for one call much above 1000 um.
xpin_p1 x_p in_p tail tail sky130_fd_pr__pfet_01v8_lvt w=960 l=0.5 nf=96 ad=278.4 as=278.4 pd=1975.68 ps=1975.68
xpin_p2 x_p in_p tail tail sky130_fd_pr__pfet_01v8_lvt w=960 l=0.5 nf=96 ad=278.4 as=278.4 pd=1975.68 ps=1975.68
xpin_n1 x_n in_n tail tail sky130_fd_pr__pfet_01v8_lvt w=960 l=0.5 nf=96 ad=278.4 as=278.4 pd=1975.68 ps=1975.68
xpin_n2 x_n in_n tail tail sky130_fd_pr__pfet_01v8_lvt w=960 l=0.5 nf=96 ad=278.4 as=278.4 pd=1975.68 ps=1975.68

* load bias, 50 uA diode degenerated like the loads
xpbias nbias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xnbias nbias nbias nbias_deg vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 4.8 kohm, 0.24 V
xrnbias nbias_deg vss vss sky130_fd_pr__res_high_po w=1.41 l=20

* latch release
* Outputs that start near vdd lift the inputs through R_F and starve the pair. The tail
* then rises above the ibias pin, the spill device conducts and its current is taken
* from the load bias, so the loads let go of x before the pair does and x rises.
* The steal is gated by the CMFB reference branch, which conducts only while the
* outputs sit high, so a low start cannot cut the loads.
xpspill spill ibias tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xnspill spill spill vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsteal nbias spill steal vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xngate steal cref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* hold x up when the pair and loads are both off
xpup_p x_p ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpup_n x_n ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first-stage loads, 0.75 mA fixed plus about 0.35 mA from the CMFB
* Source resistors cut the loads' flicker noise at x by about 1 + gm R. Keep the
* trim devices short and undegenerated. When the outputs start low the tail gives
* well over its working current, and a weaker trim leaves the TIA stuck low or
* swinging rail to rail at ss.
xnload_p x_p nbias load_p vss sky130_fd_pr__nfet_01v8 w=130 l=2 nf=13 ad=37.7 as=37.7 pd=267.54 ps=267.54
xnload_n x_n nbias load_n vss sky130_fd_pr__nfet_01v8 w=130 l=2 nf=13 ad=37.7 as=37.7 pd=267.54 ps=267.54
* about 300 ohm, 0.23 V
xrload_p load_p vss vss sky130_fd_pr__res_high_po w=5.73 l=4.1
xrload_n load_n vss vss sky130_fd_pr__res_high_po w=5.73 l=4.1
xntrim_p x_p cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xntrim_n x_n cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* Miller compensation with nulling resistor
xcc_p x_p cz_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrz_p cz_p out_p vss sky130_fd_pr__res_high_po w=5.73 l=2.3
xcc_n x_n cz_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrz_n cz_n out_n vss sky130_fd_pr__res_high_po w=5.73 l=2.3

* second stage, about 0.9 mA a side
* L of 0.6 keeps its flicker noise small at ff, where the first stage has the least gain
xnout_p out_p x_p vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.6 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28
xnout_n out_n x_n vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.6 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28
xpout_p out_p ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28
xpout_n out_n ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28

* common-mode sense, capacitors bypass the sense resistors
xrsense_p cm_p cm_sense vss sky130_fd_pr__res_high_po w=0.69 l=100
xrsense_n cm_n cm_sense vss sky130_fd_pr__res_high_po w=0.69 l=100
xcsense_p cm_p cm_sense sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcsense_n cm_n cm_sense sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* CMFB amplifier, 20 uA tail, mirror load
xpctail ctail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcm_sense cmfb cm_sense ctail ctail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcm_ref cref vcm ctail ctail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncm_ref cref cref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncm_mirror cmfb cref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CMFB compensation, zero near 7 MHz
xrcm cmfb cmfb_zero vss sky130_fd_pr__res_high_po w=1.41 l=12.2
xccm1 cmfb_zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm2 cmfb_zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm3 cmfb_zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm4 cmfb_zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends ota
