ota1 loop gain in the integrating (ph2) and sampling (ph1) feedback networks
.options num_threads=1

* supplies, references and static phase levels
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
vcmi vcmi 0 0.2

* one bias block for each network; ib2 would feed ota2, so it ends on vdd
xbias2 ibias2 vdd vdd 0 bias
xbias1 ibias1 vdd vdd 0 bias

* ph2 network: ota1 integrating onto ci1 from cs1 and cdac1
xamp2 gatep2 gaten2 outp2 outn2 cmc2 vbref2 ibias2 vdd 0 ota1
xcm2 outp2 outn2 cmc2 vbref2 vcmo 0 high high 0 vdd 0 cmfb1
xcip2 sump2 outn2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=720 mult=720
xcin2 sumn2 outp2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=720 mult=720
xcsp2 sump2 csbp2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=120 mult=120
xcsn2 sumn2 csbn2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=120 mult=120
xswsp2 csbp2 high vcm 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xswsn2 csbn2 high vcm 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcdp2 sump2 dacbp2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=120 mult=120
xcdn2 sumn2 dacbn2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=120 mult=120
xswdp2 dacbp2 0 vrefp vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xswdn2 dacbn2 high vrefn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switch junction and wire load on the summing nodes, wire on the outputs
cwsp2 sump2 0 50f
cwsn2 sumn2 0 50f
cwop2 outp2 0 30f
cwon2 outn2 0 30f

* ph1 network: ci1 alone on the summing nodes, outputs sampled by int2
xamp1 gatep1 gaten1 outp1 outn1 cmc1 vbref1 ibias1 vdd 0 ota1
xcm1 outp1 outn1 cmc1 vbref1 vcmo high 0 0 high vdd 0 cmfb1
xcip1 sump1 outn1 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=720 mult=720
xcin1 sumn1 outp1 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=720 mult=720
cwsp1 sump1 0 50f
cwsn1 sumn1 0 50f
cwop1 outp1 0 30f
cwon1 outn1 0 30f
xtgnp1 outp1 high cs2bp1 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtgpp1 outp1 0 cs2bp1 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6
xtgnn1 outn1 high cs2bn1 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtgpn1 outn1 0 cs2bn1 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6
xcs2p1 cs2tp1 cs2bp1 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=30 mult=30
xcs2n1 cs2tn1 cs2bn1 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=30 mult=30
xsw2p1 cs2tp1 high vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw2n1 cs2tn1 high vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads of ota1 and cmfb1, which the drawn int1 carries in its extraction
cfoldn2 xamp2.foldn 0 2.6f
cfoldp2 xamp2.foldp 0 2.6f
ctail2 xamp2.tail 0 5.4f
coutp2 outp2 0 5.4f
coutn2 outn2 0 5.4f
ccmc2 cmc2 0 2.6f
cfoldn1 xamp1.foldn 0 2.6f
cfoldp1 xamp1.foldp 0 2.6f
ctail1 xamp1.tail 0 5.4f
coutp1 outp1 0 5.4f
coutn1 outn1 0 5.4f
ccmc1 cmc1 0 2.6f

* loop break in series with the gates: voltage and current injection (Middlebrook)
vinjp2 gatep2 sump2 dc 0 ac 1
vinjn2 gaten2 sumn2 dc 0 ac 1 180
iinjp2 0 gatep2 dc 0 ac 0
iinjn2 0 gaten2 dc 0 ac 0 180
vinjp1 gatep1 sump1 dc 0 ac 1
vinjn1 gaten1 sumn1 dc 0 ac 1 180
iinjp1 0 gatep1 dc 0 ac 0
iinjn1 0 gaten1 dc 0 ac 0 180

* operating-point aids: the summing nodes and cmc reach dc only through capacitors.
* 1e12 ohm feedback sets the summing nodes to 0.2 V at dc, and a servo through 1e12 ohm
* sets cmc so that the output common mode is 0.8 V. Neither acts above a few hertz.
vneg vneg 0 -0.4
rfbp2 outn2 sump2 1e12
rgnp2 sump2 vneg 1e12
rfbn2 outp2 sumn2 1e12
rgnn2 sumn2 vneg 1e12
bservo2 servo2 0 v = v(vbref2) + 100*((v(outp2) + v(outn2))/2 - 0.8)
rservo2 servo2 cmc2 1e12
rfbp1 outn1 sump1 1e12
rgnp1 sump1 vneg 1e12
rfbn1 outp1 sumn1 1e12
rgnn1 sumn1 vneg 1e12
bservo1 servo1 0 v = v(vbref1) + 100*((v(outp1) + v(outn1))/2 - 0.8)
rservo1 servo1 cmc1 1e12

.control
save @m.xamp2.xptail1.msky130_fd_pr__pfet_01v8[vds] @m.xamp2.xptail1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xamp2.xpbias1.msky130_fd_pr__pfet_01v8[id] @m.xamp2.xpbias2.msky130_fd_pr__pfet_01v8[id]
op
let tail_margin_mv = 1000*(abs(@m.xamp2.xptail1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp2.xptail1.msky130_fd_pr__pfet_01v8[vdsat]))
let bias_ua = 1e6*abs(@m.xamp2.xpbias1.msky130_fd_pr__pfet_01v8[id] + @m.xamp2.xpbias2.msky130_fd_pr__pfet_01v8[id])
print tail_margin_mv bias_ua

save sump2 sumn2 gatep2 gaten2 i(vinjp2) i(vinjn2) sump1 sumn1 gatep1 gaten1 i(vinjp1) i(vinjn1)
ac dec 20 10 10g
alter @vinjp2[acmag] = 0
alter @vinjn2[acmag] = 0
alter @iinjp2[acmag] = 1
alter @iinjn2[acmag] = 1
alter @vinjp1[acmag] = 0
alter @vinjn1[acmag] = 0
alter @iinjp1[acmag] = 1
alter @iinjn1[acmag] = 1
ac dec 20 10 10g

* tv: voltage-injection ratio, ti: current-injection ratio, t: loop gain
let tv2 = -(ac1.v(sump2) - ac1.v(sumn2))/(ac1.v(gatep2) - ac1.v(gaten2))
let iy2 = ac2.i(vinjp2) - ac2.i(vinjn2)
let ti2 = iy2/(2 - iy2)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tv1 = -(ac1.v(sump1) - ac1.v(sumn1))/(ac1.v(gatep1) - ac1.v(gaten1))
let iy1 = ac2.i(vinjp1) - ac2.i(vinjn1)
let ti1 = iy1/(2 - iy1)
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)

let gain2 = db(t2)
let phase2 = 180/pi*cph(t2)
let gain1 = db(t1)
let phase1 = 180/pi*cph(t1)
* measure/loopgain.py reads the 0 dB crossings and the dc gain; the sweep starts at
* 10 Hz, well below the open-loop pole near 5 kHz
wrdata loopgain.txt gain2 phase2 gain1 phase1
.endc
.end
