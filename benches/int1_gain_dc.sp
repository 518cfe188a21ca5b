int1_gain_dc: first integrator held in ph2, gain over its swing from a slow sweep
.options num_threads=1 reltol=1e-6 vntol=1e-9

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

* switch gates held as in ph2, with y high and code 0
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1d p1d 0 0
vp1db p1db 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp2d p2d 0 {vdd}
vp2db p2db 0 0

* bridge at mid-scale
vbridge bridge 0 0.7
rbridge_p bridge inp 5k
rbridge_n bridge inn 5k

* xbias and xint1 come first and in the staircase's order, so that a mismatch sample draws the
* same values for their devices in both benches
xbias ibias1 ibias2 vdd 0 bias
xint1 inp inn x1p x1n vrefp vrefn vcm vcmi vcmo p1 p1b p2 p2b p1d p1db p2d
+ p2db 0 vdd p2d p1d
+ p2db 0 vdd p2d p1d
+ p2db 0 vdd p2d p1d
+ p2db 0 vdd p2d p1d
+ p2db 0 vdd p2d p1d
+ p2db 0 vdd p2d p1d
+ ibias1 vdd 0 int1

* dc paths for the nets that only capacitors hold in ph2
* The summing nodes sit at vcmi and take the error that brings x1 to the swept target, which
* closes a loop of unity feedback around the OTA. cmc takes the level at which cmfb1's ideal
* capacitors settle, the output common mode shifted by vbref - vcmo. The extracted cmfb1 settles
* elsewhere, 10 mV higher per volt of x1 at tt, which this bench cannot see.
vtarget target 0 pwl(0 -0.8 1.6m 0.8)
bsum_p xint1.sum_p 0 v = v(vcmi) + (v(target) - v(x1p) + v(x1n))/2
bsum_n xint1.sum_n 0 v = v(vcmi) - (v(target) - v(x1p) + v(x1n))/2
bcmc xint1.cmc 0 v = (v(x1p) + v(x1n))/2 + v(xint1.vbref) - v(vcmo)

* The target is ramped in a transient, because under signoff's HSPICE compatibility ngspice
* solves every .dc point from a cold start, about 0.5 s a point here. The ramp's lag adds a
* constant 11 to 13 uV to the error, which drops out of the gain. Against such a .dc sweep
* every 10 mV step gain agreed within 0.03 dB at the three corners.
.tran 10u 1.6m 0 10u

.control
save v(x1p) v(x1n) v(xint1.sum_p) v(xint1.sum_n)
run
let x1 = v(x1p) - v(x1n)
let error = v(xint1.sum_p) - v(xint1.sum_n)
let common = (v(x1p) + v(x1n))/2
linearize x1 error common
set wr_singlescale
wrdata sweep.txt x1 error common
.endc
.end
