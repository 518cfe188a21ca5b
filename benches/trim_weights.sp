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

* codes 0, +1, +2, +4, +8, +16, -1, -2, -4, -8, -16, four cycles each after four settling cycles
* code j starts at cycle 4 + 4j and is applied at the ph2 edge before it
.param edge=99.66n
.func start(j) {(3 + 4*j)*period + edge}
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

* load: int2's sampling network, with its summing nodes as a 0.2 V source; the rest of int2
* never reaches x1. Its gates switch with the loop's phase sources, not 0.3 ns later as int2's
* buffers would switch them, because sources of their own added a quarter to the time points;
* x1 is read long after either edge.
vs2p1_src s2p1_s 0 pulse(0 {vdd} 2n 0.5n 0.5n 92.5n {period})
vs2p1d_src s2p1d_s 0 pulse(0 {vdd} 2n 0.5n 0.5n 94n {period})
vs2p1db_src s2p1db_s 0 pulse({vdd} 0 2n 0.5n 0.5n 94n {period})
vs2p2_src s2p2_s 0 pulse(0 {vdd} 99.66n 0.5n 0.5n 92.5n {period})
vs2p2d_src s2p2d_s 0 pulse(0 {vdd} 99.66n 0.5n 0.5n 94n {period})
rs2p1 s2p1_s s2p1 100
rs2p1d s2p1d_s s2p1d 100
rs2p1db s2p1db_s s2p1db 100
rs2p2 s2p2_s s2p2 100
rs2p2d s2p2d_s s2p2d 100
xsample_pn bottom2_p s2p1d x1p 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsample_pp bottom2_p s2p1db x1p vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6
xsample_nn bottom2_n s2p1d x1n 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsample_np bottom2_n s2p1db x1n vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6
xcm2_p bottom2_p s2p2d vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm2_n bottom2_n s2p2d vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset2_p top2_p s2p1 vcmi 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset2_n top2_n s2p1 vcmi 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsum2_p top2_p s2p2 sum2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsum2_n top2_n s2p2 sum2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs2_p top2_p bottom2_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=30 mult=30
xcs2_n top2_n bottom2_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=30 mult=30
vsum2 sum2 0 0.2
cwire_top2_p top2_p 0 10f
cwire_top2_n top2_n 0 10f
cwire_bottom2_p bottom2_p 0 10f
cwire_bottom2_n bottom2_n 0 10f

.ic v(x1p)=0.8 v(x1n)=0.8 v(xint1.sum_p)=0.2 v(xint1.sum_n)=0.2

* Every phase is low at t = 0, so the operating point left cmc to the switch junctions' gmin and
* x1's common mode started at 0.23 V. At ff it was still rising through the code-0 block after
* twelve settling cycles, and every other code read about 0.05 units low against it. This aid
* holds cmc at the replica's vbref, where the CMFB keeps it, and fades out by 1.1 ns.
vaid aid 0 pwl(0 1 0.1n 1 1.1n 0)
baid_cmc1 0 xint1.cmc i = 1m*v(aid)*(v(xint1.vbref) - v(xint1.cmc))

.control
save v(x1p) v(x1n)
tran 2n 9.54u
* x1 at the end of each ph1; measure/trim.py takes the weights
let x1 = v(x1p) - v(x1n)
echo "" > trim.txt
let n = 0
while n < 49
  let t_read = n * 195.3125e-9 + 93e-9
  meas tran out_read find x1 at=$&t_read
  echo "$&n $&out_read" >> trim.txt
  let n = n + 1
end
.endc
.end
