char_ota_swing: open-loop differential gain of ota1 and ota2 over their output range
.options num_threads=1

vdd vdd 0 {vdd}
vcmi vcmi 0 0.2
xbias ibias1 ibias2 vdd 0 bias

* the servo of ota1_offset, set to a differential output of vtarget in place of zero, drives
* both inputs about 0.2 V; the output common mode is held at 0.8 V in place of the cmfb.
* The drive is limited to 0.1 V either way, so a target past the rails leaves the output
* saturated instead of failing the operating point.
vtarget target 0 0
bservo1 control1 0 v = 0.1*tanh(-100*(v(outp1) - v(outn1) - v(target)))
einp1 inp1 vcmi control1 0 0.5
einn1 inn1 vcmi control1 0 -0.5
xota1 inp1 inn1 outp1 outn1 cmc1 vbref1 ibias1 vdd 0 ota1
bcmc1 cmc1 0 v = v(vbref1) + 100*((v(outp1) + v(outn1))/2 - 0.8)
bservo2 control2 0 v = 0.1*tanh(-100*(v(outp2) - v(outn2) - v(target)))
einp2 inp2 vcmi control2 0 0.5
einn2 inn2 vcmi control2 0 -0.5
xota2 inp2 inn2 outp2 outn2 cmc2 vbref2 ibias2 vdd 0 ota2
bcmc2 cmc2 0 v = v(vbref2) + 100*((v(outp2) + v(outn2))/2 - 0.8)

.control
save inp1 inn1 outp1 outn1 inp2 inn2 outp2 outn2
* the positive half alone, the otas being symmetric; each point of a dc sweep costs about
* half a second under ngbehavior=hsa, so the step is coarse and the crossing interpolated
dc vtarget 0.6 1.4 0.04
* model/characterise.py reads where each open-loop gain falls
let in1 = v(inp1) - v(inn1)
let out1 = v(outp1) - v(outn1)
let in2 = v(inp2) - v(inn2)
let out2 = v(outp2) - v(outn2)
wrdata swing.txt in1 out1 in2 out2
.endc
.end
