* Receive mixer half and TIA
.include lo_driver.spice
.include ota.spice

.subckt rx_path vdd vss rf lo_p lo_n sum_p sum_n out_p out_n fb_p fb_n vcm ibias

* switch drivers
xdrive_p vdd vss lo_p gate_p lo_driver
xdrive_n vdd vss lo_n gate_n lo_driver

* mixer switches, Ron about 9 ohm at vcm (140 um for margin at ss)
xswitch_p rf gate_p sum_p vss sky130_fd_pr__nfet_01v8_lvt w=140 l=0.15 nf=28 ad=40.6 as=40.6 pd=296.24 ps=296.24
xswitch_n rf gate_n sum_n vss sky130_fd_pr__nfet_01v8_lvt w=140 l=0.15 nf=28 ad=40.6 as=40.6 pd=296.24 ps=296.24

* TIA amplifier
xamp vdd vss sum_p sum_n out_p out_n fb_p fb_n vcm ibias ota

* feedback resistors, 2 kohm
xrf_p fb_n sum_p vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrf_n fb_p sum_n vss sky130_fd_pr__res_high_po w=2.85 l=16.3

* feedback capacitors, 6 pF for a 13 MHz pole
xcf_p1 fb_n sum_p sky130_fd_pr__cap_mim_m3_1 w=28 l=27
xcf_p2 fb_n sum_p sky130_fd_pr__cap_mim_m3_1 w=28 l=27
xcf_p3 fb_n sum_p sky130_fd_pr__cap_mim_m3_1 w=28 l=27
xcf_p4 fb_n sum_p sky130_fd_pr__cap_mim_m3_1 w=28 l=27
xcf_n1 fb_p sum_n sky130_fd_pr__cap_mim_m3_1 w=28 l=27
xcf_n2 fb_p sum_n sky130_fd_pr__cap_mim_m3_1 w=28 l=27
xcf_n3 fb_p sum_n sky130_fd_pr__cap_mim_m3_1 w=28 l=27
xcf_n4 fb_p sum_n sky130_fd_pr__cap_mim_m3_1 w=28 l=27

* baseband capacitors, 29 pF a side, near current mode down to 0.15 GHz
xcbb_p sum_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16
xcbb_n sum_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16

.ends rx_path
