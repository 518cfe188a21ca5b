int1_gain: first integrator walked across its swing, gain from the summing-node error
.options num_threads=1 reltol=1e-5
* KLU in place of Sparse: 62 s against 72 s at tt with the same printed figures
.options klu
.param period=195.3125n
* 14 held cycles: with 10, the output common mode of three of 30 mismatch samples at ss still
* moved 0.5 mV a cycle on leaving the aided start, which measure/staircase.py refuses
.param hold=14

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

* switch phases of int1 and of int2's sampling gates: the loop's phases 0.3 ns later, 0.3 ns
* edges behind 100 ohm, with the time axis 150 ns on, so that t = 0 lies in ph2 and the
* operating point holds every switch as it is in ph2. At reltol 1e-5 the phase buffers and the
* dac decode took five sixths of the run and moved no step gain by more than 0.1 dB, so the
* bench drives the gates itself; with y high and code 0 every dac group takes p2db, p2d and p1d.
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

* bridge at +1 FS, so that y = +1 holds x1 for the first cycles, then +0.5 FS from the ph2
* before cycle hold, which walks x1 down by 0.1 V a cycle
.param t_walk = {(hold - 1)*period + 190n}
vbridge_p bridge_p 0 pwl(0 1.3 {t_walk} 1.3 {t_walk + 2n} 1.0)
vbridge_n bridge_n 0 pwl(0 0.1 {t_walk} 0.1 {t_walk + 2n} 0.4)
rbridge_p bridge_p inp 5k
rbridge_n bridge_n inn 5k

* the hold as a node voltage, so the control section can read it
vhold held 0 {hold}

xbias ibias1 ibias2 vdd 0 bias
xint1 inp inn x1p x1n vrefp vrefn vcm vcmi vcmo p1 p1b p2 p2b p1d p1db p2d
+ p2db 0 vdd p2d p1d
+ p2db 0 vdd p2d p1d
+ p2db 0 vdd p2d p1d
+ p2db 0 vdd p2d p1d
+ p2db 0 vdd p2d p1d
+ p2db 0 vdd p2d p1d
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

* wire loads of int2's sampling nodes and between the blocks, as in the schematics
cwire_top2_p top2_p 0 10f
cwire_top2_n top2_n 0 10f
cwire_bottom2_p bottom2_p 0 10f
cwire_bottom2_n bottom2_n 0 10f
cwire_x1p x1p 0 20f
cwire_x1n x1n 0 20f

* operating-point aids, which fade out between 0.1 and 1.1 ns: the summing nodes are driven
* so that x1 is +0.75 V, and cmc so that the output common mode is 0.8 V. With x1 forced by
* .ic instead, cmc was left to the switch junctions' gmin, 1.07 V at ff, and the first cycles
* pulled the outputs down to 0.3 V.
vaid aid 0 pwl(0 1 0.1n 1 1.1n 0)
baid_p 0 xint1.sum_p i = 1m*v(aid)*(0.2 + 0.02*tanh(2.5*(0.75 - v(x1p) + v(x1n))) - v(xint1.sum_p))
baid_n 0 xint1.sum_n i = 1m*v(aid)*(0.2 - 0.02*tanh(2.5*(0.75 - v(x1p) + v(x1n))) - v(xint1.sum_n))
baid_cm 0 xint1.cmc i = 1m*v(aid)*(0.75 + 0.3*tanh(100*((v(x1p) + v(x1n))/2 - 0.8)) - v(xint1.cmc))
.nodeset v(x1p)=1.175 v(x1n)=0.425 v(xint1.sum_p)=0.2 v(xint1.sum_n)=0.2 v(xint1.cmc)=0.75

.tran 2n {(hold + 17)*period}

.control
save v(x1p) v(x1n) v(xint1.sum_p) v(xint1.sum_n) v(held)
run
* x1, the summing-node error and the output common mode at the end of each ph1, from the
* last held cycle; measure/staircase.py takes the gain
let x1 = v(x1p) - v(x1n)
let error = v(xint1.sum_p) - v(xint1.sum_n)
let common = (v(x1p) + v(x1n))/2
let n = v(held)[0] - 1
let last = n + 18
echo "" > staircase.txt
while n < last
  let t_read = n * 195.3125e-9 + 138.3125e-9
  meas tran out_read find x1 at=$&t_read
  meas tran sum_read find error at=$&t_read
  meas tran common_read find common at=$&t_read
  echo "$&n $&out_read $&sum_read $&common_read" >> staircase.txt
  let n = n + 1
end
.endc
.end
