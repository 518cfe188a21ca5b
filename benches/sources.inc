* circuit files above the leaf cells
.include $ROOT/spice/dac_logic.spice
.include $ROOT/spice/phase_buffer.spice
.include $ROOT/spice/int1_drive.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.options num_threads=1

.param period=195.3125n

* supply and references, 50 ohm sources
vsupply vdd 0 {vdd}
vrefp_src vrefp_s 0 1.3
rrefp vrefp_s vrefp 50
vrefn_src vrefn_s 0 0.1
rrefn vrefn_s vrefn 50
vcm_src vcm_s 0 0.7
rvcm vcm_s vcm 50
vcmi_src vcmi_s 0 0.2
rvcmi vcmi_s vcmi 50
vcmo_src vcmo_s 0 0.8
rvcmo vcmo_s vcmo 50

* phases, 0.5 ns edges behind 100 ohm; ph1 and ph2 high 93 ns, delayed phases fall 1.5 ns later
vph1_src ph1_s 0 pulse(0 {vdd} 2n 0.5n 0.5n 92.5n {period})
rph1 ph1_s ph1 100
vph1d_src ph1d_s 0 pulse(0 {vdd} 2n 0.5n 0.5n 94n {period})
rph1d ph1d_s ph1d 100
vph2_src ph2_s 0 pulse(0 {vdd} 99.66n 0.5n 0.5n 92.5n {period})
rph2 ph2_s ph2 100
vph2d_src ph2d_s 0 pulse(0 {vdd} 99.66n 0.5n 0.5n 94n {period})
rph2d ph2d_s ph2d 100

