.subckt cmfb1 outp outn cmc vbref vcmo ph1 ph1b ph2 ph2b vdd vss

* sense capacitors, 59 fF each, top plates on cmc
xccp cmc outp sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xccn cmc outn sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3

* refresh capacitors, 30 fF each
xcsp topp botp sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xcsn topn botn sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

* transmission gates 1/2 at L 0.15: about 120 kohm at 0.77 V and 300 kohm at 0.95 V
* at ss, so the 30 fF refresh capacitors settle in under 10 ns
* the ph1 and ph2 switches of a node share its diffusion column, so each carries half
* of that junction

* ph1: refresh capacitors across the sense capacitors
xnop botp ph1 outp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xpop botp ph1b outp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xnon botn ph1 outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xpon botn ph1b outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xncp topp ph1 cmc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xpcp topp ph1b cmc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xncn topn ph1 cmc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xpcn topn ph1b cmc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58

* ph2: refresh capacitors charged to vcmo - vbref
xnvp botp ph2 vcmo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xpvp botp ph2b vcmo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xnvn botn ph2 vcmo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xpvn botn ph2b vcmo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xnbp topp ph2 vbref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xpbp topp ph2b vbref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xnbn topn ph2 vbref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xpbn topn ph2b vbref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58

.ends cmfb1
