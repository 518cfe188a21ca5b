.subckt inv_1 a y vdd vss
* pfet 2.4x nfet evens rise and fall: fo4 rise 120 ps, fall 107 ps at ss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum width
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends inv_1
