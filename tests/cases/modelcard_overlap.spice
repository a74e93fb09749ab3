* Two bins of one model that share the edge at L 2 um, nmod.2 last
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b mult=1
.param l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_g5v0d10v5 d g s b nmod l = {l} w = {w} nf = {nf}
.model nmod.1 nmos
+ level = 54 version = 4.5 lmin = 1E-6 lmax = 2E-6 wmin = 1E-6 wmax = 2E-6
+ epsrox = 3.9 toxe = 1.16E-8 u0 = 0.04 vth0 = 0.4 lint = 0 wint = 0
.model nmod.2 nmos
+ level = 54 version = 4.5 lmin = 2E-6 lmax = 4E-6 wmin = 1E-6 wmax = 2E-6
+ epsrox = 3.9 toxe = 1.16E-8 u0 = 0.04 vth0 = 0.5 lint = 0 wint = 0
.ends sky130_fd_pr__nfet_g5v0d10v5
