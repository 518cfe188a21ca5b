.subckt inv_16 a y vdd vss
* sixteen times inv_1, drives about 150 fF in 150 ps at ss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
.ends inv_16
