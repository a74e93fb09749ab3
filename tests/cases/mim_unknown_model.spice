* sample_mim on a model that the kit does not have, so ngspice stops
.subckt sample_mim TOP BOT
X0 TOP BOT sky130_fd_pr__cap_nokit w=8 l=8
.ends sample_mim
