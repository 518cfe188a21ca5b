.subckt int2 inp inn outp outn vrefp vrefn vcm vcmi vcmo ph1 ph1d ph2 ph2d y yb ibias vdd vss

* phase buffers
xbuf_ph1 ph1 p1 p1b vdd vss phase_buffer
xbuf_ph2 ph2 p2 p2b vdd vss phase_buffer
xbuf_ph1d ph1d p1d p1db vdd vss phase_buffer
xbuf_ph2d ph2d p2d p2db vdd vss phase_buffer

* amplifier and common-mode loop
xota sum_p sum_n outp outn cmc vbref ibias vdd vss ota2
xcmfb outp outn cmc vbref vcmo p1 p1b p2 p2b vdd vss cmfb2

* sampling of x1, which spans 0.5 to 1.1 V
* transmission gate 40/80 um: 20 kohm at 0.9 V at ss, so Cs2 and the switch junctions (0.3 pF)
* settle to 1e-6 in 93 ns; at 20/40 um x1 near 0.3 V still pulled current at the end of ph1
xsample_pn bottom_p p1d inp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsample_pp bottom_p p1db inp vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6
xsample_nn bottom_n p1d inn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsample_np bottom_n p1db inn vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6

* Cs2 bottom plates to vcm, 2 um settles 240 fF in 1.2 ns
xcm_p bottom_p p2d vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm_n bottom_n p2d vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* top plates to vcmi while sampling and to the summing nodes while integrating
* 1 um is 0.9 kohm against 320 fF
xreset_p top_p p1 vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_n top_n p1 vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsum_p top_p p2 sum_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsum_n top_n p2 sum_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC control, the same decode as the fixed group of int1
xup p2d y up_b vdd vss nand2_1
xup_i up_b neg_refn vdd vss inv_1
xdn p2d yb dn_b vdd vss nand2_1
xdn_i dn_b pos_refn vdd vss inv_1

* DAC switches for 10 units (80 fF): vrefp pfet 1.5 um is 6 kohm, vcm nfet 1.5 um is 7 kohm
xrefp_p dac_p up_b vrefp vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrefn_p dac_p pos_refn vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcm_p dac_p p1d vcm vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrefp_n dac_n dn_b vrefp vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrefn_n dac_n neg_refn vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcm_n dac_n p1d vcm vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Cs2, 30 units per side
xcs_p top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=30 mult=30
xcs_n top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=30 mult=30

* Cdac2, 10 units per side
xcd_p top_p dac_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=10 mult=10
xcd_n top_n dac_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=10 mult=10

* Ci2, 60 units per side, a2 = 1/2 and b2 = 1/6
xci_p sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=60 mult=60
xci_n sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=60 mult=60

* estimated wire loads
cwire_sum_p sum_p vss 10f
cwire_sum_n sum_n vss 10f
cwire_top_p top_p vss 10f
cwire_top_n top_n vss 10f
cwire_bottom_p bottom_p vss 10f
cwire_bottom_n bottom_n vss 10f
cwire_outp outp vss 20f
cwire_outn outn vss 20f
.ends int2
