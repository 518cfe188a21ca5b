ota1 input offset at an output common mode of 0.8 V
.options num_threads=1

vdd vdd 0 {vdd}
vcmi vcmi 0 0.2
xbias ibias vdd vdd 0 bias

* offset servo: drives the inputs about 0.2 V until the differential output is zero
bservo control 0 v = -1000*(v(outp) - v(outn))
einp inp vcmi control 0 0.5
einn inn vcmi control 0 -0.5

* operating-point aid in place of cmfb1: sets cmc so that the output common mode is 0.8 V
bcmc cmc 0 v = v(vbref) + 100*((v(outp) + v(outn))/2 - 0.8)

xota inp inn outp outn cmc vbref ibias vdd 0 ota1

* wire loads of ota1, which the drawn int1 carries in its extraction
cfoldn xota.foldn 0 2.6f
cfoldp xota.foldp 0 2.6f
ctail xota.tail 0 5.4f
coutp outp 0 5.4f
coutn outn 0 5.4f

.control
save inp inn outp outn
op
* offset_mv is the differential input (inp - inn) that brings the differential output to zero
let offset_mv = 1000*(v(inp) - v(inn))
print offset_mv
.endc
.end
