.subckt int1 inp inn outp outn vrefp vrefn vcm vcmi vcmo ph1 ph1d ph2 ph2d y yb
+ trim0 trim1 trim2 trim3 trim4 trim5 ibias vdd vss

* phase buffers
xbuf_ph1 ph1 p1 p1b vdd vss phase_buffer
xbuf_ph2 ph2 p2 p2b vdd vss phase_buffer
xbuf_ph1d ph1d p1d p1db vdd vss phase_buffer
xbuf_ph2d ph2d p2d p2db vdd vss phase_buffer

* amplifier and common-mode loop
* sum_n is the inverting input, so the positive input's charge lands on outp
xota sum_p sum_n outp outn cmc vbref ibias vdd vss ota1
xcmfb outp outn cmc vbref vcmo p1 p1b p2 p2b vdd vss cmfb1

* input switches, bootstrapped because inp and inn cross 0.75 to 1.15 V
xboot_p inp bottom_p p1d p1db vdd vss bootstrap
xboot_n inn bottom_n p1d p1db vdd vss bootstrap

* Cs1 bottom plates to vcm, 10 kohm um at 0.7 V, 10 um settles 0.96 pF in 1 ns
xcm_p bottom_p p2d vcm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcm_n bottom_n p2d vcm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* top plates to vcmi while sampling, 0.93 kohm um at 0.2 V, 4 um settles 1.92 pF in 0.5 ns
xreset_p top_p p1 vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_n top_n p1 vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* top plates to the summing nodes while integrating, same width as the reset
xsum_p top_p p2 sum_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsum_n top_n p2 sum_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Ci1, six plates of 120 units' area per side, a1 = 1/6
xci_p1 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=21.76 l=21.76
xci_p2 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=21.76 l=21.76
xci_p3 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=21.76 l=21.76
xci_p4 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=21.76 l=21.76
xci_p5 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=21.76 l=21.76
xci_p6 sum_n outp sky130_fd_pr__cap_mim_m3_1 w=21.76 l=21.76
xci_n1 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=21.76 l=21.76
xci_n2 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=21.76 l=21.76
xci_n3 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=21.76 l=21.76
xci_n4 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=21.76 l=21.76
xci_n5 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=21.76 l=21.76
xci_n6 sum_p outn sky130_fd_pr__cap_mim_m3_1 w=21.76 l=21.76

* DAC and trim control
xlogic p1d p2d y yb trim0 trim1 trim2 trim3 trim4 trim5
+ pos_refp_b1 pos_refn1 neg_refp_b1 neg_refn1 cm1
+ pos_refp_b2 pos_refn2 neg_refp_b2 neg_refn2 cm2
+ pos_refp_b4 pos_refn4 neg_refp_b4 neg_refn4 cm4
+ pos_refp_b8 pos_refn8 neg_refp_b8 neg_refn8 cm8
+ pos_refp_b16 pos_refn16 neg_refp_b16 neg_refn16 cm16
+ pos_refp_b89 pos_refn89 neg_refp_b89 neg_refn89 cm89
+ vdd vss dac_logic

* DAC group switches, widths in step with the group so every group settles alike
* vrefp pfet 9 kohm um at 1.3 V, vcm nfet 10 kohm um at 0.7 V, vrefn nfet 0.8 kohm um at 0.1 V
* about 0.15 um per unit keeps each group near 0.5 ns, with 0.42 um the floor
xrefp_p1 dac_p1 pos_refp_b1 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrefn_p1 dac_p1 pos_refn1 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcm_p1 dac_p1 cm1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrefp_p2 dac_p2 pos_refp_b2 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrefn_p2 dac_p2 pos_refn2 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcm_p2 dac_p2 cm2 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrefp_p4 dac_p4 pos_refp_b4 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrefn_p4 dac_p4 pos_refn4 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcm_p4 dac_p4 cm4 vcm vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrefp_p8 dac_p8 pos_refp_b8 vrefp vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrefn_p8 dac_p8 pos_refn8 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcm_p8 dac_p8 cm8 vcm vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrefp_p16 dac_p16 pos_refp_b16 vrefp vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xrefn_p16 dac_p16 pos_refn16 vrefn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xvcm_p16 dac_p16 cm16 vcm vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xrefp_p89 dac_p89 pos_refp_b89 vrefp vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xrefn_p89 dac_p89 pos_refn89 vrefn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xvcm_p89 dac_p89 cm89 vcm vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xrefp_n1 dac_n1 neg_refp_b1 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrefn_n1 dac_n1 neg_refn1 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcm_n1 dac_n1 cm1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrefp_n2 dac_n2 neg_refp_b2 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrefn_n2 dac_n2 neg_refn2 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcm_n2 dac_n2 cm2 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrefp_n4 dac_n4 neg_refp_b4 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrefn_n4 dac_n4 neg_refn4 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcm_n4 dac_n4 cm4 vcm vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrefp_n8 dac_n8 neg_refp_b8 vrefp vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrefn_n8 dac_n8 neg_refn8 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcm_n8 dac_n8 cm8 vcm vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrefp_n16 dac_n16 neg_refp_b16 vrefp vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xrefn_n16 dac_n16 neg_refn16 vrefn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xvcm_n16 dac_n16 cm16 vcm vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xrefp_n89 dac_n89 neg_refp_b89 vrefp vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xrefn_n89 dac_n89 neg_refn89 vrefn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xvcm_n89 dac_n89 cm89 vcm vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58

* Cs1, 120 units per side
xcs_p001 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p002 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p003 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p004 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p005 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p006 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p007 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p008 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p009 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p010 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p011 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p012 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p013 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p014 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p015 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p016 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p017 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p018 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p019 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p020 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p021 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p022 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p023 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p024 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p025 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p026 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p027 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p028 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p029 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p030 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p031 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p032 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p033 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p034 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p035 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p036 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p037 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p038 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p039 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p040 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p041 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p042 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p043 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p044 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p045 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p046 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p047 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p048 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p049 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p050 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p051 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p052 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p053 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p054 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p055 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p056 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p057 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p058 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p059 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p060 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p061 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p062 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p063 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p064 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p065 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p066 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p067 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p068 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p069 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p070 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p071 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p072 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p073 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p074 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p075 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p076 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p077 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p078 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p079 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p080 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p081 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p082 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p083 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p084 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p085 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p086 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p087 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p088 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p089 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p090 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p091 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p092 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p093 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p094 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p095 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p096 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p097 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p098 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p099 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p100 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p101 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p102 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p103 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p104 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p105 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p106 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p107 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p108 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p109 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p110 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p111 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p112 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p113 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p114 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p115 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p116 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p117 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p118 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p119 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_p120 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n001 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n002 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n003 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n004 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n005 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n006 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n007 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n008 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n009 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n010 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n011 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n012 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n013 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n014 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n015 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n016 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n017 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n018 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n019 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n020 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n021 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n022 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n023 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n024 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n025 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n026 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n027 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n028 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n029 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n030 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n031 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n032 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n033 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n034 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n035 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n036 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n037 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n038 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n039 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n040 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n041 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n042 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n043 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n044 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n045 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n046 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n047 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n048 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n049 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n050 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n051 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n052 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n053 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n054 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n055 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n056 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n057 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n058 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n059 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n060 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n061 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n062 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n063 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n064 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n065 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n066 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n067 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n068 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n069 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n070 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n071 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n072 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n073 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n074 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n075 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n076 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n077 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n078 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n079 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n080 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n081 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n082 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n083 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n084 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n085 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n086 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n087 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n088 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n089 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n090 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n091 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n092 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n093 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n094 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n095 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n096 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n097 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n098 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n099 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n100 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n101 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n102 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n103 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n104 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n105 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n106 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n107 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n108 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n109 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n110 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n111 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n112 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n113 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n114 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n115 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n116 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n117 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n118 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n119 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcs_n120 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85

* Cdac1, trim groups of 1, 2, 4, 8 and 16 units and a fixed group of 89 per side
xcdac_p1_1 top_p dac_p1 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p2_1 top_p dac_p2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p2_2 top_p dac_p2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p4_1 top_p dac_p4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p4_2 top_p dac_p4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p4_3 top_p dac_p4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p4_4 top_p dac_p4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p8_1 top_p dac_p8 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p8_2 top_p dac_p8 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p8_3 top_p dac_p8 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p8_4 top_p dac_p8 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p8_5 top_p dac_p8 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p8_6 top_p dac_p8 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p8_7 top_p dac_p8 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p8_8 top_p dac_p8 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p16_01 top_p dac_p16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p16_02 top_p dac_p16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p16_03 top_p dac_p16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p16_04 top_p dac_p16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p16_05 top_p dac_p16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p16_06 top_p dac_p16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p16_07 top_p dac_p16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p16_08 top_p dac_p16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p16_09 top_p dac_p16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p16_10 top_p dac_p16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p16_11 top_p dac_p16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p16_12 top_p dac_p16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p16_13 top_p dac_p16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p16_14 top_p dac_p16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p16_15 top_p dac_p16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p16_16 top_p dac_p16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_01 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_02 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_03 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_04 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_05 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_06 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_07 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_08 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_09 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_10 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_11 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_12 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_13 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_14 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_15 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_16 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_17 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_18 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_19 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_20 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_21 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_22 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_23 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_24 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_25 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_26 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_27 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_28 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_29 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_30 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_31 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_32 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_33 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_34 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_35 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_36 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_37 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_38 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_39 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_40 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_41 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_42 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_43 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_44 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_45 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_46 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_47 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_48 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_49 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_50 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_51 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_52 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_53 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_54 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_55 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_56 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_57 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_58 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_59 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_60 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_61 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_62 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_63 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_64 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_65 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_66 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_67 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_68 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_69 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_70 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_71 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_72 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_73 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_74 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_75 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_76 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_77 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_78 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_79 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_80 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_81 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_82 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_83 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_84 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_85 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_86 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_87 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_88 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_p89_89 top_p dac_p89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n1_1 top_n dac_n1 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n2_1 top_n dac_n2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n2_2 top_n dac_n2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n4_1 top_n dac_n4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n4_2 top_n dac_n4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n4_3 top_n dac_n4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n4_4 top_n dac_n4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n8_1 top_n dac_n8 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n8_2 top_n dac_n8 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n8_3 top_n dac_n8 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n8_4 top_n dac_n8 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n8_5 top_n dac_n8 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n8_6 top_n dac_n8 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n8_7 top_n dac_n8 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n8_8 top_n dac_n8 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n16_01 top_n dac_n16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n16_02 top_n dac_n16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n16_03 top_n dac_n16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n16_04 top_n dac_n16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n16_05 top_n dac_n16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n16_06 top_n dac_n16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n16_07 top_n dac_n16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n16_08 top_n dac_n16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n16_09 top_n dac_n16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n16_10 top_n dac_n16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n16_11 top_n dac_n16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n16_12 top_n dac_n16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n16_13 top_n dac_n16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n16_14 top_n dac_n16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n16_15 top_n dac_n16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n16_16 top_n dac_n16 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_01 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_02 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_03 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_04 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_05 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_06 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_07 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_08 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_09 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_10 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_11 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_12 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_13 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_14 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_15 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_16 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_17 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_18 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_19 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_20 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_21 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_22 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_23 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_24 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_25 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_26 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_27 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_28 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_29 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_30 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_31 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_32 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_33 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_34 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_35 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_36 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_37 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_38 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_39 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_40 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_41 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_42 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_43 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_44 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_45 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_46 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_47 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_48 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_49 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_50 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_51 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_52 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_53 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_54 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_55 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_56 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_57 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_58 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_59 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_60 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_61 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_62 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_63 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_64 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_65 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_66 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_67 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_68 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_69 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_70 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_71 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_72 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_73 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_74 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_75 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_76 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_77 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_78 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_79 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_80 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_81 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_82 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_83 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_84 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_85 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_86 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_87 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_88 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcdac_n89_89 top_n dac_n89 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85

* estimated wire loads
cwire_sum_p sum_p vss 20f
cwire_sum_n sum_n vss 20f
cwire_top_p top_p vss 40f
cwire_top_n top_n vss 40f
cwire_bottom_p bottom_p vss 30f
cwire_bottom_n bottom_n vss 30f
cwire_outp outp vss 30f
cwire_outn outn vss 30f
cwire_dac_p89 dac_p89 vss 15f
cwire_dac_n89 dac_n89 vss 15f
cwire_dac_p16 dac_p16 vss 3f
cwire_dac_n16 dac_n16 vss 3f
.ends int1
