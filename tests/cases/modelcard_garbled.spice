* Broken cards, one fault a device
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b mult=1
.param l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_g5v0d10v5 d g s b nmod l = {l} w = {w} nf = {nf}
.model nmod.1 nmos
+ level = 54 lmin = 1E-6 lmax = 4E-6 wmin = 1E-6 wmax = 2E-6
+ epsrox = 3.9 toxe = 1.16E-8 u0 4.2E-2 vth0 = 0.4 lint = 0 wint = 0
.ends sky130_fd_pr__nfet_g5v0d10v5

.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b mult=1
.param l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_g5v0d10v5 d g s b pmod l = {l} w = {w} nf = {nf}
.model pmod.1 pmos
+ level = 54 lmin = 1E-6 lmax = 4E-6 wmin = 1E-6 wmax = 2E-6
+ epsrox = 3.9 toxe = 1.175E-8 u0 = 4.2.1E-2 vth0 = -0.9 lint = 0 wint = 0
.ends sky130_fd_pr__pfet_g5v0d10v5

.subckt sky130_fd_pr__nfet_03v3_nvt d g s b mult=1
.param l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_03v3_nvt d g s b vmod l = {l} w = {w} nf = {nf}
.model vmod.1 nmos
+ level = 54 lmin = 5E-7 wmin = 4.2E-7 wmax = 1E-4
+ epsrox = 3.9 toxe = 1.16E-8 u0 = 0.04 vth0 = -0.1 lint = 0 wint = 0
.ends sky130_fd_pr__nfet_03v3_nvt
