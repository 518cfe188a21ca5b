int1_gain: first integrator walked across its swing, gain from the summing-node error
.include $ROOT/benches/sources.inc
.options reltol=1e-5

* y and the input are set per cycle as the loop would set them:
* 6 cycles of y = -1 at -0.5 FS walk x1 up by 0.1 V a cycle, 12 cycles of y = +1 at +0.5 FS walk it down
* y changes 10 ns after ph1 rises, the input mid-ph2 so it is settled before the next sample
vy_src y_s 0 pwl(0 0 {6*period + 12n} 0 {6*period + 12.5n} {vdd})
vyb_src yb_s 0 pwl(0 {vdd} {6*period + 12n} {vdd} {6*period + 12.5n} 0)
ry y_s y 100
ryb yb_s yb 100
vbridge_p bridge_p 0 pwl(0 0.4 {5*period + 150n} 0.4 {5*period + 151n} 1.0)
vbridge_n bridge_n 0 pwl(0 1.0 {5*period + 150n} 1.0 {5*period + 151n} 0.4)
rbridge_p bridge_p inp 5k
rbridge_n bridge_n inn 5k

xbias ibias1 ibias2 vdd 0 bias
xint1 inp inn x1p x1n vrefp vrefn vcm vcmi vcmo ph1 ph1d ph2 ph2d y yb 0 0 0 0 0 0 ibias1 vdd 0 int1
* int2 is the load of int1, its own output is left to saturate
xint2 x1p x1n x2p x2n vrefp vrefn vcm vcmi vcmo ph1 ph1d ph2 ph2d y yb ibias2 vdd 0 int2

.ic v(x1p)=0.8 v(x1n)=0.8 v(xint1.sum_p)=0.2 v(xint1.sum_n)=0.2 v(xint2.sum_p)=0.2 v(xint2.sum_n)=0.2

.control
save v(x1p) v(x1n) v(xint1.sum_p) v(xint1.sum_n)
tran 2n 3.65u
* x1 and the summing-node error at the end of each ph1; measure/staircase.py takes the gain
let x1 = v(x1p) - v(x1n)
let error = v(xint1.sum_p) - v(xint1.sum_n)
echo "" > staircase.txt
let n = 0
while n < 19
  let t_read = n * 195.3125e-9 + 93e-9
  meas tran out_read find x1 at=$&t_read
  meas tran sum_read find error at=$&t_read
  echo "$&n $&out_read $&sum_read" >> staircase.txt
  let n = n + 1
end
.endc
.end
