.include $ROOT/benches/sources.inc
.include $ROOT/spice/vestrim.spice

* settling cycles, counted cycles, and the start of x1 and x2 in V; model/loop_dc.py reads
* these lines and starts the model where the deck starts
.param first=16
.param counted=256
.param x1_start_v=0
.param x2_start_v=-0.06

* settings as node voltages, so the control section can read them
vcode code 0 {trim_code}
vinput input 0 {input_fs}
vfirst first_cycle 0 {first}
vcounted counted_cycles 0 {counted}

* bridge, Thevenin form: 0.7 V plus or minus half the input, 5 kohm each side
vbridge_p bridge_p 0 {0.7 + 0.6*input_fs}
rbridge_p bridge_p inp 5k
vbridge_n bridge_n 0 {0.7 - 0.6*input_fs}
rbridge_n bridge_n inn 5k

* trim code: sign and magnitude bits of trim_code, 100 ohm drivers
vtrim0 trim0_s 0 {vdd*(floor(abs(trim_code)) - 2*floor(abs(trim_code)/2))}
vtrim1 trim1_s 0 {vdd*(floor(abs(trim_code)/2) - 2*floor(abs(trim_code)/4))}
vtrim2 trim2_s 0 {vdd*(floor(abs(trim_code)/4) - 2*floor(abs(trim_code)/8))}
vtrim3 trim3_s 0 {vdd*(floor(abs(trim_code)/8) - 2*floor(abs(trim_code)/16))}
vtrim4 trim4_s 0 {vdd*(floor(abs(trim_code)/16) - 2*floor(abs(trim_code)/32))}
vtrim5 trim5_s 0 {trim_code < 0 ? vdd : 0}
rtrim0 trim0_s trim0 100
rtrim1 trim1_s trim1 100
rtrim2 trim2_s trim2 100
rtrim3 trim3_s trim3 100
rtrim4 trim4_s trim4 100
rtrim5 trim5_s trim5 100

xdut inp inn vrefp vrefn vcm vcmi vcmo ph1 ph1d ph2 ph2d trim0 trim1 trim2 trim3 trim4 trim5 y vdd 0 vestrim

* trim logic input and wire on the bitstream, estimated
cload_y y 0 20f

* start: both integrators at their output common mode, x2 below the comparator's threshold
.ic v(xdut.xint1.sum_p)=0.2 v(xdut.xint1.sum_n)=0.2 v(xdut.xint2.sum_p)=0.2 v(xdut.xint2.sum_n)=0.2
.ic v(xdut.x1p)={0.8 + x1_start_v/2} v(xdut.x1n)={0.8 - x1_start_v/2}
.ic v(xdut.x2p)={0.8 + x2_start_v/2} v(xdut.x2n)={0.8 - x2_start_v/2}

* Every phase is low at t = 0, so the operating point leaves cmc of both OTAs to the switch
* junctions' gmin. The outputs then started near ground, x1 and x2 ran out past 0.7 V, and the
* loop took about 15 cycles to reach its pattern. These aids hold each cmc at its replica's
* vbref, where the CMFB keeps it, and fade out by 1.1 ns. int2's refresh capacitors still start
* empty, so its output common mode needs about 16 cycles to come within 1 mV.
vaid aid 0 pwl(0 1 0.1n 1 1.1n 0)
baid_cmc1 0 xdut.xint1.cmc i = 1m*v(aid)*(v(xdut.xint1.vbref) - v(xdut.xint1.cmc))
baid_cmc2 0 xdut.xint2.cmc i = 1m*v(aid)*(v(xdut.xint2.vbref) - v(xdut.xint2.cmc))

* KLU and a 4 ns step bound take about a quarter off the run; over 64 cycles the bits were
* those of Sparse at 2 ns and x1 stayed within 45 uV of it
.options klu
.tran 4n {(first + counted)*period + 1n}

.control
save v(y) v(vdd) i(vsupply) v(code) v(input) v(first_cycle) v(counted_cycles)
save v(xdut.x1p) v(xdut.x1n) v(xdut.xint1.sum_p) v(xdut.xint1.sum_n)
run
let vsup = v(vdd)[0]
let first_value = v(first_cycle)[0]
let counted_value = v(counted_cycles)[0]
let t_first = first_value * 195.3125e-9
let t_last = (first_value + counted_value) * 195.3125e-9

let input_value = v(input)[0]
let code_value = v(code)[0]
echo "input_fs $&input_value" > loop.txt
echo "trim_code $&code_value" >> loop.txt
echo "vdd $&vsup" >> loop.txt
echo "first $&first_value" >> loop.txt
echo "counted $&counted_value" >> loop.txt

* every time point of y and int1's nets; measure/cycles.py reads each cycle from them
wrdata nets.txt v(y) v(xdut.x1p) v(xdut.x1n) v(xdut.xint1.sum_p) v(xdut.xint1.sum_n)

meas tran supply_current avg i(vsupply) from=$&t_first to=$&t_last
let power_mw = -supply_current * vsup * 1e3
echo "power_mw = $&power_mw"
.endc
.end
