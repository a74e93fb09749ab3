* dblin_vga stand-in for the gain bench

* The parameters are global, and the test writes every one of them ahead of this file.

* bias each saturated device of one cell on ideal sources
.subckt standin_cell VSS tma=1.5 tmb=1.5 qm1a=1.5 qm1b=1.5 qm2a=1.5 qm2b=1.5 lma=1.5 lmb=1.5
VGATEN gate_n VSS 1.2
VSOURCEP source_p VSS 3.3
VGATEP gate_p VSS 2.1
VTMA drain_tma VSS {tma}
VTMB drain_tmb VSS {tmb}
VQM1A drain_qm1a VSS {qm1a}
VQM1B drain_qm1b VSS {qm1b}
VQM2A drain_qm2a VSS {qm2a}
VQM2B drain_qm2b VSS {qm2b}
VLMA drain_lma VSS {3.3 - lma}
VLMB drain_lmb VSS {3.3 - lmb}
XMTMA_0 drain_tma gate_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2
XMTMB_0 drain_tmb gate_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2
XMQM1A_0 drain_qm1a gate_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2
XMQM1B_0 drain_qm1b gate_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2
XMQM2A_0 drain_qm2a gate_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2
XMQM2B_0 drain_qm2b gate_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2
XMLMA_0 drain_lma gate_p source_p source_p sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2
XMLMB_0 drain_lmb gate_p source_p source_p sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2
.ends standin_cell

.subckt dblin_vga VDD VSS INP INN OUTP OUTN VCTRL

* A parameter ending in _21 or _24 holds at an input common mode of 2.1 or 2.4 V, and the laws
* mix the two on LEVEL. The AC run drives the inputs in antiphase, so LEVEL carries no signal.
BLEVEL LEVEL VSS V = ((V(INP) + V(INN)) / 2 - 2.1) / 0.3
BCENTRED CENTRED VSS V = V(VCTRL) - 1.805
BRISE RISE VSS V = (V(VCTRL) - 1.38) / 0.85
BBUMP BUMP VSS V = exp(-pow((V(VCTRL) - bump_at) / bump_width, 2))

* set the gain laws in dB
BFIRST FIRST VSS V = first_gain_21 + (first_gain_24 - first_gain_21) * V(LEVEL)
+ + (first_slope_21 + (first_slope_24 - first_slope_21) * V(LEVEL)) * V(CENTRED)
+ + (first_bow_21 + (first_bow_24 - first_bow_21) * V(LEVEL)) * pow(V(CENTRED), 2)
+ + first_bump * V(BUMP)
BSECOND SECOND VSS V = second_gain + second_slope * V(CENTRED) + second_bow * pow(V(CENTRED), 2)
BCPN CPN VSS V = cpn_gain + cpn_slope * V(CENTRED) + cpn_bow * pow(V(CENTRED), 2)

* set V_cpn
BVCN VCN VSS V = 1.0 + 0.5 * pow(10, V(CPN) / 20)
BVCP VCP VSS V = 1.0 - 0.5 * pow(10, V(CPN) / 20)

* drive cell 1 onto MIDP and MIDN
BMIDP MIDP VSS V = middle_mode + 0.5 * pow(10, V(FIRST) / 20) * (V(INP) - V(INN))
BMIDN MIDN VSS V = middle_mode - 0.5 * pow(10, V(FIRST) / 20) * (V(INP) - V(INN))

* drive cell 2 through one pole onto the outputs
* The pole is a conductance into 1 pF behind ideal output sources, so the bench's load does not move it.
BDIFFERENCE DIFFERENCE VSS V = pow(10, V(SECOND) / 20) * (V(MIDP) - V(MIDN))
BPOLE VSS POLE I = (V(DIFFERENCE) - V(POLE)) * 2 * pi * 1e-12
+ * (pole_21 + (pole_24 - pole_21) * V(LEVEL)) * (1 + pole_rise * V(RISE))
CPOLE POLE VSS 1p
BMODE MODE VSS V = output_mode + (shift_21 + (shift_24 - shift_21) * V(LEVEL)) * V(RISE)
* The outputs part by output_offset over the window, which must not move their common mode.
BOUTP OUTP VSS V = V(MODE) + output_offset * V(RISE) + 0.5 * V(POLE)
BOUTN OUTN VSS V = V(MODE) - output_offset * V(RISE) - 0.5 * V(POLE)

* draw the supply current
BSUPPLY VDD VSS I = supply_21 + (supply_24 - supply_21) * V(LEVEL) + supply_rise * V(RISE)

* place both cells' saturated devices
XCELL1 VSS standin_cell tma={first_tma} tmb={first_tmb} qm1a={first_qm1a} qm1b={first_qm1b}
+ qm2a={first_qm2a} qm2b={first_qm2b} lma={first_lma} lmb={first_lmb}
XCELL2 VSS standin_cell tma={second_tma} tmb={second_tmb} qm1a={second_qm1a} qm1b={second_qm1b}
+ qm2a={second_qm2a} qm2b={second_qm2b} lma={second_lma} lmb={second_lmb}
.ends dblin_vga
