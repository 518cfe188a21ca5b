comparator trip points, offset, hysteresis and delay
.options num_threads=1
* The latch resolves a fraction of a millivolt. At the default reltol the solver's own error
* moves the trip points by several millivolts, and the trapezoidal rule at reltol=1e-4 still
* dithers the decision over 1.4 mV at ss, so gear integration is used.
.options reltol=1e-4 method=gear
.param overdrive=0

* supplies
vsup vdd 0 {vdd}
vload vddl 0 {vdd}

* clock, 5.12 MHz, high 93 ns between the 50% points
vclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 92.5n 195.3125n)
rclk clksrc clk 100

* differential input around 0.8 V
* The ramp holds -21 mV for five decisions, rises 0.2 mV a clock to +21 mV over 210 clocks,
* then falls back at the same rate, 425 clocks in all. A trip point outside +-21 mV fails the run.
vramp ramp 0 pwl(0 -21m 898.90625n -21m 41914.53125n 21m 82930.15625n -21m)
* step of the delay run, zero in the ramp run
vstep vd ramp pwl(0 0 508.28125n 0 508.78125n {overdrive})
vcm cm 0 0.8
einp sp cm vd 0 0.5
einn sn cm vd 0 -0.5
rinp sp inp 1k
rinn sn inn 1k

xdut inp inn clk y yb vdd 0 comparator

* dac control logic inputs, four gates a side
xly1 y ly1 vddl inverter_load
xly2 y ly2 vddl inverter_load
xly3 y ly3 vddl inverter_load
xly4 y ly4 vddl inverter_load
xlyb1 yb lyb1 vddl inverter_load
xlyb2 yb lyb2 vddl inverter_load
xlyb3 yb lyb3 vddl inverter_load
xlyb4 yb lyb4 vddl inverter_load

* estimated wire load of each output
cwy y 0 50f
cwyb yb 0 50f

.subckt inverter_load a z vddl
xn z a 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp z a vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends inverter_load

.control
save v(vd) v(clk) v(y) v(vdd) vsup#branch
tran 10n 82930.15625n

* ramp run
let period = 195.3125e-9
let edge0 = 20.25e-9
let hold = 898.90625e-9
let top = 41914.53125e-9
meas tran supply find v(vdd) at=10n
let half = supply / 2
meas tran t_high when v(y)=$&half rise=1 from=$&hold
meas tran t_low when v(y)=$&half fall=1 from=$&top
let edge_high = edge0 + floor((t_high - edge0) / period) * period
let edge_low = edge0 + floor((t_low - edge0) / period) * period
meas tran v_high find v(vd) at=$&edge_high
meas tran v_low find v(vd) at=$&edge_low
meas tran i_supply avg vsup#branch from=$&hold to=$&top
let trip_high_mv = 1000 * v_high
let trip_low_mv = 1000 * v_low
let offset_mv = (trip_high_mv + trip_low_mv) / 2
let hysteresis_mv = (trip_high_mv - trip_low_mv) / 2
let power_uw = -1e6 * i_supply * supply
print trip_high_mv trip_low_mv offset_mv hysteresis_mv power_uw

* delay run: y low at -21 mV, then one decision 1 mV past the upper trip point
let step = v_high + 1e-3 + 21e-3
let edge3 = edge0 + 3 * period
set half = $&half
set edge3 = $&edge3
alterparam overdrive = $&step
reset
tran 0.05n 660n
meas tran t_clk when v(clk)=$half rise=4
meas tran t_y when v(y)=$half rise=1 from=$edge3
let delay_ns = 1e9 * (t_y - t_clk)
print delay_ns
.endc

.end
