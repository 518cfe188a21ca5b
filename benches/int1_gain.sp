int1_gain: first integrator walked across its swing, gain from the summing-node error
.include $ROOT/benches/sources.inc
.options reltol=1e-5

* y and the input are set per cycle as the loop would set them:
* 13 cycles of y = -1 at -0.75 FS walk x1 up by 50 mV a cycle, 26 cycles of y = +1 at +0.75 FS walk it down
* y changes 10 ns after ph1 rises, the input mid-ph2 so it is settled before the next sample
vy_src y_s 0 pwl(0 0 {13*period + 12n} 0 {13*period + 12.5n} {vdd})
vyb_src yb_s 0 pwl(0 {vdd} {13*period + 12n} {vdd} {13*period + 12.5n} 0)
ry y_s y 100
ryb yb_s yb 100
vbridge_p bridge_p 0 pwl(0 0.25 {12*period + 150n} 0.25 {12*period + 151n} 1.15)
vbridge_n bridge_n 0 pwl(0 1.15 {12*period + 150n} 1.15 {12*period + 151n} 0.25)
rbridge_p bridge_p inp 5k
rbridge_n bridge_n inn 5k

xbias ibias1 ibias2 vdd 0 bias
xint1 inp inn x1p x1n vrefp vrefn vcm vcmi vcmo ph1 ph1d ph2 ph2d y yb 0 0 0 0 0 0 ibias1 vdd 0 int1
* int2 is the load of int1, its own output is left to saturate
xint2 x1p x1n x2p x2n vrefp vrefn vcm vcmi vcmo ph1 ph1d ph2 ph2d y yb ibias2 vdd 0 int2

.ic v(x1p)=0.8 v(x1n)=0.8 v(xint1.sum_p)=0.2 v(xint1.sum_n)=0.2 v(xint2.sum_p)=0.2 v(xint2.sum_n)=0.2

.control
save v(x1p) v(x1n) v(xint1.sum_p) v(xint1.sum_n)
tran 1n 7.8u
let cycles = 40
let x1 = vector(cycles)
let error = vector(cycles)
let n = 0
while n < cycles
  let t_read = n * 195.3125e-9 + 93e-9
  meas tran out_read find v(x1p)-v(x1n) at=$&t_read
  meas tran sum_read find v(xint1.sum_p)-v(xint1.sum_n) at=$&t_read
  let x1[n] = out_read
  let error[n] = sum_read
  let n = n + 1
end

* least gain over the steps whose midpoint lies within the 1.2 Vpp swing
let least = 1e12
let least_at = 0
let n = 1
while n < cycles
  let step_out = x1[n] - x1[n - 1]
  let step_error = error[n] - error[n - 1]
  let middle = (x1[n] + x1[n - 1]) / 2
  if abs(middle) <= 0.6
    let gain = abs(step_out / step_error)
    if gain < least
      let least = gain
      let least_at = middle
    end
  end
  let n = n + 1
end
let dc_gain_db = 20 * log10(least)
let swing_high_v = vecmax(x1)
let swing_low_v = vecmin(x1)
echo "dc_gain_db = $&dc_gain_db"
echo "least_gain_at_v = $&least_at"
echo "swing_high_v = $&swing_high_v"
echo "swing_low_v = $&swing_low_v"
.endc
.end
