char_unit_cap: the capacitance of one 1.85 um MIM unit at the corner
.options num_threads=1
xunit top 0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
vtest top 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let unit_ff = 1e15*abs(imag(i(vtest)))/(2*pi*1e6)
print unit_ff
.endc
.end
