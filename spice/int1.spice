.subckt int1 inp inn outp outn vrefp vrefn vcm vcmi vcmo p1 p1b p2 p2b p1d p1db p2d
+ pos_refp_b1 pos_refn1 neg_refp_b1 neg_refn1 cm1
+ pos_refp_b2 pos_refn2 neg_refp_b2 neg_refn2 cm2
+ pos_refp_b4 pos_refn4 neg_refp_b4 neg_refn4 cm4
+ pos_refp_b8 pos_refn8 neg_refp_b8 neg_refn8 cm8
+ pos_refp_b16 pos_refn16 neg_refp_b16 neg_refn16 cm16
+ pos_refp_b89 pos_refn89 neg_refp_b89 neg_refn89 cm89
+ ibias vdd vss

* amplifier and common-mode loop
* sum_n is the inverting input, so the positive input's charge lands on outp
xota sum_p sum_n outp outn cmc vbref ibias vdd vss ota1
xcmfb outp outn cmc vbref vcmo p1 p1b p2 p2b vdd vss cmfb1

* input switches, bootstrapped because inp and inn cross 0.75 to 1.15 V
xboot_p inp bottom_p p1d p1db vdd vss bootstrap
xboot_n inn bottom_n p1d p1db vdd vss bootstrap

* a drawn group of fingers is one instance of m fingers with mult = m, with the junctions
* of a middle finger as extracted (each shared column split between the fingers on either side)

* Cs1 bottom plates to vcm, 10 kohm um at 0.7 V, 10 um (8 fingers of 1.25) settles 0.96 pF in 1 ns
xcm_p bottom_p p2d vcm vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.18125 as=0.18125 pd=1.54 ps=1.54 m=8 mult=8
xcm_n bottom_n p2d vcm vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.18125 as=0.18125 pd=1.54 ps=1.54 m=8 mult=8

* top plates to vcmi while sampling, 0.93 kohm um at 0.2 V, 4 um settles 1.92 pF in 0.5 ns
xreset_p top_p p1 vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_n top_n p1 vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* top plates to the summing nodes while integrating, same width as the reset
xsum_p top_p p2 sum_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsum_n top_n p2 sum_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DAC group switches, widths in step with the group so every group settles alike
* vrefp pfet 9 kohm um at 1.3 V, vcm nfet 10 kohm um at 0.7 V, vrefn nfet 0.8 kohm um at 0.1 V
* about 0.15 um per unit keeps each group near 0.5 ns, with 0.42 um the floor
* vcm switches of the 1, 2 and 4 unit groups are 1.2 um: at ss, -40 C, 1.62 V an nfet passing
* 0.7 V sits near its threshold, and at 0.42 um it left the drawn 1 and 2 unit groups, with
* about 45 fF of wiring each, 0.2 V above vcm at the end of ph1 after a vrefp cycle
* 2.4 um is drawn as 2 fingers of 1.2, 3 um as 2 of 1.5 and 13 um as 8 of 1.625
xrefp_p1 dac_p1 pos_refp_b1 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrefn_p1 dac_p1 pos_refn1 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcm_p1 dac_p1 cm1 vcm vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrefp_p2 dac_p2 pos_refp_b2 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrefn_p2 dac_p2 pos_refn2 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcm_p2 dac_p2 cm2 vcm vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrefp_p4 dac_p4 pos_refp_b4 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrefn_p4 dac_p4 pos_refn4 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcm_p4 dac_p4 cm4 vcm vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrefp_p8 dac_p8 pos_refp_b8 vrefp vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrefn_p8 dac_p8 pos_refn8 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcm_p8 dac_p8 cm8 vcm vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrefp_p16 dac_p16 pos_refp_b16 vrefp vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.174 as=0.174 pd=1.49 ps=1.49 m=2 mult=2
xrefn_p16 dac_p16 pos_refn16 vrefn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xvcm_p16 dac_p16 cm16 vcm vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.174 as=0.174 pd=1.49 ps=1.49 m=2 mult=2
xrefp_p89 dac_p89 pos_refp_b89 vrefp vdd sky130_fd_pr__pfet_01v8 w=1.625 l=0.15 ad=0.2356 as=0.2356 pd=1.915 ps=1.915 m=8 mult=8
xrefn_p89 dac_p89 pos_refn89 vrefn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79 m=2 mult=2
xvcm_p89 dac_p89 cm89 vcm vss sky130_fd_pr__nfet_01v8 w=1.625 l=0.15 ad=0.2356 as=0.2356 pd=1.915 ps=1.915 m=8 mult=8
xrefp_n1 dac_n1 neg_refp_b1 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrefn_n1 dac_n1 neg_refn1 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcm_n1 dac_n1 cm1 vcm vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrefp_n2 dac_n2 neg_refp_b2 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrefn_n2 dac_n2 neg_refn2 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcm_n2 dac_n2 cm2 vcm vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrefp_n4 dac_n4 neg_refp_b4 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrefn_n4 dac_n4 neg_refn4 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcm_n4 dac_n4 cm4 vcm vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrefp_n8 dac_n8 neg_refp_b8 vrefp vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrefn_n8 dac_n8 neg_refn8 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcm_n8 dac_n8 cm8 vcm vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrefp_n16 dac_n16 neg_refp_b16 vrefp vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.174 as=0.174 pd=1.49 ps=1.49 m=2 mult=2
xrefn_n16 dac_n16 neg_refn16 vrefn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xvcm_n16 dac_n16 cm16 vcm vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.174 as=0.174 pd=1.49 ps=1.49 m=2 mult=2
xrefp_n89 dac_n89 neg_refp_b89 vrefp vdd sky130_fd_pr__pfet_01v8 w=1.625 l=0.15 ad=0.2356 as=0.2356 pd=1.915 ps=1.915 m=8 mult=8
xrefn_n89 dac_n89 neg_refn89 vrefn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79 m=2 mult=2
xvcm_n89 dac_n89 cm89 vcm vss sky130_fd_pr__nfet_01v8 w=1.625 l=0.15 ad=0.2356 as=0.2356 pd=1.915 ps=1.915 m=8 mult=8

* Each capacitor group is one instance of m units with mult = m, so that it draws the
* mismatch of its own total; the unit is 1.85 um square, 8.0 fF at tt.

* Cs1, 120 units per side
xcs_p top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=120 mult=120
xcs_n top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=120 mult=120

* Cdac1, trim groups of 1, 2, 4, 8 and 16 units and a fixed group of 89 per side
xcd_p1 top_p dac_p1 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=1 mult=1
xcd_p2 top_p dac_p2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=2 mult=2
xcd_p4 top_p dac_p4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=4 mult=4
xcd_p8 top_p dac_p8 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=8 mult=8
xcd_p16 top_p dac_p16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=16 mult=16
xcd_p89 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=89 mult=89
xcd_n1 top_n dac_n1 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=1 mult=1
xcd_n2 top_n dac_n2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=2 mult=2
xcd_n4 top_n dac_n4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=4 mult=4
xcd_n8 top_n dac_n8 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=8 mult=8
xcd_n16 top_n dac_n16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=16 mult=16
xcd_n89 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=89 mult=89

* Ci1, 720 units per side, a1 = 1/6
* Units rather than large plates keep a1 exact, because the plate edge moves by up to 0.1 um
* over the corners; with six plates of 21.76 um a1 moved by 9% between ss and ff.
xci_p sum_n outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=720 mult=720
xci_n sum_p outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=720 mult=720
.ends int1
