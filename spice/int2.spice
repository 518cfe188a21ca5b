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
xcs_p01 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p02 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p03 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p04 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p05 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p06 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p07 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p08 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p09 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p10 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p11 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p12 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p13 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p14 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p15 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p16 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p17 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p18 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p19 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p20 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p21 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p22 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p23 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p24 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p25 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p26 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p27 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p28 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p29 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p30 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n01 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n02 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n03 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n04 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n05 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n06 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n07 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n08 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n09 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n10 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n11 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n12 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n13 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n14 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n15 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n16 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n17 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n18 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n19 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n20 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n21 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n22 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n23 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n24 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n25 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n26 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n27 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n28 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n29 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n30 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85

* Cdac2, 10 units per side
xcdac_p01 top_p dac_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p02 top_p dac_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p03 top_p dac_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p04 top_p dac_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p05 top_p dac_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p06 top_p dac_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p07 top_p dac_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p08 top_p dac_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p09 top_p dac_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p10 top_p dac_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n01 top_n dac_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n02 top_n dac_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n03 top_n dac_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n04 top_n dac_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n05 top_n dac_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n06 top_n dac_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n07 top_n dac_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n08 top_n dac_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n09 top_n dac_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n10 top_n dac_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85

* Ci2, 60 units per side, a2 = 1/2 and b2 = 1/6
xci_p01 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p02 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p03 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p04 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p05 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p06 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p07 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p08 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p09 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p10 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p11 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p12 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p13 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p14 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p15 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p16 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p17 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p18 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p19 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p20 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p21 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p22 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p23 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p24 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p25 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p26 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p27 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p28 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p29 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p30 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p31 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p32 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p33 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p34 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p35 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p36 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p37 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p38 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p39 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p40 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p41 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p42 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p43 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p44 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p45 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p46 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p47 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p48 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p49 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p50 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p51 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p52 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p53 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p54 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p55 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p56 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p57 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p58 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p59 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_p60 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n01 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n02 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n03 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n04 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n05 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n06 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n07 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n08 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n09 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n10 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n11 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n12 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n13 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n14 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n15 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n16 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n17 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n18 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n19 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n20 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n21 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n22 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n23 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n24 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n25 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n26 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n27 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n28 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n29 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n30 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n31 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n32 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n33 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n34 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n35 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n36 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n37 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n38 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n39 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n40 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n41 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n42 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n43 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n44 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n45 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n46 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n47 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n48 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n49 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n50 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n51 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n52 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n53 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n54 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n55 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n56 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n57 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n58 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n59 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xci_n60 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85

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
