.include $ROOT/benches/sources.inc
.include $ROOT/spice/vestrim.spice

* code and input as node voltages, so the control section can read them
vcode code 0 {trim_code}
vinput input 0 {input_fs}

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

* summing nodes reach dc only through capacitors
.ic v(xdut.xint1.sum_p)=0.2 v(xdut.xint1.sum_n)=0.2 v(xdut.xint2.sum_p)=0.2 v(xdut.xint2.sum_n)=0.2

* KLU and a 4 ns step bound take about a quarter off the run; over 64 cycles the bits were
* those of Sparse at 2 ns and x1 stayed within 45 uV of it
.options klu

.control
save v(y) v(vdd) i(vsupply) v(code) v(input)
save v(xdut.xint1.sum_p) v(xdut.xint1.sum_n) v(xdut.x1p) v(xdut.x1n)
tran 4n 56.5u
let vsup = v(vdd)[0]
let t_first = 32 * 195.3125e-9
let t_last = 288 * 195.3125e-9

* y sampled mid-ph2, where the output latch holds the decision; measure/bitstream.py counts them
let input_value = v(input)[0]
let code_value = v(code)[0]
echo "input_fs $&input_value" > loop.txt
echo "trim_code $&code_value" >> loop.txt
echo "vdd $&vsup" >> loop.txt
echo "" > bits.txt
let k = 32
while k < 288
  let t_sample = k * 195.3125e-9 + 150e-9
  meas tran y_sample find v(y) at=$&t_sample
  echo "$&k $&y_sample" >> bits.txt
  let k = k + 1
end

* int1's summing nodes and outputs for measure/settling.py
wrdata settle.txt v(xdut.xint1.sum_p) v(xdut.xint1.sum_n) v(xdut.x1p) v(xdut.x1n)

meas tran supply_current avg i(vsupply) from=$&t_first to=$&t_last
let power_mw = -supply_current * vsup * 1e3
echo "power_mw = $&power_mw"
.endc
.end
