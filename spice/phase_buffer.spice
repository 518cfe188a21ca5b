.subckt phase_buffer in out outb vdd vss
* true and complement of one clock phase for switch gates
* true side, two stages
xtrue_a in true_a vdd vss inv_4
xtrue true_a out vdd vss inv_16
* complement side, three stages, so outb trails out by one inv_1 delay (about 60 ps)
xcomp_a in comp_a vdd vss inv_1
xcomp_b comp_a comp_b vdd vss inv_4
xcomp comp_b outb vdd vss inv_16
.ends phase_buffer
