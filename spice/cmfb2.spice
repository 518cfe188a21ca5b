.subckt cmfb2 outp outn cmc vbref vcmo ph1 ph1b ph2 ph2b vdd vss

* sense capacitors, 20 fF each against about 300 fF of output load, top plates on cmc
xccp cmc outp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xccn cmc outn sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* refresh capacitors, 8 fF each
xcsp topp botp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcsn topn botn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85

* transmission gates 1/2 at L 0.15: about 260 kohm at 0.8 V and 750 kohm at 0.9 V at ss,
* so the 8 fF refresh capacitors settle within 6 ns

* ph1: refresh capacitors across the sense capacitors
xnop botp ph1 outp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpop botp ph1b outp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnon botn ph1 outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpon botn ph1b outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncp topp ph1 cmc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcp topp ph1b cmc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncn topn ph1 cmc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcn topn ph1b cmc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ph2: refresh capacitors charged to vcmo - vbref
xnvp botp ph2 vcmo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpvp botp ph2b vcmo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnvn botn ph2 vcmo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpvn botn ph2b vcmo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbp topp ph2 vbref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbp topp ph2b vbref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbn topn ph2 vbref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbn topn ph2b vbref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire load
cwire_cmc cmc vss 2f

.ends cmfb2
