.subckt bias ib1 ib2 vdd vss

* pmos mirror, 1:1:1
* gm/id 15 at L 2: 0.13 uA/um at tt, so 8/2 for 1.0 uA, drawn 16/4 for matching; VSG 1.21 V at ss
xp1 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* as xp1, feeds xn3
xp2 vb vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* as xp1, feeds xns
xp3 vg vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* reference diode, the unit of every nmos mirror below
* gm/id 17 at L 2: 0.54 uA/um at tt, so 2/2 for 1.0 uA, drawn 4/4 for matching
xn3 vb vb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ten units of xn3 at a tenth of its current
* gm/id 23 at L 2: 0.04 uA/um at tt, so VGS sits about 90 mV below xn3 and sets vx
xn4a vc vb vx vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4b vc vb vx vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4c vc vb vx vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4d vc vb vx vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4e vc vb vx vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4f vc vb vx vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4g vc vb vx vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4h vc vb vx vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4i vc vb vx vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4j vc vb vx vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode on the pair
* without it the drain of xn4 follows vp, and so the supply, and the core current moved 7% from
* 1.62 to 1.98 V at ss (1% with it). It is kept in weak inversion to leave xn4 about 0.1 V at ss.
* gm/id 24 at L 0.5: 0.04 uA/um at tt, about 0.7 uA, VDS 0.24 V at ss
xnc vp vg vc vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* self-cascode resistor
* xnr is the resistor, in triode with vx across it. The current then scales with mu*Cox*UT^2
* rather than with a threshold, which keeps it within 10% over the corners.
* gm/id 14 at L 2: 1.1 uA/um at tt, so 1/2 for 1.0 uA, drawn 4.05/8 for matching
xns vg vg vx vss sky130_fd_pr__nfet_01v8 w=4.05 l=8 ad=1.174 as=1.174 pd=8.68 ps=8.68
* same gate and size as xns, carries xns and xn4, VDS 87 mV at tt
xnr vx vg vss vss sky130_fd_pr__nfet_01v8 w=4.05 l=8 ad=1.174 as=1.174 pd=8.68 ps=8.68

* start-up
* xsp draws current whenever the reference runs, so it is made long and weak. L 15 is past the
* tables: gm/id 3.5 at L 2 gives 4.2 uA/um at ff, so 0.27 uA here, and under 3 nA at ss.
* L 20 would be weaker, but the kit's narrow pfet bin fails its parameter check there at ss.
xsp start vb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VGS = vb, 0.77 uA/um at L 1 and ff: about 1.5 uA, seven times xsp
xsn start vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a few uA is enough to start the core. A stronger pull overshoots and the
* recovery, not the start, then sets the settling time.
* gm/id 3 at L 1 is 54 uA/um at ss, so at 0.42/8 and VGS = VDD it sinks 5.7 to 8.4 uA
xst vp start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ib1, ten units of xn3
* gm/id 17 at L 2 as xn3, VDSAT 0.09 V at tt and 0.07 V at ss
xo1a ib1 vb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo1b ib1 vb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo1c ib1 vb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo1d ib1 vb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo1e ib1 vb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo1f ib1 vb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo1g ib1 vb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo1h ib1 vb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo1i ib1 vb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo1j ib1 vb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ib2, five units of xn3
* gm/id 17 at L 2 as xn3
xo2a ib2 vb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo2b ib2 vb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo2c ib2 vb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo2d ib2 vb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo2e ib2 vb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
cwire_vp vp vss 5f
cwire_vb vb vss 10f
cwire_vc vc vss 3f
cwire_vg vg vss 3f
cwire_vx vx vss 3f
cwire_start start vss 2f
cwire_ib1 ib1 vss 20f
cwire_ib2 ib2 vss 20f

.ends bias
