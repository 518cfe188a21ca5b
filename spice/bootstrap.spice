.subckt bootstrap in out clk clkb vdd vss

* two-finger devices are one instance with m = mult = 2, the junctions those of a middle
* finger as extracted (each shared column split between the fingers on either side)

* sampling switch, gate held one supply above the signal while clk is high
* boot column: 80 ohm at 10 um, so 3 um (two fingers of 1.5) gives about 300 ohm against
* a 1 kohm budget
xswitch out gate in vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79 m=2 mult=2

* boost capacitor, about 150 fF, ten times the gate node
xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* precharge while clk is low
* its well follows the top plate, so the junction to vdd stays reversed when the top plate rises above vdd
xcharge top gate vdd top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bottom plate to ground, 1 um settles 150 fF in under 1 ns
xground bottom clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate discharge through a cascode held at vdd, so neither device sees more than vdd
xprotect gate vdd guard vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdischarge guard clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost path while clk is high
xtop gate control top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bottom plate follows the input, two fingers of 1 for the width of the precharge pair
xfollow bottom gate in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29 m=2 mult=2

* control of the top switch: at the bottom plate while on, at vdd while off
* the clocked pull-down starts the boost, the gate-driven one holds it for inputs near vref
xstart control clk bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold control gate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrelease control clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bootstrap
