char_int1_step: large steps of the first integrator, for the model's slew and settling terms
.options num_threads=1 reltol=1e-5
.param period=195.3125n
.param hold=6

.include $ROOT/spice/int1.spice
.include $ROOT/spice/bias.spice

* supply and references, 50 ohm sources
vsupply vdd 0 {vdd}
vrefp_src vrefp_s 0 1.3
rrefp vrefp_s vrefp 50
vrefn_src vrefn_s 0 0.1
rrefn vrefn_s vrefn 50
vcm_src vcm_s 0 0.7
rvcm vcm_s vcm 50
vcmi_src vcmi_s 0 0.2
rvcmi vcmi_s vcmi 50
vcmo_src vcmo_s 0 0.8
rvcmo vcmo_s vcmo 50

* switch phases as in int1_gain: t = 0 lies in ph2, ph1 from 47.6 ns and ph2 from 145.3 ns
* of every period
vp1_src p1_s 0 pulse(0 {vdd} 47.6125n 0.3n 0.3n 92.7n {period})
vp1b_src p1b_s 0 pulse({vdd} 0 47.6125n 0.3n 0.3n 92.7n {period})
vp1d_src p1d_s 0 pulse(0 {vdd} 47.6125n 0.3n 0.3n 94.2n {period})
vp1db_src p1db_s 0 pulse({vdd} 0 47.6125n 0.3n 0.3n 94.2n {period})
vp2_src p2_s 0 pulse({vdd} 0 42.96n 0.3n 0.3n {period - 93.3n} {period})
vp2b_src p2b_s 0 pulse(0 {vdd} 42.96n 0.3n 0.3n {period - 93.3n} {period})
vp2d_src p2d_s 0 pulse({vdd} 0 44.46n 0.3n 0.3n {period - 94.8n} {period})
vp2db_src p2db_s 0 pulse(0 {vdd} 44.46n 0.3n 0.3n {period - 94.8n} {period})
rp1 p1_s p1 100
rp1b p1b_s p1b 100
rp1d p1d_s p1d 100
rp1db p1db_s p1db 100
rp2 p2_s p2 100
rp2b p2b_s p2b 100
rp2d p2d_s p2d 100
rp2db p2db_s p2db 100

* steps after the hold, x1 from +0.75 V: -0.4, -0.3, +0.4, -0.14 and +0.26 V, with (u, y) of
* (-1, +1), (-0.5, +1), (+1, -1), (+0.3, +1) and (+0.3, -1). u moves in the ph2 before its
* cycle, y in the ph1 of its cycle, where the dac gates of either y are alike, so its switch
* makes no glitch
.func edge(k) {(hold + k - 1)*period + 190n}
.func pick(k) {(hold + k)*period + 90n}
vbridge_p bridge_p 0 pwl(0 1.3 {edge(0)} 1.3 {edge(0) + 2n} 0.1 {edge(1)} 0.1 {edge(1) + 2n} 0.4
+ {edge(2)} 0.4 {edge(2) + 2n} 1.3 {edge(3)} 1.3 {edge(3) + 2n} 0.88)
vbridge_n bridge_n 0 pwl(0 0.1 {edge(0)} 0.1 {edge(0) + 2n} 1.3 {edge(1)} 1.3 {edge(1) + 2n} 1.0
+ {edge(2)} 1.0 {edge(2) + 2n} 0.1 {edge(3)} 0.1 {edge(3) + 2n} 0.52)
rbridge_p bridge_p inp 5k
rbridge_n bridge_n inn 5k
vhigh_y yhigh 0 pwl(0 1 {pick(2)} 1 {pick(2) + 1n} 0 {pick(3)} 0 {pick(3) + 1n} 1
+ {pick(4)} 1 {pick(4) + 1n} 0)

* dac gates: y = +1 takes p2db, 0, vdd, p2d as int1_gain does, y = -1 the mirror
bup_b up_b 0 v = v(yhigh)*v(p2db) + (1 - v(yhigh))*v(vdd)
bup up 0 v = (1 - v(yhigh))*v(p2d)
bdn_b dn_b 0 v = (1 - v(yhigh))*v(p2db) + v(yhigh)*v(vdd)
bdn dn 0 v = v(yhigh)*v(p2d)

xbias ibias1 ibias2 vdd 0 bias
xint1 inp inn x1p x1n vrefp vrefn vcm vcmi vcmo p1 p1b p2 p2b p1d p1db p2d
+ up_b up dn_b dn p1d
+ up_b up dn_b dn p1d
+ up_b up dn_b dn p1d
+ up_b up dn_b dn p1d
+ up_b up dn_b dn p1d
+ up_b up dn_b dn p1d
+ ibias1 vdd 0 int1

* load: int2's sampling network, with its summing nodes as a 0.2 V source
xsample_pn bottom2_p p1d x1p 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsample_pp bottom2_p p1db x1p vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6
xsample_nn bottom2_n p1d x1n 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsample_np bottom2_n p1db x1n vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6
xcm2_p bottom2_p p2d vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm2_n bottom2_n p2d vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset2_p top2_p p1 vcmi 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset2_n top2_n p1 vcmi 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsum2_p top2_p p2 sum2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsum2_n top2_n p2 sum2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs2_p top2_p bottom2_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=30 mult=30
xcs2_n top2_n bottom2_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=30 mult=30
vsum2 sum2 0 0.2
cwire_top2_p top2_p 0 10f
cwire_top2_n top2_n 0 10f
cwire_bottom2_p bottom2_p 0 10f
cwire_bottom2_n bottom2_n 0 10f
cwire_x1p x1p 0 20f
cwire_x1n x1n 0 20f

* operating-point aids of int1_gain, x1 at +0.75 V and the output common mode at 0.8 V
vaid aid 0 pwl(0 1 0.1n 1 1.1n 0)
baid_p 0 xint1.sum_p i = 1m*v(aid)*(0.2 + 0.02*tanh(2.5*(0.75 - v(x1p) + v(x1n))) - v(xint1.sum_p))
baid_n 0 xint1.sum_n i = 1m*v(aid)*(0.2 - 0.02*tanh(2.5*(0.75 - v(x1p) + v(x1n))) - v(xint1.sum_n))
baid_cm 0 xint1.cmc i = 1m*v(aid)*(0.75 + 0.3*tanh(100*((v(x1p) + v(x1n))/2 - 0.8)) - v(xint1.cmc))
.nodeset v(x1p)=1.175 v(x1n)=0.425 v(xint1.sum_p)=0.2 v(xint1.sum_n)=0.2 v(xint1.cmc)=0.75

.tran 1n {(hold + 6)*period}

.control
save v(x1p) v(x1n) v(xint1.sum_p) v(xint1.sum_n)
run
* x1 and the summing-node voltage; model/characterise.py reads each step's ph2
let x1 = v(x1p) - v(x1n)
let error = v(xint1.sum_p) - v(xint1.sum_n)
linearize x1 error
wrdata step.txt x1 error
.endc
.end
