int1_gain: first integrator walked across its swing, gain from the summing-node error
.include $ROOT/benches/sources.inc
.options reltol=1e-5

* x1 starts at +0.9 V from the initial condition below; y = +1 and a +0.5 FS input then
* walk it down by about 0.1 V a cycle, 16 cycles to about -0.7 V, so both ends clear the
* 0.6 V swing and every step lies on the same falling walk; the first three steps, which
* still carry the start from the initial condition, lie above the swing and are not used
vy_src y_s 0 dc {vdd}
vyb_src yb_s 0 dc 0
ry y_s y 100
ryb yb_s yb 100
vbridge_p bridge_p 0 dc 1.0
vbridge_n bridge_n 0 dc 0.4
rbridge_p bridge_p inp 5k
rbridge_n bridge_n inn 5k

xbias ibias1 ibias2 vdd 0 bias
xdrive1 ph1 ph1d ph2 ph2d y yb 0 0 0 0 0 0
+ p1 p1b p2 p2b p1d p1db p2d
+ pos_refp_b1 pos_refn1 neg_refp_b1 neg_refn1 cm1
+ pos_refp_b2 pos_refn2 neg_refp_b2 neg_refn2 cm2
+ pos_refp_b4 pos_refn4 neg_refp_b4 neg_refn4 cm4
+ pos_refp_b8 pos_refn8 neg_refp_b8 neg_refn8 cm8
+ pos_refp_b16 pos_refn16 neg_refp_b16 neg_refn16 cm16
+ pos_refp_b89 pos_refn89 neg_refp_b89 neg_refn89 cm89
+ vdd 0 int1_drive
xint1 inp inn x1p x1n vrefp vrefn vcm vcmi vcmo p1 p1b p2 p2b p1d p1db p2d
+ pos_refp_b1 pos_refn1 neg_refp_b1 neg_refn1 cm1
+ pos_refp_b2 pos_refn2 neg_refp_b2 neg_refn2 cm2
+ pos_refp_b4 pos_refn4 neg_refp_b4 neg_refn4 cm4
+ pos_refp_b8 pos_refn8 neg_refp_b8 neg_refn8 cm8
+ pos_refp_b16 pos_refn16 neg_refp_b16 neg_refn16 cm16
+ pos_refp_b89 pos_refn89 neg_refp_b89 neg_refn89 cm89
+ ibias1 vdd 0 int1
* int2 is the load of int1, its own output is left to saturate
xint2 x1p x1n x2p x2n vrefp vrefn vcm vcmi vcmo ph1 ph1d ph2 ph2d y yb ibias2 vdd 0 int2

.ic v(x1p)=1.25 v(x1n)=0.35 v(xint1.sum_p)=0.2 v(xint1.sum_n)=0.2 v(xint2.sum_p)=0.2 v(xint2.sum_n)=0.2

.control
save v(x1p) v(x1n) v(xint1.sum_p) v(xint1.sum_n)
tran 2n 3.3u
* x1 and the summing-node error at the end of each ph1; measure/staircase.py takes the gain
let x1 = v(x1p) - v(x1n)
let error = v(xint1.sum_p) - v(xint1.sum_n)
echo "" > staircase.txt
let n = 0
while n < 17
  let t_read = n * 195.3125e-9 + 93e-9
  meas tran out_read find x1 at=$&t_read
  meas tran sum_read find error at=$&t_read
  echo "$&n $&out_read $&sum_read" >> staircase.txt
  let n = n + 1
end
.endc
.end
