sine: whole modulator with a coherent sine at trim code 0, for the harmonics outside CI
.include $ROOT/benches/sources.inc
.include $ROOT/spice/vestrim.spice

.param amplitude_dbfs=-4.5
.param tone_bin=5
.param counted=4096
.param first=32
.param amplitude={pow(10, amplitude_dbfs/20)}
.param tone_hz={tone_bin/(counted*period)}

* the input is taken when ph1 falls, so the phase makes the sample of cycle k read
* sin(2 pi tone_bin (k - first + 1)/counted), as the model's tone testbench starts its sine
.param sample_time=95n
.param phase_deg={-360*tone_hz*((first - 1)*period + sample_time)}

vsettings settings 0 {amplitude_dbfs}
vsettings_bin settings_bin 0 {tone_bin}
vsettings_first settings_first 0 {first}
vsettings_counted settings_counted 0 {counted}

* bridge, Thevenin form, 5 kohm each side
vbridge_p bridge_p 0 sin(0.7 {0.6*amplitude} {tone_hz} 0 0 {phase_deg})
rbridge_p bridge_p inp 5k
vbridge_n bridge_n 0 sin(0.7 {-0.6*amplitude} {tone_hz} 0 0 {phase_deg})
rbridge_n bridge_n inn 5k

rtrim0 trim0 0 100
rtrim1 trim1 0 100
rtrim2 trim2 0 100
rtrim3 trim3 0 100
rtrim4 trim4 0 100
rtrim5 trim5 0 100

xdut inp inn vrefp vrefn vcm vcmi vcmo ph1 ph1d ph2 ph2d trim0 trim1 trim2 trim3 trim4 trim5 y vdd 0 vestrim
cload_y y 0 20f

.ic v(xdut.xint1.sum_p)=0.2 v(xdut.xint1.sum_n)=0.2 v(xdut.xint2.sum_p)=0.2 v(xdut.xint2.sum_n)=0.2
.options klu
.tran 4n {(first + counted)*period + 1n}

.control
save v(y) v(xdut.x1p) v(xdut.x1n) v(xdut.xint1.sum_p) v(xdut.xint1.sum_n)
save v(settings) v(settings_bin) v(settings_first) v(settings_counted) v(vdd)
run
let amplitude_value = v(settings)[0]
let bin_value = v(settings_bin)[0]
let first_value = v(settings_first)[0]
let counted_value = v(settings_counted)[0]
let vdd_value = v(vdd)[0]
echo "amplitude_dbfs $&amplitude_value" > sine.txt
echo "tone_bin $&bin_value" >> sine.txt
echo "first $&first_value" >> sine.txt
echo "counted $&counted_value" >> sine.txt
echo "vdd $&vdd_value" >> sine.txt

* every time point of the nets that measure/sine.py reads; it samples them per cycle
wrdata nets.txt v(y) v(xdut.x1p) v(xdut.x1n) v(xdut.xint1.sum_p) v(xdut.xint1.sum_n)
.endc
.end
