comparator trip points, offset, hysteresis and delay
.options num_threads=1
* The latch resolves a fraction of a millivolt. At the default reltol the solver's own error
* moves the trip points by several millivolts, and the trapezoidal rule at reltol=1e-4 still
* dithers the decision over 1.4 mV at ss, so gear integration is used.
.options reltol=1e-4 method=gear
.param preset=-60m
.param near=-60m
.param level=0

* supplies
vsup vdd 0 {vdd}
vload vddl 0 {vdd}

* clock, 5.12 MHz, high 93 ns between the 50% points
vclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 92.5n 195.3125n)
rclk clksrc clk 100

* differential input around 0.8 V
* Each test is three decisions, the input moving while the clock is low: preset sets the
* output latch low or high, near is the nearest level already known to decide the same way,
* and the decision at level is read. As the search closes, near comes within 0.2 mV of level,
* as a slow ramp would have it. Over three samples at ss one trip point of six still comes
* one 0.2 mV step off the ramp's, with preset alone or with near (the design notes give both).
vd vd 0 pwl(0 {preset} 115n {preset} 115.5n {near} 310.5n {near} 311n {level})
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

* Bisection on a 0.2 mV grid from -25.3 to +25.3 mV (levels 0 to 253), eight tests a trip
* point. trip_high is the lowest level that decides high after a low decision, trip_low the
* highest that decides low after a high one. The ends -1 and 254 are taken as low and high
* untested, so a trip point at or outside the grid's end fails the run. The search keeps its
* vectors in the const plot, because every tran opens a plot of its own.
let grid_low = -25.3e-3
let grid_step = 0.2e-3
let read = 485e-9

* trip_high, preset low
let below = -1
let above = 254
while above - below gt 1
  let middle = floor((below + above)/2)
  let trial = grid_low + middle*grid_step
  let near = grid_low + below*grid_step
  if below lt 0
    let near = -60e-3
  end
  alterparam preset = -60m
  alterparam near = $&near
  alterparam level = $&trial
  reset
  tran 10n 490n
  meas tran supply find v(vdd) at=10n
  meas tran decision find v(y) at=$&read
  let high = decision gt supply/2
  set high = $&high
  setplot const
  if $high
    let above = middle
  else
    let below = middle
  end
end
if above gt 253
  echo "error: no level up to +25.3 mV decides high"
  quit 1
end
if above lt 1
  echo "error: -25.3 mV already decides high"
  quit 1
end
let trip_high_mv = 1000*(grid_low + above*grid_step)

* trip_low, preset high
let below = -1
let above = 254
while above - below gt 1
  let middle = floor((below + above)/2)
  let trial = grid_low + middle*grid_step
  let near = grid_low + above*grid_step
  if above gt 253
    let near = 60e-3
  end
  alterparam preset = 60m
  alterparam near = $&near
  alterparam level = $&trial
  reset
  tran 10n 490n
  meas tran supply find v(vdd) at=10n
  meas tran decision find v(y) at=$&read
  let high = decision gt supply/2
  set high = $&high
  setplot const
  if $high
    let above = middle
  else
    let below = middle
  end
end
if below gt 252
  echo "error: +25.3 mV still decides low"
  quit 1
end
if below lt 0
  echo "error: no level down to -25.3 mV decides low"
  quit 1
end
let trip_low_mv = 1000*(grid_low + below*grid_step)

let offset_mv = (trip_high_mv + trip_low_mv) / 2
let hysteresis_mv = (trip_high_mv - trip_low_mv) / 2
print trip_high_mv trip_low_mv offset_mv hysteresis_mv

* delay run: y low, then one decision 1 mV past the upper trip point; power over the
* clock period that ends at that decision. A 1 ns step bound in place of 0.05 ns took 30% off
* the bench and left every trip point as it was; it moved the power by 0.5% and the delay by
* 10 ps at tt and ff, and by -0.09 to +0.14 ns at ss, where 0.2 and 0.5 ns moved it as far.
let step = trip_high_mv/1000 + 1e-3
alterparam preset = -60m
alterparam near = -60m
alterparam level = $&step
reset
tran 1n 490n
meas tran supply find v(vdd) at=10n
let half = supply/2
meas tran t_clk when v(clk)=$&half rise=3
meas tran t_y when v(y)=$&half rise=1 from=312n
let delay_ns = 1e9 * (t_y - t_clk)
let edge0 = 20.25e-9 + 195.3125e-9
let edge1 = edge0 + 195.3125e-9
meas tran i_supply avg vsup#branch from=$&edge0 to=$&edge1
let power_uw = -1e6 * i_supply * supply
print delay_ns power_uw
.endc

.end
