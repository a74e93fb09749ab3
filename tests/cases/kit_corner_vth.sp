Thick-oxide thresholds at one corner
.lib LIBRARY CORNER
.option rshunt=1e12
XN dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=1
XP dp gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1
VDN dn 0 0.1
VGN gn 0 1.5
VDP dp 0 -0.1
VGP gp 0 -1.5
.control
* one thread a run
set num_threads=1
op
let nvth = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[vth]
let pvth = @m.xp.msky130_fd_pr__pfet_g5v0d10v5[vth]
echo "nfet_vth = $&nvth"
echo "pfet_vth = $&pvth"
.endc
.end
