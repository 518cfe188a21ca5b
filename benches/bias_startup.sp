bias start-up from a supply ramp
* trapezoidal integration rings on the supply current by about 5%, which the 2% band would read as
* unsettled, so gear is used
.options num_threads=1 method=gear
.param ramp_s=1e-5

* supply ramp
vsup supply 0 pwl(0 0 {ramp_s} {vdd})
rsup supply vdd 1

xbias ib1 ib2 vdd 0 bias

* loads
xota1 inp1 inn1 outp1 outn1 vbref1 vbref1 ib1 vdd 0 ota1
xota2 inp2 inn2 outp2 outn2 vbref2 vbref2 ib2 vdd 0 ota2

vin in 0 0.2
rinp1 in inp1 5k
rinn1 in inn1 5k
rinp2 in inp2 5k
rinn2 in inn2 5k

cloadp1 outp1 0 1p
cloadn1 outn1 0 1p
cloadp2 outp2 0 1p
cloadn2 outn2 0 1p

* the step limit follows the ramp, so that a 10 ms soft start still takes a bounded number of points
.tran 1n {ramp_s + 20u} 0 {max(20n, ramp_s/2e4)}

.control
save v(vdd) vsup#branch v(xbias.start)
run

let isup = -vsup#branch * 1e6
let last = length(time) - 1
let tend = time[last]
let tfrom = tend - 1u
meas tran supply_ua avg isup from=$&tfrom to=$&tend

* last sample below 90% of the supply, and last sample outside the 2% band
let below = v(vdd) lt 0.9 * v(vdd)[last]
let t90 = vecmax(below * time)
let outside = abs(isup - supply_ua) gt 0.02 * abs(supply_ua)
let tout = vecmax(outside * time)
let settle_us = 1e6 * (tout - t90)
if settle_us < 0
  let settle_us = 0
end

print settle_us

* gate of the start-up device xst at the end, which must have let go
let startup_gate_mv = 1000 * v(xbias.start)[last]
print startup_gate_mv
.endc
.end
