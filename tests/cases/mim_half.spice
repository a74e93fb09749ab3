* sample_mim with half its units: two 8 by 8 um cap_mim_m3_1, which the capacitance comparison must refuse
.subckt sample_mim TOP BOT
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=8 l=8
X1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends sample_mim
