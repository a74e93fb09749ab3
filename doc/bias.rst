Constant-gm bias
================

The bias sets V_bias on M1 of the NEG and feeds the rail its core voltage VCORE and reference current IREF, so that a receiver needs only VDD and V_ctrl (*Wideband dB-linear VGA for High-Speed Communications*, section 4.3.1). The cell ``bias`` holds it. The library draws it from its primitives with ``BiasSizing`` in ``segdblin/blocks/bias.py``.

Circuit
-------

The core is a beta multiplier. MN's diode and MM, four times its size with its source on RS, carry equal currents from the PMOS mirror MP, and the triode stack RS from RS to VSS is the resistor, so the core's transconductance is set by the stack. The core runs near moderate inversion, so its current falls less with temperature than the mobility does. MP copies the core current into the core voltage branch, the node MRS and the IREF output. VCORE is the V_GS of the diode MC over the triode stack RC. MC's V_GS falls with temperature while the drop across RC rises, so VCORE varies far less than a diode's V_GS alone. Over five corners at -40, 27 and 125 °C and 3.3 V it spans 1.108 to 1.246 V, against 0.946 to 1.191 V for the diode alone of attempt b1 (see Attempts). MR, a PMOS with its gate on VCORE and its drain on VSS, holds MRS at VCORE plus its V_SG, as the rail's replica holds V_reg, and MRS drives the gates of both stacks. The temperature branch MQ, a PMOS with its gate on VSS and its source on MRS, feeds the diode MB, a replica of M1 at a quarter of its width over length, and MB's gate is V_bias. MQ's current follows the PMOS, so V_bias rises where the PMOS is strong against the NMOS, as the best V_bias of the corner probe does.

The start-up is MU, a long PMOS that pulls SU up, and MK, an NMOS that draws current out of PG while SU is high. Once the core carries current, MN's second output holds SU low and MK is off. Without them the core can sit at zero current with every node at a rail.

=====  ===================================================================================================
port   use
=====  ===================================================================================================
VDD    supply, 3.0 to 3.6 V
VSS    ground
VBIAS  V_bias, to the gate of M1 of the NEG only
VCORE  core voltage, to the gate of the rail's replica only, 1.10 to 1.25 V over every corner and temperature
IREF   reference current out, into the rail's IREF, 1.13 to 2.08 µA over every corner, temperature and supply
=====  ===================================================================================================

==========  =====================================  ======================  =================================================
part        primitive                              size                    nets
==========  =====================================  ======================  =================================================
MP          PMOS mirror 2:2:6:4:2                  units of 2 x 2/8 µm     IN PG, outputs NG, VCORE, MRS and IREF, on VDD
MN          NMOS mirror 1:4                        units of 2 x 5/1 µm     IN NG, output SU, on VSS
MM          nfet_g5v0d10v5                         8 x 5/1 µm              D PG, G NG, S RS
RS          NMOS triode stack                      2 x 1.5/4 µm            RS to VSS, gate MRS
MC          nfet_g5v0d10v5                         1 x 8/2 µm              diode on VCORE, S CS
RC          NMOS triode stack                      2 x 1.5/4 µm            CS to VSS, gate MRS
MR          pfet_g5v0d10v5                         2 x 1.45/2 µm           D VSS, G VCORE, S and B on MRS
MQ          pfet_g5v0d10v5, temperature branch     1 x 0.42/4 µm           D VBIAS, G VSS, S and B on MRS
MB          nfet_g5v0d10v5, replica of M1          1 x 1/2.9 µm            diode on VBIAS
MU          pfet_g5v0d10v5, start-up pull-up       1 x 0.42/15 µm          D SU, G VSS, S and B on VDD
MK          nfet_g5v0d10v5, start-up               1 x 1/1 µm              D PG, G SU, S VSS
==========  =====================================  ======================  =================================================

The cell is laid out by the same two-row placer as the rail, without MiM arrays: MN, RS and RC in the lower row and the rest in the upper row, on met2 tracks between. It is 363.8 by 23.9 µm. MP, 34 gates of 8 µm with its two dummies, sets the width. MP, MN, RS and RC sit in guard rings that the ring check reads. ``signoff run signoff/dblin_vga.toml --only drc,lvs,pex,lef`` passes on it (commit 2004e65).

The core current agrees with the square-law constant-gm result, I = 2 (1 - 1/√m)² / (K R²) with m = 4, K of one MN unit from a saturation sweep and R the stack's V/I at the operating point, to 11.1 % at tt, 27 °C and 3.3 V (1.572 µA simulated against 1.415 µA by hand, in a run of ``tests/test_bias_handcalc.py`` on commit a253f1c, which holds 25 %). The core is near moderate inversion, where the square law reads low.

Where V_bias lands
------------------

The band is the range of V_bias that meets the generator's budget of ``neg_probe.rst`` (span at least 12 dB, error at most 0.4 dB, both currents, tail B and the 2.6 V rail) with the bias's own VCORE and IREF on the rail. You run it with::

    python3 -m segdblin.study.bias_landing

For each corner it writes one deck with the bias, the rail, the NEG and the converter (the probe's until commit fb74cba, the drawn one since, ``converter.rst``), and moves the NEG's gate off the delivered V_bias by an offset from -0.25 to 0.25 V in 10 mV steps, at -40, 27 and 125 °C and 3.0, 3.3 and 3.6 V. The offset source is in the study only. The figures at the delivered V_bias are those at zero offset. The symmetry figure is 20 log10 (V_yx,lo / V_yx,mid) - 20 log10 (V_yx,mid / V_yx,hi), with V_yx,mid read at the window centre, 1.805 V, between two control points in dB (finding R15). The command exits with 0 when V_bias lies inside the band at every point and with 2 when it does not.

The table is from a run on commit 065ab38, which took 443 s with two corners at a time. V_bias lies inside the band at 11 of the 45 points. The span is at least 12.16 dB everywhere, and V_reg stays at or below 2.566 V, but the error at the delivered V_bias reaches 0.889 dB (fs, -40 °C, 3.0 V). "outside" is the distance from V_bias to the nearer end of the band, and "no band" marks a point where no V_bias of the sweep meets the budget with this VCORE and IREF.

======  ===  =======  ==========  ==============  ============  =========  ==========  =============  =========  =========  ===========
corner  °C   VDD (V)  V_bias (V)  band (V)        outside (mV)  span (dB)  error (dB)  symmetry (dB)  VCORE (V)  V_reg (V)  I_bias (µA)
======  ===  =======  ==========  ==============  ============  =========  ==========  =============  =========  =========  ===========
tt      -40  3.0      1.271       1.311 to 1.331  40            14.06      0.623       -1.59          1.190      2.477      16.1
tt      -40  3.3      1.275       1.315 to 1.335  40            13.95      0.614       -1.59          1.196      2.487      17.1
tt      -40  3.6      1.280       1.320 to 1.340  40            13.85      0.607       -1.59          1.202      2.497      18.2
tt      27   3.0      1.212       1.212 to 1.232  0             13.55      0.363       -0.41          1.177      2.353      13.8
tt      27   3.3      1.216       1.216 to 1.246  0             13.46      0.370       -0.47          1.183      2.364      14.5
tt      27   3.6      1.219       1.219 to 1.249  0             13.39      0.377       -0.52          1.189      2.374      15.3
tt      125  3.0      1.110       1.070 to 1.090  20            12.59      0.467       +0.80          1.154      2.167      11.2
tt      125  3.3      1.113       1.073 to 1.103  10            12.53      0.445       +0.72          1.161      2.178      11.8
tt      125  3.6      1.117       1.077 to 1.107  10            12.48      0.424       +0.65          1.168      2.189      12.4
ss      -40  3.0      1.303       1.363 to 1.393  60            13.67      0.654       -2.00          1.215      2.546      15.8
ss      -40  3.3      1.307       1.367 to 1.397  60            13.56      0.644       -1.99          1.221      2.556      16.7
ss      -40  3.6      1.310       1.371 to 1.401  60            13.46      0.635       -1.97          1.226      2.566      17.7
ss      27   3.0      1.242       1.262 to 1.292  20            13.35      0.488       -1.08          1.200      2.421      13.5
ss      27   3.3      1.246       1.266 to 1.306  20            13.26      0.490       -1.12          1.206      2.432      14.2
ss      27   3.6      1.249       1.269 to 1.309  20            13.18      0.492       -1.16          1.212      2.441      14.9
ss      125  3.0      1.139       1.119 to 1.149  0             12.60      0.295       +0.13          1.177      2.233      11.0
ss      125  3.3      1.142       1.122 to 1.162  0             12.54      0.271       +0.06          1.183      2.244      11.5
ss      125  3.6      1.146       1.126 to 1.166  0             12.48      0.249       -0.00          1.190      2.255      12.0
ff      -40  3.0      1.238       1.258 to 1.268  20            14.35      0.544       -1.02          1.166      2.408      16.4
ff      -40  3.3      1.243       1.263 to 1.283  20            14.24      0.537       -1.03          1.172      2.419      17.5
ff      -40  3.6      1.247       1.267 to 1.287  20            14.14      0.531       -1.04          1.178      2.429      18.7
ff      27   3.0      1.181       1.161 to 1.181  0             13.65      0.394       +0.30          1.153      2.286      14.1
ff      27   3.3      1.185       1.165 to 1.185  0             13.57      0.371       +0.23          1.160      2.297      14.9
ff      27   3.6      1.189       1.169 to 1.189  0             13.49      0.349       +0.17          1.166      2.307      15.8
ff      125  3.0      1.079       1.019 to 1.029  50            12.48      0.596       +1.37          1.133      2.101      11.5
ff      125  3.3      1.083       1.023 to 1.033  50            12.44      0.577       +1.29          1.140      2.113      12.1
ff      125  3.6      1.086       1.026 to 1.046  40            12.39      0.558       +1.22          1.147      2.124      12.8
sf      -40  3.0      1.210       1.200 to 1.200  10            14.37      0.411       +0.20          1.139      2.523      17.5
sf      -40  3.3      1.213       1.203 to 1.213  0             14.29      0.385       +0.13          1.145      2.533      18.5
sf      -40  3.6      1.216       1.206 to 1.216  0             14.22      0.361       +0.06          1.150      2.543      19.5
sf      27   3.0      1.146       1.106 to 1.106  40            13.55      0.621       +1.21          1.124      2.398      14.8
sf      27   3.3      1.149       1.109 to 1.109  40            13.49      0.599       +1.13          1.130      2.409      15.6
sf      27   3.6      1.152       1.112 to 1.122  30            13.44      0.578       +1.05          1.136      2.419      16.3
sf      125  3.0      1.042       none            no band       12.20      0.705       +1.93          1.101      2.211      12.1
sf      125  3.3      1.045       none            no band       12.18      0.691       +1.87          1.108      2.222      12.6
sf      125  3.6      1.049       0.959 to 0.959  90            12.16      0.678       +1.80          1.114      2.232      13.2
fs      -40  3.0      1.317       1.437 to 1.457  120           13.04      0.889       -2.67          1.240      2.425      14.4
fs      -40  3.3      1.324       1.444 to 1.474  120           12.92      0.860       -2.58          1.246      2.437      15.5
fs      -40  3.6      1.330       1.450 to 1.480  120           12.81      0.835       -2.50          1.252      2.448      16.6
fs      27   3.0      1.271       1.331 to 1.371  60            12.97      0.638       -1.86          1.229      2.307      12.7
fs      27   3.3      1.276       1.336 to 1.376  60            12.86      0.628       -1.85          1.235      2.318      13.5
fs      27   3.6      1.280       1.340 to 1.380  60            12.75      0.618       -1.83          1.242      2.329      14.3
fs      125  3.0      1.172       1.182 to 1.232  10            12.40      0.437       -0.76          1.209      2.123      10.4
fs      125  3.3      1.176       1.186 to 1.226  10            12.31      0.441       -0.80          1.216      2.135      11.0
fs      125  3.6      1.180       1.190 to 1.220  10            12.23      0.444       -0.85          1.223      2.146      11.6
======  ===  =======  ==========  ==============  ============  =========  ==========  =============  =========  =========  ===========


V_bias misses the band in a pattern. At fs and ss when cold it lies 60 to 120 mV below the band, and at ff and sf when hot 40 to 90 mV above it. The symmetry figure has the same sign pattern, from -2.67 to +1.93 dB, and is within 0.52 dB at every point inside the band. The best V_bias follows the NMOS threshold with a slope above one and leans against the PMOS threshold (the plan's fit is 0.36 V + 1.24 V_tn - 0.135 \|V_tp\|), while MB's V_GS follows the NMOS threshold with a slope of one and MQ adds a lean on the PMOS that is too small. VCORE carries a lean of its own, about 100 mV higher at fs than at sf, because MC is an NMOS, and a higher core voltage raises the V_bias that the NEG needs by about half as much (``rail.rst``, Mismatch).

Attempts
--------

``python3 -m segdblin.study.bias_landing --attempts`` runs each attempt at 3.3 V at its delivered V_bias, without the band, five corners at three temperatures. The figures are from a run on commit 065ab38, which took 66 s for the three. A point is met when the span is at least 12 dB, the error at most 0.4 dB and V_reg at most 2.6 V.

=======  ====================================================================================================  ==========  ================  ===============  =================  ==============
attempt  change                                                                                                points met  worst error (dB)  least span (dB)  highest V_reg (V)  VCORE (V)
=======  ====================================================================================================  ==========  ================  ===============  =================  ==============
b1       V_bias fed by the PMOS branch alone, VCORE from a 2/2 µm diode on VSS, IREF one unit of MP            1 of 15     1.000             11.21            2.442              0.946 to 1.191
b2       IREF two units, and MC, MQ and the core stack searched against the chain's figures at 3.3 V           0 of 15     0.458             10.45            2.881              1.219 to 1.398
b3       VCORE from an 8/2 µm diode over the triode stack RC, nearly flat in temperature                       4 of 15     0.860             12.18            2.556              1.108 to 1.246
=======  ====================================================================================================  ==========  ================  ===============  =================  ==============

b3 is the design. In b1 VCORE spanned 0.95 to 1.19 V and IREF was half the rail's 1.5 µA, so V_reg sat well below the corner probe's (at most 2.442 V), and the error reached 1.0 dB. The sizes of b2 came from a search outside the project that minimised the worst of error/0.4 dB, 12 dB/span and V_reg/2.6 V over the 15 points. It found only the trade that the corner probe's runs with a moved core voltage already showed (``rail.rst``): a higher VCORE lowers the error and the span together, and at 1.22 to 1.40 V the span fell below 12 dB everywhere and V_reg rose above 2.6 V. b3 holds V_reg within 65 mV of the corner probe's at tt and keeps the span at every point, and the landing of V_bias decides the error. Before b1 the probes that chose the topology, which are not part of the project, fed MB from a mirror of the core current, with the stack's gate on a fixed 2.4 V or on MRS. There the best fit of the mirror ratio missed the best V_bias of the corner probe by up to 85 mV, with the fs and sf points on opposite sides, and a version that subtracted a mirror of the core current from MQ's reached 51 mV but moved by 70 mV for half a unit of the mirror, which mismatch would not hold.

Supply and mismatch
-------------------

Over 3.0 to 3.6 V, VCORE rises 10.8 to 14.6 mV and IREF 3.9 to 7.2 %, which is 5.4 to 12.2 MΩ of output resistance to VDD against the 11.3 MΩ of the rail's port table (``tests/test_bias_ports.py``, run on commit a253f1c). VCORE therefore moves V_reg by more than the 10 mV of the rail's line row. Both are listed misses. The channel-length modulation of MP and of the short core devices sets them, and a cascoded MP is the next step.

``python3 -m segdblin.study.bias_mismatch`` runs the bias, the rail, the NEG and the converter at tt_mm, 27 °C and 3.3 V with 40 fixed seeds (1 to 40) and takes the band around the nominal V_bias from the landing study's deck at that point. On commit 065ab38 σ of V_bias was 9.5 mV and its range over the 40 seeds 46.4 mV, against a band of 1.216 to 1.246 V, 30 mV wide, with the nominal V_bias at 1.2159 V, on the band's lower edge. σ of VCORE was 13.8 mV and of V_reg 21.2 mV, against 6.4 mV for the rail alone on an ideal core (``rail.rst``). The spread of V_bias is wider than the band. VCORE's spread comes mostly from the core's offset, because the beta multiplier turns a few millivolts between MN and MM into its current. In a 20-seed probe outside the project, sixteen times the core's area brought σ of VCORE from 15.7 to 8.7 mV and of V_reg from 23.9 to 13.0 mV, so the core must also be sized by this run.

The fallback
------------

The constant-gm bias does not land V_bias inside the band at every point, so the gain law needs the servo of the plan: three replica NEGs at V_ctrl,lo, the window centre and V_ctrl,hi, and a loop that trims V_bias until the centre replica's V_yx is the geometric mean of the other two (findings R15, R18 and R19). The constant-gm bias stays as the source of VCORE and IREF and as the servo's starting point. From the table above and the review, the servo needs:

- a trim range of at least -100 to +160 mV about the constant-gm V_bias, the largest distance to the band's far end in the table being 150 mV (fs, -40 °C),
- a reference within 1 % over process, temperature and supply for the three window voltages, taken from one resistor string, because a centre copy 10 mV off moves V_bias by 13 mV (R18),
- replicas of sixteen times the NEG's area, since at the drawn sizes σ of V_bias from the replicas alone is about 12 mV (R19), more than the bias's own 9.5 mV above,
- a comparator whose offset is budgeted in the symmetry figure, which moves about 19 to 28 dB/V with V_bias between the delivered V_bias and the band's centre in the table above (26.5 dB/V in R18), so 0.1 dB is about 4 mV of V_bias,
- and a core of the bias sized by the 40-seed run, so that VCORE's spread does not undo what the servo wins.

The servo is a change of architecture and is not built here.
