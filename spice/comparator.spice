.subckt comparator inp inn clk y yb vdd vss

* clock buffer
* 0.65 um at 357 uA/um (ss) drives clkb's 10 fF in 30 ps
xckn1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* 1.3 um at 86 uA/um (ss) raises clkb in 60 ps
xckp1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* tail and precharge gates, 15 fF, fall in 35 ps at 357 uA/um (ss)
xckn2 clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 um at 86 uA/um (ss) starts the evaluation within 70 ps
xckp2 clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preamplifier
* 4 um2 a side for 2.7 mV pair sigma (kit 3.36 mV um per device); gm/id 16 at 0.78 V (ss), 8.5 (ff), 3.7 uA/um gives 30 uA at ss
xinp dp inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matched to xinp
xinn dn inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 357 uA/um on at ss, so the 2 x 30 uA of the pair drop only 11 mV across it
xtail tail clkd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.5 um at 86 uA/um (ss) restores 12 fF in 0.5 ns
xpcp dp clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* matched to xpcp
xpcn dn clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* regenerative latch
* 2 um at 86 uA/um (ss), 172 uA for the latch and the release contention
xltail ltail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L 0.3 for 8 mV pair sigma, under 1 mV at the input behind a preamp gain of about 10
xrelp lp dp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched to xrelp
xreln ln dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 357 uA/um at ss resolves the latch within 0.5 ns
xlatnp lp ln vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to xlatnp
xlatnn ln lp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 86 uA/um at ss, equal width keeps the pfet side weaker than the release devices
xlatpp lp ln ltail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to xlatpp
xlatpn ln lp ltail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output latch
* nor2 of ln and qb; 178 uA at ss pulls q's 11 fF down in 50 ps
xsrn1 q ln vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* nor2 parallel nfet
xsrn2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* series pair of 2 um at 86 uA/um (ss) sources about 90 uA
xsrp1 sq ln vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nor2 series pfet
xsrp2 q qb sq vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nor2 of lp and q, mirror of the gate above
xsrn3 qb lp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* nor2 parallel nfet
xsrn4 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* nor2 series pfet
xsrp3 sqb lp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nor2 series pfet
xsrp4 qb q sqb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffers
* four gate inputs and 50 fF of wire: 357 uA at ss falls in 0.2 ns
xbufny y qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 3 um at 86 uA/um (ss) rises in 0.3 ns
xbufpy y qb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* mirror of the y buffer
xbufnyb yb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror of the y buffer
xbufpyb yb q vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* estimated wire loads
cwire_dp dp vss 2.6f
cwire_dn dn vss 2.6f
cwire_lp lp vss 2.6f
cwire_ln ln vss 2.6f
cwire_q q vss 2.6f
cwire_qb qb vss 2.6f
cwire_clkb clkb vss 2.6f
cwire_clkd clkd vss 2.6f

.ends comparator
