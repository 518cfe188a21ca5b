trim_weights: charge of each trim bit alone, both signs, on the first integrator
.include $ROOT/benches/sources.inc
.options reltol=1e-5

* y alternates every cycle, set 10 ns after ph1 rises; the input is zero
vy_src y_s 0 pulse(0 {vdd} 12n 0.5n 0.5n {period - 0.5n} {2*period})
vyb_src yb_s 0 pulse({vdd} 0 12n 0.5n 0.5n {period - 0.5n} {2*period})
ry y_s y 100
ryb yb_s yb 100
vbridge bridge 0 0.7
rbridge_p bridge inp 5k
rbridge_n bridge inn 5k

* codes 0, +1, +2, +4, +8, +16, -1, -2, -4, -8, -16, four cycles each after two settling cycles
* code j starts at cycle 2 + 4j and is applied at the ph2 edge before it
.param edge=99.66n
.func start(j) {(1 + 4*j)*period + edge}
vtrim0 trim0 0 pwl(0 0 {start(1)} 0 {start(1)+0.5n} {vdd} {start(2)} {vdd} {start(2)+0.5n} 0
+ {start(6)} 0 {start(6)+0.5n} {vdd} {start(7)} {vdd} {start(7)+0.5n} 0)
vtrim1 trim1 0 pwl(0 0 {start(2)} 0 {start(2)+0.5n} {vdd} {start(3)} {vdd} {start(3)+0.5n} 0
+ {start(7)} 0 {start(7)+0.5n} {vdd} {start(8)} {vdd} {start(8)+0.5n} 0)
vtrim2 trim2 0 pwl(0 0 {start(3)} 0 {start(3)+0.5n} {vdd} {start(4)} {vdd} {start(4)+0.5n} 0
+ {start(8)} 0 {start(8)+0.5n} {vdd} {start(9)} {vdd} {start(9)+0.5n} 0)
vtrim3 trim3 0 pwl(0 0 {start(4)} 0 {start(4)+0.5n} {vdd} {start(5)} {vdd} {start(5)+0.5n} 0
+ {start(9)} 0 {start(9)+0.5n} {vdd} {start(10)} {vdd} {start(10)+0.5n} 0)
vtrim4 trim4 0 pwl(0 0 {start(5)} 0 {start(5)+0.5n} {vdd} {start(6)} {vdd} {start(6)+0.5n} 0
+ {start(10)} 0 {start(10)+0.5n} {vdd})
vtrim5 trim5 0 pwl(0 0 {start(6)} 0 {start(6)+0.5n} {vdd})

xbias ibias1 ibias2 vdd 0 bias
xint1 inp inn x1p x1n vrefp vrefn vcm vcmi vcmo ph1 ph1d ph2 ph2d y yb
+ trim0 trim1 trim2 trim3 trim4 trim5 ibias1 vdd 0 int1
* int2 is the load of int1, its own output is left to saturate
xint2 x1p x1n x2p x2n vrefp vrefn vcm vcmi vcmo ph1 ph1d ph2 ph2d y yb ibias2 vdd 0 int2

.ic v(x1p)=0.8 v(x1n)=0.8 v(xint1.sum_p)=0.2 v(xint1.sum_n)=0.2 v(xint2.sum_p)=0.2 v(xint2.sum_n)=0.2

.control
save v(x1p) v(x1n)
tran 1n 9.1u
let cycles = 47
let x1 = vector(cycles)
let n = 0
while n < cycles
  let t_read = n * 195.3125e-9 + 93e-9
  meas tran out_read find v(x1p)-v(x1n) at=$&t_read
  let x1[n] = out_read
  let n = n + 1
end

* per code: pair sum over pair difference is t - u, in full scale
let ratio = vector(11)
let j = 0
while j < 11
  let first = 2 + 4 * j
  let sum_step = x1[first + 4] - x1[first]
  let difference = (x1[first + 1] - x1[first]) - (x1[first + 2] - x1[first + 1])
  let difference = difference + (x1[first + 3] - x1[first + 2]) - (x1[first + 4] - x1[first + 3])
  let ratio[j] = sum_step / difference
  let j = j + 1
end
let weight = 120 * (ratio - ratio[0])
let nominal = vector(11)
let nominal[1] = 1
let nominal[2] = 2
let nominal[3] = 4
let nominal[4] = 8
let nominal[5] = 16
let nominal[6] = -1
let nominal[7] = -2
let nominal[8] = -4
let nominal[9] = -8
let nominal[10] = -16
let trim_weight_error = vecmax(abs(weight - nominal))
echo "weight_pos1 = $&weight[1]"
echo "weight_pos2 = $&weight[2]"
echo "weight_pos4 = $&weight[3]"
echo "weight_pos8 = $&weight[4]"
echo "weight_pos16 = $&weight[5]"
echo "weight_neg1 = $&weight[6]"
echo "weight_neg2 = $&weight[7]"
echo "weight_neg4 = $&weight[8]"
echo "weight_neg8 = $&weight[9]"
echo "weight_neg16 = $&weight[10]"
echo "trim_weight_error = $&trim_weight_error"
.endc
.end
