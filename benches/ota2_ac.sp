ota2 loop gain in the integrating (ph2) and sampling (ph1) feedback networks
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

* ph2 network: ota2 integrating onto ci2 from cs2 and cdac2
xamp2 gatep2 gaten2 outp2 outn2 cmc2 vbref2 ibias2 vdd 0 ota2
xcm2 outp2 outn2 cmc2 vbref2 vcmo 0 high high 0 vdd 0 cmfb2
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

* ph1 network: ci2 alone on the summing nodes, outputs hold for the comparator
xamp1 gatep1 gaten1 outp1 outn1 cmc1 vbref1 ibias1 vdd 0 ota2
xcm1 outp1 outn1 cmc1 vbref1 vcmo high 0 0 high vdd 0 cmfb2
xcip1 sump1 outn1 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=60 mult=60
xcin1 sumn1 outp1 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=60 mult=60
cwsp1 sump1 0 19.8f
cwsn1 sumn1 0 19.8f
xcompp1 outp1 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcompn1 outn1 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
cwop1 outp1 0 19.8f
cwon1 outn1 0 19.8f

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
* 1e12 ohm feedback sets the summing nodes to vicm at dc, and a servo through 1e12 ohm
* sets cmc so that the output common mode is 0.8 V. Neither acts above a few hertz.
* The simulator's gmin on the switch junctions pulls the ph2 summing nodes about 0.1 V
* low through these resistors, so a common-mode servo on the lower end holds them at vicm.
bneg2 neg2 0 v = 2*vicm - 0.8 + 1000*(vicm - (v(sump2) + v(sumn2))/2)
rfbp2 outn2 sump2 1e12
rgnp2 sump2 neg2 1e12
rfbn2 outp2 sumn2 1e12
rgnn2 sumn2 neg2 1e12
bservo2 servo2 0 v = v(vbref2) + 1000*((v(outp2) + v(outn2))/2 - 0.8)
rservo2 servo2 cmc2 1e12
bneg1 neg1 0 v = 2*vicm - 0.8 + 1000*(vicm - (v(sump1) + v(sumn1))/2)
rfbp1 outn1 sump1 1e12
rgnp1 sump1 neg1 1e12
rfbn1 outp1 sumn1 1e12
rgnn1 sumn1 neg1 1e12
bservo1 servo1 0 v = v(vbref1) + 1000*((v(outp1) + v(outn1))/2 - 0.8)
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
* 10 Hz, well below the open-loop pole near 10 kHz
wrdata loopgain.txt gain2 phase2 gain1 phase1
.endc
.end
