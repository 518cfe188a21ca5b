trim_weights: charge of each trim bit alone, both signs, on the first integrator
.include $ROOT/benches/sources.inc
* KLU in place of Sparse: 137 s against 168 s at tt with the same ten weights
.options klu

* y alternates every cycle, set 10 ns after ph1 rises; the input is zero
vy_src y_s 0 pulse(0 {vdd} 12n 0.5n 0.5n {period - 0.5n} {2*period})
vyb_src yb_s 0 pulse({vdd} 0 12n 0.5n 0.5n {period - 0.5n} {2*period})
ry y_s y 100
ryb yb_s yb 100
vbridge bridge 0 0.7
rbridge_p bridge inp 5k
rbridge_n bridge inn 5k

* codes 0, +1, +2, +4, +8, +16, -1, -2, -4, -8, -16, four cycles each after twelve settling cycles,
* which the common-mode loop needs at ff to leave its start
* code j starts at cycle 12 + 4j and is applied at the ph2 edge before it
.param edge=99.66n
.func start(j) {(11 + 4*j)*period + edge}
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
xdrive1 ph1 ph1d ph2 ph2d y yb trim0 trim1 trim2 trim3 trim4 trim5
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

.ic v(x1p)=0.8 v(x1n)=0.8 v(xint1.sum_p)=0.2 v(xint1.sum_n)=0.2 v(xint2.sum_p)=0.2 v(xint2.sum_n)=0.2

.control
save v(x1p) v(x1n)
tran 2n 11.1u
* x1 at the end of each ph1; measure/trim.py takes the weights
let x1 = v(x1p) - v(x1n)
echo "" > trim.txt
let n = 0
while n < 57
  let t_read = n * 195.3125e-9 + 93e-9
  meas tran out_read find x1 at=$&t_read
  echo "$&n $&out_read" >> trim.txt
  let n = n + 1
end
.endc
.end
