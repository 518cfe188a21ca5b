char_ota1_noise: output noise of ota1 integrating in its ph2 network, for the model's noise terms
.options num_threads=1

* supplies, references and static phase levels
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vcm vcm 0 0.7
vcmo vcmo 0 0.8

* ib2 would feed ota2, so it ends on vdd
xbias ibias1 vdd vdd 0 bias

* ph2 network of ota1_ac without its switches, whose noise the kT/C term holds; the
* bottom plates of Cs1 and Cdac1 sit on vcm
xamp sump sumn outp outn cmc vbref ibias1 vdd 0 ota1
xcm outp outn cmc vbref vcmo 0 high high 0 vdd 0 cmfb1
xcip sump outn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=720 mult=720
xcin sumn outp sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=720 mult=720
xcsp sump vcm sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=240 mult=240
xcsn sumn vcm sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=240 mult=240
cwsp sump 0 50f
cwsn sumn 0 50f
cwop outp 0 30f
cwon outn 0 30f

* wire loads of ota1 and cmfb1, which the drawn int1 carries in its extraction
cfoldn xamp.foldn 0 2.6f
cfoldp xamp.foldp 0 2.6f
ctail xamp.tail 0 5.4f
coutp outp 0 5.4f
coutn outn 0 5.4f
ccmc cmc 0 2.6f

* dc aids of ota1_ac, made noiseless: 1e12 ohm feedback puts the summing nodes at 0.2 V,
* a servo through 1e12 ohm sets the output common mode to 0.8 V
vneg vneg 0 -0.4
rfbp outn sump 1e12 noisy=0
rgnp sump vneg 1e12 noisy=0
rfbn outp sumn 1e12 noisy=0
rgnn sumn vneg 1e12 noisy=0
bservo servo 0 v = v(vbref) + 100*((v(outp) + v(outn))/2 - 0.8)
rservo servo cmc 1e12 noisy=0

* reference input for .noise, in series with the dc aid of one side
vtest vneg_t vneg dc 0 ac 1
rtest vneg_t 0 1e12 noisy=0

.control
noise v(outp, outn) vtest dec 20 10 10g
setplot noise1
* model/characterise.py integrates the differential output density
wrdata noise.txt onoise_spectrum
.endc
.end
