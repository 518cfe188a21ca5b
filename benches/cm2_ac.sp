cm2_ac: common-mode loop of ota2 and cmfb2 in the integrating (ph2) and sampling (ph1) networks
.options num_threads=1

* supplies, references and static phase levels
* summing-node dc level, the input common mode of ota2
.param vicm = 0.2
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vcmsource vcmsource 0 0.7
rcm vcmsource vcm 50
vrefpsource vrefpsource 0 1.3
rrefp vrefpsource vrefp 50
vrefnsource vrefnsource 0 0.1
rrefn vrefnsource vrefn 50
vcmosource vcmosource 0 0.8
rcmo vcmosource vcmo 50

* one bias block for each network; ib1 would feed ota1, so it ends on vdd
xbias2 vdd ibias2 vdd 0 bias
xbias1 vdd ibias1 vdd 0 bias

* ph2 network: ota2 integrating onto ci2 from cs2 and cdac2, cmfb2 in its ph2 state
xamp2 sump2 sumn2 outp2 outn2 cmcamp2 vbref2 ibias2 vdd 0 ota2
xcm2 outp2 outn2 cmcfb2 vbref2 vcmo 0 high high 0 vdd 0 cmfb2
xcip2 sump2 outn2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=60 mult=60
xcin2 sumn2 outp2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=60 mult=60
* top-plate switch to the summing node, then cs2 to vcm and cdac2 to the references.
* At ss the cs2 path is about 5 kohm and the cdac2 path about 7 kohm in all.
xswtp2 sump2 high topp2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswtn2 sumn2 high topn2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcsp2 topp2 csbp2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=30 mult=30
xcsn2 topn2 csbn2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=30 mult=30
xswsp2 csbp2 high vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswsn2 csbn2 high vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcdp2 topp2 dacbp2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=10 mult=10
xcdn2 topn2 dacbn2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=10 mult=10
xswdp2 dacbp2 0 vrefp vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xswdn2 dacbn2 high vrefn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* switch junction and wire on the summing nodes, comparator input and wire on the outputs
cwsp2 sump2 0 19.8f
cwsn2 sumn2 0 19.8f
xcompp2 outp2 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcompn2 outn2 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
cwop2 outp2 0 19.8f
cwon2 outn2 0 19.8f

* ph1 network: ci2 alone on the summing nodes, outputs hold for the comparator, cmfb2 in its ph1 state
xamp1 sump1 sumn1 outp1 outn1 cmcamp1 vbref1 ibias1 vdd 0 ota2
xcm1 outp1 outn1 cmcfb1 vbref1 vcmo high 0 0 high vdd 0 cmfb2
xcip1 sump1 outn1 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=60 mult=60
xcin1 sumn1 outp1 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=60 mult=60
cwsp1 sump1 0 19.8f
cwsn1 sumn1 0 19.8f
xcompp1 outp1 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcompn1 outn1 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
cwop1 outp1 0 19.8f
cwon1 outn1 0 19.8f

* loop break at cmc, between the common-mode sinks of ota2 and the sense capacitors of
* cmfb2: voltage and current injection (Middlebrook)
vinj2 cmcamp2 cmcfb2 dc 0 ac 1
iinj2 0 cmcamp2 dc 0 ac 0
vinj1 cmcamp1 cmcfb1 dc 0 ac 1
iinj1 0 cmcamp1 dc 0 ac 0

* operating-point aids: the summing nodes and cmc reach dc only through capacitors.
* 1e12 ohm feedback sets the summing nodes to vicm at dc, with a common-mode servo on its
* lower end against the switch junctions' gmin. A servo sets cmc through 1e12 H so that
* the output common mode is 0.8 V; a resistor there would meet the same gmin.
bneg2 neg2 0 v = 2*vicm - 0.8 + 1000*(vicm - (v(sump2) + v(sumn2))/2)
rfbp2 outn2 sump2 1e12
rgnp2 sump2 neg2 1e12
rfbn2 outp2 sumn2 1e12
rgnn2 sumn2 neg2 1e12
bservo2 servo2 0 v = v(vbref2) + 10*((v(outp2) + v(outn2))/2 - 0.8)
lservo2 servo2 cmcfb2 1e12
bneg1 neg1 0 v = 2*vicm - 0.8 + 1000*(vicm - (v(sump1) + v(sumn1))/2)
rfbp1 outn1 sump1 1e12
rgnp1 sump1 neg1 1e12
rfbn1 outp1 sumn1 1e12
rgnn1 sumn1 neg1 1e12
bservo1 servo1 0 v = v(vbref1) + 10*((v(outp1) + v(outn1))/2 - 0.8)
lservo1 servo1 cmcfb1 1e12

.control
save outp2 outn2 outp1 outn1
op
let vocm_ph2_v = (v(outp2) + v(outn2))/2
let vocm_ph1_v = (v(outp1) + v(outn1))/2
print vocm_ph2_v vocm_ph1_v

save cmcamp2 cmcfb2 i(vinj2) cmcamp1 cmcfb1 i(vinj1)
ac dec 20 10 10g
alter @vinj2[acmag] = 0
alter @iinj2[acmag] = 1
alter @vinj1[acmag] = 0
alter @iinj1[acmag] = 1
ac dec 20 10 10g

* tv: voltage-injection ratio, ti: current-injection ratio; measure/cmloop.py forms the loop gain
let tv2 = -ac1.v(cmcfb2)/ac1.v(cmcamp2)
let ti2 = ac2.i(vinj2)/(1 - ac2.i(vinj2))
let tv1 = -ac1.v(cmcfb1)/ac1.v(cmcamp1)
let ti1 = ac2.i(vinj1)/(1 - ac2.i(vinj1))
let tv2_re = real(tv2)
let tv2_im = imag(tv2)
let ti2_re = real(ti2)
let ti2_im = imag(ti2)
let tv1_re = real(tv1)
let tv1_im = imag(tv1)
let ti1_re = real(ti1)
let ti1_im = imag(ti1)
wrdata cmloop.txt tv2_re tv2_im ti2_re ti2_im tv1_re tv1_im ti1_re ti1_im
.endc
.end
