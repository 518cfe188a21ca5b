char_int2_step: steps of ota2 integrating in its ph2 network, for the model's slew and settling terms
.options num_threads=1 reltol=1e-5
.param vicm = 0.2

* supplies, references and static phase levels
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vrefpsource vrefpsource 0 1.3
rrefp vrefpsource vrefp 50
vrefnsource vrefnsource 0 0.1
rrefn vrefnsource vrefn 50
vcmosource vcmosource 0 0.8
rcmo vcmosource vcmo 50
xbias vdd ibias2 vdd 0 bias

* Cs2's bottom plates step by 0.4 V a side at 20 ns, back at 220 ns, then by 0.2 V at 420 ns,
* so x2 steps by about 0.4, 0.4 and 0.2 V
vstepp stepp 0 pwl(0 0.7 20n 0.7 20.5n 1.1 220n 1.1 220.5n 0.7 420n 0.7 420.5n 0.9)
vstepn stepn 0 pwl(0 0.7 20n 0.7 20.5n 0.3 220n 0.3 220.5n 0.7 420n 0.7 420.5n 0.5)
rstepp stepp stepp_r 50
rstepn stepn stepn_r 50

* ph2 network of ota2_ac, Cs2's switch to vcm left out
xamp sump sumn outp outn cmc vbref ibias2 vdd 0 ota2
xcm outp outn cmc vbref vcmo 0 high high 0 vdd 0 cmfb2
xcip sump outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=60 mult=60
xcin sumn outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=60 mult=60
xswtp sump high topp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswtn sumn high topn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the bottom plates hang on the step sources, because a vcm switch would not pass 1.1 V at ss
xcsp topp stepp_r sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=30 mult=30
xcsn topn stepn_r sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=30 mult=30
xcdp topp dacbp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=10 mult=10
xcdn topn dacbn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=10 mult=10
xswdp dacbp 0 vrefp vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xswdn dacbn high vrefn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwsp sump 0 19.8f
cwsn sumn 0 19.8f
xcompp outp 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcompn outn 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
cwop outp 0 19.8f
cwon outn 0 19.8f

* operating-point aids of ota2_ac, which act only near dc
bneg neg 0 v = 2*vicm - 0.8 + 1000*(vicm - (v(sump) + v(sumn))/2)
rfbp outn sump 1e12
rgnp sump neg 1e12
rfbn outp sumn 1e12
rgnn sumn neg 1e12
bservo servo 0 v = v(vbref) + 1000*((v(outp) + v(outn))/2 - 0.8)
rservo servo cmc 1e12

.tran 0.25n 620n

.control
save outp outn sump sumn
run
* model/characterise.py reads the three steps
let x2 = v(outp) - v(outn)
let error = v(sump) - v(sumn)
linearize x2 error
wrdata step.txt x2 error
.endc
.end
