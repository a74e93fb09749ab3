Regulated generator rail
========================

The NEG and the converter run from the rail VREG, not from VDD. VREG is a core voltage plus the V_SG of a pfet_g5v0d10v5 diode that is a replica of M3, so that the PMOS threshold that the gain law sees (V_reg - \|V_thp\|) follows the core voltage and not the supply (findings R1 and R2 of ``design_review.rst``). The cell ``rail`` holds the regulator that makes it. The library draws it from its primitives with ``RailSizing`` in ``segdblin/blocks/rail.py``.

Circuit
-------

The replica MR sits with its gate on VCORE, its drain on VSS, and its source and n-well on REP, and a PMOS mirror feeds it from VDD. VCORE therefore drives a gate only. The error amplifier is a folded cascode. Its NMOS pair takes REP on one gate and VREG on the other, and its drains fold at CA and CB into PMOS cascodes (MC and MF, gates on VCP), which run down into a cascoded NMOS mirror (MK and MJ over MB, gates on VCN and NB). The output GP, at the drains of MC and MK, drives the gate of the pass device MP, which sources the NEG and converter current from VDD into VREG. GP rises when VREG rises. An NMOS mirror takes the reference current at IREF and copies it to the pair's tail, to the PMOS mirror's input and to the diode MD that sets VCP. The PMOS mirror feeds the replica at four reference currents, each fold node at eight and the diode stack MV and MW that sets VCN at one. With a tail of four reference currents, each cascode carries 9 µA, three times what the pair gives it, so the node at its source stays fast.

CC goes from VREG to YA, the source of the NMOS cascode MK on the output side. YA is a low-impedance node referred to VSS, so CC sets the dominant pole as a Miller capacitor does, but it no longer ties the pass gate to VREG. Above the loop's crossover GP is held to VDD by CG and by MP's own gate capacitance, so MP's V_SG stays put during a supply step and V_reg does not follow VDD. CN holds VCN, the gate of the NMOS cascodes, to VSS, because the wiring couples VCN to nets that follow VDD and YA follows VCN. CL decouples VREG to VSS.

=====  ===========================================================================================================
port   use
=====  ===========================================================================================================
VDD    supply, 3.0 to 3.6 V
VSS    ground
VCORE  core voltage, 1.206 V, on the replica's gate only. V_reg follows it 0.99 to 0.994 to one. It carries no current but the simulation's 1.2 pA, so it tolerates up to 4.17 GΩ of source resistance for 5 mV of V_reg
IREF   reference current in, 1.5 µA, into the NMOS mirror's diode. V_reg moves 1.03 to 1.41 mV for each per cent of it, so a source with output resistance to VDD needs at least 11.3 MΩ to keep V_reg within 5 mV over 3.0 to 3.6 V
VREG   the rail, to the NEG and the converter, which draw 3.6 to 28 µA of it
=====  ===========================================================================================================

The VCORE and IREF figures are from ``python3 -m segdblin.study.rail_ports`` on commit cb8f1c1, at every corner, -40, 27 and 125 °C and 3.3 V at V_ctrl,lo. VCORE was moved 5 mV and IREF 1 %, one at a time. The 1.2 pA that VCORE carries in simulation is the rshunt conductance that the benches put on every node, because the kit's model carries no gate leakage, so the 4.17 GΩ is a bound of the simulation and not of the silicon. ``tests/test_rail_ports.py`` puts the least output resistance on IREF as a resistor from VDD, with the source trimmed to 1.5 µA at 3.3 V, and V_reg then moved 5.00 mV more over the supply range than on the ideal source at tt, 125 °C (a run of the test on commit cb8f1c1).

With its drain on VSS, MR sees 1.2 V more of V_SD than when its drain was on VCORE, and V_reg fell by 3.8 to 5.2 mV at the five corners at -40, 27 and 125 °C, 3.3 V and V_ctrl,lo against the earlier rail. VCORE is re-centred from 1.2 to 1.206 V. V_reg is then 0.14 mV below the earlier rail on average over those 15 points, and within 0.7 mV at each, so the best V_bias of the corner probe, which was found on the ideal follower at 1.2 V, still applies.

==========  ==================================  ===========================  ===================================================
part        primitive                           size                         nets
==========  ==================================  ===========================  ===================================================
MN          NMOS mirror 1:4:1:1                 units of 2 x 2/4 µm          IN IREF, outputs TAIL, PB and VCP, on VSS
MS          PMOS mirror 1:4:8:8:1               units of 2 x 2/4 µm          IN PB, outputs REP, CA, CB and VCN, on VDD
MR          pfet_g5v0d10v5, replica of M3       8 x 1.45/2 µm                D VSS, G VCORE, S and B on REP
MA          NMOS common-centroid pair           8 x 2/2 µm a side            drains CA and CB, gates REP and VREG, TAIL
MC, MF      pfet_g5v0d10v5, fold cascodes       4 x 2/1 µm each              G VCP, S CA and CB, D GP and NB, B on VDD
MK, MJ      nfet_g5v0d10v5, mirror cascodes     2 x 2/1 µm each              G VCN, D GP and NB, S YA and YB
MB          NMOS common-centroid pair           4 x 2/4 µm a side            drains YA and YB, both gates on NB, on VSS
MD          pfet_g5v0d10v5, cascode bias        1 x 1/4 µm                   diode on VCP, on VDD
MV, MW      nfet_g5v0d10v5, cascode bias        1 x 2/2 µm each              diodes in series, VCN over VM over VSS
MP          pfet_g5v0d10v5, pass device         4 x 4/0.5 µm                 D VREG, G GP, S and B on VDD
CC          MiM array, 2 by 2                   units of 20 x 20 µm          top YA, bottom VREG
CL          MiM array, 3 by 2                   units of 20 x 20 µm          top VREG, bottom VSS
CG          MiM array, 1 by 1                   unit of 20 x 20 µm           top GP, bottom VDD
CN          MiM array, 2 by 1                   units of 20 x 20 µm          top VCN, bottom VSS
==========  ==================================  ===========================  ===================================================

The quiescent current is 24 reference currents, 36 µA: the reference itself, the PMOS mirror's input, the diode MD, and the 21 units of the PMOS mirror's outputs. The pair's tail is part of the fold nodes' current. The NEG and the converter draw 10.1 to 28 µA more through MP over the window at every corner and temperature, and 3.6 µA at V_ctrl 0 V and 125 °C, as the third review of landed work found them.

The core voltage and the reference current come from the constant-gm bias, which is the next part of the block and is not built yet. Until it is, every bench holds VCORE at 1.206 V and drives IREF from an ideal 1.5 µA source on VDD, and the NEG's V_bias is the probe's best value at each corner and temperature. These are the only ideal sources in the benches besides VDD and V_ctrl.

The corner probe on the rail
----------------------------

The corner probe of ``neg_probe.rst`` runs the NEG and converter with the library's rail in place of the ideal follower at 3.0, 3.3 and 3.6 V, which is 45 points. You run it with::

    python3 -m segdblin.study.neg_corners --rail

It runs the design on the ideal follower at 3.3 V first and then on the rail at the three supplies, five corners at a time two in parallel, and prints both bands side by side. It exits with 0 when every point meets the generator's budget and with 2 when one misses.

The probe was run again on commit cb8f1c1, on the folded-cascode rail with VCORE at 1.206 V, and took 29 min with two corners at a time while other runs shared the machine. All 45 points met the budget again, with the worst error 0.329 dB (fs, -40 °C, 3.0 V), the least span 12.01 dB (fs, 125 °C, 3.6 V) and the highest V_reg 2.562 V (sf, -40 °C, 3.6 V). The band on the rail differed from the ideal follower's at the same nine points as in the table below, each by one 10 mV step. The table below is the earlier run, on the rail with CC from GP to VREG.

The table is from ``python3 -m segdblin.study.neg_corners --rail`` on commit 982de77, which took 7 min on this machine's eight cores while a test run shared them (an earlier run of the same deck on b49149b took 2 min 15 s on two cores). The decks that the probe writes are the same, byte for byte, on the commits that moved the probe's design sizes into ``segdblin/blocks/``. All 45 points meet the budget. The worst error is 0.331 dB (fs, -40 °C, 3.0 V) and the least span 12.01 dB (fs, 125 °C, 3.3 and 3.6 V). Each band is the lowest and highest V_bias in 10 mV steps that meets the whole budget, and the ideal band is that of the ideal follower at 3.3 V. On the rail, the band is the same at the three supplies at 13 of the 15 corners and temperatures. At ff, -40 °C and at fs, -40 °C it moves by one step at one end. Against the ideal follower it moves by one step at one end at four corners and temperatures (tt, 125 °C, ff, -40 and 27 °C, and fs, -40 °C, nine of the 45 points), and never by more, so the rail closes the supply part of R1's probe. V_reg rises by 2 to 3 mV from 3.0 to 3.6 V, to the table's 1 mV, and stays at or below 2.562 V. Tail B is V_cp less the threshold of M7 at V_ctrl,lo.

======  ===  =======  =========  ==========  ==========  =========  ==============  =========  =============  =============  ===========  ==========
corner  °C   VDD (V)  span (dB)  error (dB)  V_bias (V)  band (V)   ideal band (V)  V_reg (V)  V_cpn lo (mV)  V_cpn hi (mV)  tail B (mV)  I_NEG (µA)
======  ===  =======  =========  ==========  ==========  =========  ==============  =========  =============  =============  ===========  ==========
tt      -40  3.0      13.89      0.297       1.32        1.31-1.33  1.31-1.33       2.475      220            45             174          18.4
tt      -40  3.3      13.88      0.295       1.32        1.31-1.33  1.31-1.33       2.476      221            45             174          18.4
tt      -40  3.6      13.87      0.298       1.32        1.31-1.33  1.31-1.33       2.477      221            45             174          18.4
tt      27   3.0      13.22      0.271       1.24        1.22-1.25  1.22-1.25       2.381      220            48             187          13.0
tt      27   3.3      13.22      0.265       1.24        1.22-1.25  1.22-1.25       2.383      221            48             187          13.0
tt      27   3.6      13.21      0.259       1.24        1.22-1.25  1.22-1.25       2.384      221            48             187          13.0
tt      125  3.0      12.32      0.237       1.12        1.10-1.15  1.10-1.14       2.245      222            54             198          8.7
tt      125  3.3      12.31      0.232       1.12        1.10-1.15  1.10-1.14       2.246      223            54             198          8.7
tt      125  3.6      12.31      0.237       1.12        1.10-1.15  1.10-1.14       2.247      223            54             198          8.7
ss      -40  3.0      13.85      0.312       1.36        1.35-1.37  1.35-1.37       2.519      229            46             167          18.3
ss      -40  3.3      13.84      0.316       1.36        1.35-1.37  1.35-1.37       2.520      229            47             167          18.3
ss      -40  3.6      13.83      0.320       1.36        1.35-1.37  1.35-1.37       2.521      229            47             167          18.3
ss      27   3.0      13.16      0.261       1.28        1.26-1.30  1.26-1.30       2.427      228            50             181          13.0
ss      27   3.3      13.16      0.266       1.28        1.26-1.30  1.26-1.30       2.428      229            50             181          13.0
ss      27   3.6      13.15      0.270       1.28        1.26-1.30  1.26-1.30       2.429      229            50             181          13.0
ss      125  3.0      12.24      0.235       1.16        1.14-1.19  1.14-1.19       2.291      230            56             194          8.7
ss      125  3.3      12.24      0.240       1.16        1.14-1.19  1.14-1.19       2.293      231            56             194          8.7
ss      125  3.6      12.23      0.245       1.16        1.14-1.19  1.14-1.19       2.294      231            57             194          8.7
ff      -40  3.0      13.93      0.321       1.28        1.27-1.28  1.27-1.28       2.430      212            43             181          18.4
ff      -40  3.3      13.93      0.314       1.28        1.27-1.29  1.27-1.28       2.431      213            43             181          18.5
ff      -40  3.6      13.92      0.308       1.28        1.27-1.29  1.27-1.28       2.432      213            43             181          18.5
ff      27   3.0      13.29      0.302       1.20        1.19-1.21  1.18-1.21       2.336      212            46             192          13.1
ff      27   3.3      13.28      0.296       1.20        1.19-1.21  1.18-1.21       2.337      213            46             192          13.1
ff      27   3.6      13.28      0.291       1.20        1.19-1.21  1.18-1.21       2.338      213            46             192          13.1
ff      125  3.0      12.40      0.279       1.08        1.06-1.10  1.06-1.10       2.199      215            52             202          8.8
ff      125  3.3      12.39      0.273       1.08        1.06-1.10  1.06-1.10       2.200      215            52             202          8.8
ff      125  3.6      12.39      0.269       1.08        1.06-1.10  1.06-1.10       2.201      216            52             202          8.8
sf      -40  3.0      14.12      0.311       1.22        1.22-1.23  1.22-1.23       2.560      198            39             186          16.5
sf      -40  3.3      14.11      0.316       1.22        1.22-1.23  1.22-1.23       2.561      198            39             186          16.5
sf      -40  3.6      14.11      0.321       1.22        1.22-1.23  1.22-1.23       2.562      198            39             186          16.5
sf      27   3.0      13.50      0.298       1.14        1.13-1.15  1.13-1.15       2.466      199            42             195          11.7
sf      27   3.3      13.49      0.294       1.14        1.13-1.15  1.13-1.15       2.468      199            42             195          11.7
sf      27   3.6      13.49      0.299       1.14        1.13-1.15  1.13-1.15       2.469      200            42             195          11.7
sf      125  3.0      12.65      0.293       1.02        1.01-1.04  1.01-1.04       2.330      203            47             201          7.9
sf      125  3.3      12.65      0.286       1.02        1.01-1.04  1.01-1.04       2.331      204            47             201          7.9
sf      125  3.6      12.64      0.281       1.02        1.01-1.04  1.01-1.04       2.333      204            48             201          7.9
fs      -40  3.0      13.64      0.331       1.43        1.41-1.44  1.41-1.44       2.390      243            51             160          21.0
fs      -40  3.3      13.63      0.324       1.43        1.41-1.44  1.41-1.44       2.391      244            51             160          21.0
fs      -40  3.6      13.62      0.322       1.43        1.42-1.44  1.41-1.44       2.392      244            51             160          21.0
fs      27   3.0      12.95      0.288       1.34        1.32-1.36  1.32-1.36       2.296      242            55             174          14.4
fs      27   3.3      12.94      0.292       1.34        1.32-1.36  1.32-1.36       2.298      242            55             174          14.4
fs      27   3.6      12.90      0.294       1.35        1.32-1.36  1.32-1.36       2.299      242            55             176          14.9
fs      125  3.0      12.02      0.296       1.21        1.20-1.21  1.20-1.21       2.160      243            61             188          9.3
fs      125  3.3      12.01      0.300       1.21        1.20-1.21  1.20-1.21       2.161      243            61             188          9.3
fs      125  3.6      12.01      0.304       1.21        1.20-1.21  1.20-1.21       2.163      244            61             188          9.3
======  ===  =======  =========  ==========  ==========  =========  ==============  =========  =============  =============  ===========  ==========


Supply rejection
----------------

The rail's first design put CC from GP to VREG, which ties the pass gate to VREG above the crossover. A 100 mV supply step with 10 ns edges then moved V_reg by 84 mV at sf, -40 °C and V_ctrl,hi, and V_reg/VDD rose to +1.5 dB at 4 MHz (finding R21 of ``design_review.rst``). The folded cascode with CC into the cascode's source replaced it, and the study ``python3 -m segdblin.study.rail_rejection`` runs the rail bench's steps and supply rejection on each later attempt at six points: sf, -40 °C, 3.0 V; tt, 125 °C, 3.0 V; ss, 125 °C, 3.6 V; ff, -40 °C, 3.6 V; fs, 125 °C, 3.0 V; and sf, 125 °C, 3.6 V. Each figure is the worst of V_ctrl at 0 V, both window ends and VDD.

=======  ======================================================================================  ==============  ==============  ================
attempt  change                                                                                  overshoot (%)   excursion (mV)  rejection (dB)
=======  ======================================================================================  ==============  ==============  ================
r2       folded cascode, CC from VREG into the NMOS cascode's source, fold nodes at 9 µA, no CG   51.0            8.49            -26.3
r3       fold nodes at 12 µA and an NMOS mirror of 4 x 1/2 µm a side, no CG                       48.8            7.75            -27.0
r4       CG of one 20 x 20 µm unit from GP to VDD                                                4.8             4.58            -22.1
r5       CN of two 20 x 20 µm units from VCN to VSS                                              0.3             2.28            -29.1
r6       a 6 µA tail and an NMOS mirror of 4 x 2/4 µm a side, from the mismatch study            0.3             2.60            -27.7
=======  ======================================================================================  ==============  ==============  ================

The table is from ``python3 -m segdblin.study.rail_rejection`` on the schematic, on commit 9afc3f4, which also prints each attempt's least phase margin at the pair's gate (95.4, 94.4, 78.9, 78.9 and 67.9° for r2 to r6) and took 10 min with two runs at a time while other runs shared the machine. r6 is the design. r2 and r3 kept 95.4 and 94.4° of margin at the pair's gate and still rang after every step, with 51.0 and 48.8 % of overshoot. The ringing is in the inner loop from VREG through CC, MK and GP to MP, which the loop study does not open, so the step rows judge it in closed loop on a time step of at most 5 ns. CG lowers that loop's crossover below the pole at YA. On the extracted rail r4 gave only -11.1 to -13.0 dB of rejection at every corner, at a peak near 10 MHz (``signoff run`` on the sources before CN was added, which were not committed in that state). Deleting the extracted capacitances of one net at a time from that netlist at ss, -40 °C and 3.0 V showed that the wiring's coupling into VCN, which is two diodes at one reference current, costs most (-16.3 dB without it). YA follows VCN, and CC carries YA into VREG. 1 pF from VCN to VSS gave -22.9 dB there, and r5 draws CN. r6 takes the tail and the NMOS mirror of the mismatch study's m4 (see Mismatch), which costs 1.4 dB of rejection on the schematic.

A minimum load on VREG and a clamp of V_ctrl were both left out (finding R22). With the compensation into YA the loop keeps its margin at V_ctrl 0 V, where the NEG and converter draw 3.6 µA at 125 °C (next section), and the step rows pass there. A minimum load would cost about 6 µA of supply current and raise the pass device's transconductance, and so the inner loop's gain, which CG had to be sized against. A clamp would add a circuit in the control path that the block does not otherwise need.

Loop gain
---------

``python3 -m segdblin.study.rail_loop`` opens the loop at the gate of the pair that takes VREG (1 TH closes it for DC, and 1 TF feeds the AC source in), with the NEG and converter as the load, and prints the DC loop gain, the 0 dB crossover and the phase margin at every corner, at -40 and 125 °C, at 3.0 and 3.6 V and with V_ctrl at 0 V, at both window ends and at VDD. It exits with 2 when any margin is below 45°.

On commit cb8f1c1 the DC loop gain was 60.4 to 91.2 dB, the crossover 1.89 to 3.32 MHz and the phase margin 67.9 to 92.1° over the 80 loops, which took 1 min with two corners at a time while other runs shared the machine. The least margin is at ss, 125 °C, 3.0 V and V_ctrl 0 V, where the NEG draws least current. At V_ctrl 0 V the margin is 67.9 to 77.4°, over the window 85.9 to 92.1° and at VDD 85.7 to 92.1°. The inner loop through CC is closed in this run, so its ringing is judged by the step rows and not by this margin (attempts r2 and r3 above kept 95.4 and 94.4° here and rang).

Mismatch
--------

``python3 -m segdblin.study.rail_mismatch`` runs the rail with the NEG and converter at tt, 27 °C and 3.3 V with the kit's tt_mm section and 40 fixed seeds (1 to 40), and prints the spread of V_reg and of the amplifier's offset (V_reg - V_rep) for every attempt in its list.

=======  ===================================================================================  ==========  ===========  ===========  ===========  ===========
attempt  change                                                                               σ of V_reg  worst shift  offset mean  σ of offset  VDD current
=======  ===================================================================================  ==========  ===========  ===========  ===========  ===========
m1       replica of 2 x 1.45/2 µm at 1.5 µA, pair of 4 x 2/2 µm a side, earlier rail          9.91 mV     19.95 mV     0.58 mV      4.79 mV      21.2 µA
m2       replica of 8 x 1.45/2 µm at 6 µA, pair of 8 x 2/2 µm a side, earlier rail            6.53 mV     15.69 mV     2.18 mV      3.71 mV      25.8 µA
m3       m2 in the folded cascode (r5), 3 µA tail, NMOS mirror of 4 x 1/2 µm a side           9.95 mV     22.87 mV     2.66 mV      10.05 mV     49.0 µA
m4       6 µA tail, NMOS mirror of 4 x 2/4 µm a side                                          6.38 mV     14.26 mV     1.29 mV      4.13 mV      49.1 µA
=======  ===================================================================================  ==========  ===========  ===========  ===========  ===========

m1 and m2 are from ``python3 -m segdblin.study.rail_mismatch --cost`` on commit 2ea3739, on the earlier rail with CC from GP to VREG, which took 2.5 min an attempt on two cores. m3 and m4 are from the same command without ``--cost`` on commit cb8f1c1, which took 7 min for both with two runs at a time while other runs shared the machine. The VDD current includes the NEG and converter. In m1 the replica's own mismatch was the larger part, so m2 takes four copies of it at four times the current, which keeps its current density and V_reg, and doubles the pair. In the folded cascode each side of the NMOS mirror carries seven times the pair's current, so in m3 the small mirror's mismatch, referred to the pair's input, took the offset's σ to 10 mV. m4 doubles the tail and gives the mirror four times the gate area, and it is the design. The offset's mean is systematic, and it is part of every figure of the rail below.

With ``--cost`` the same command prices a shift of V_reg. It runs the corner probe at tt and 27 °C on the ideal follower with the core voltage moved in 10 mV steps, and reads the error at V_bias = 1.24 V. The error of V_cpn rose from 0.272 dB to 0.318 and 0.282 dB at -10 and +10 mV, and to 0.364 and 0.314 dB at -20 and +20 mV, while the best V_bias moved by about half of the rail's shift (commit 2ea3739). A worst shift of 15 mV therefore costs about 0.07 dB at a fixed V_bias. That is the same size as the 0.1 dB that the plan leaves for layout, supply and the bias landing (R16), so the converter's 40-seed row must run with the rail in place.

Bench and rows
--------------

The benches ``rail``, ``railsweep`` and ``railstep`` of ``signoff/dblin_vga.toml`` run ``python -m segdblin.benches.rail --signoff`` on the extracted ``rail`` with the extracted ``neg`` and the converter's schematic as its load. Since commit fb74cba that schematic is the drawn converter of ``converter.rst``, at the W/L of the probe's converter, and the rows passed on it in the sign-off run of that commit. Each run takes the operating point with V_ctrl at 0 V, at both window ends and at VDD, and every figure is the worst of the four. ``rail`` stops there (``--analyses op``). ``railsweep`` adds a supply that falls from 3.6 to 2.4 V in 1.2 ms, which is slow enough to read as a sweep (``--analyses sweep``). ``railstep`` adds a 100 µs VDD ramp from zero at a time step of at most 200 ns, two 100 mV supply steps with 10 ns edges, each held 3 µs, at a time step of at most 5 ns, and an AC run of V_reg over VDD from 1 kHz to 100 MHz at 20 points a decade (``--analyses ramp,step,ac``). The steps go up from 3.0 and 3.3 V and down from 3.6 V, so that both levels stay within the supply range, and each is followed by a step back. The three benches are split so that each runs only at the points of its rows. ``python -m segdblin.benches.rail --corner ss --temp -40 --vdd 3.0`` runs the same deck with every analysis on the library's netlists. The sweep is a falling supply rather than a dc sweep because ``signoff`` runs ngspice in its HSPICE-compatible mode (``ngbehavior=hsa``), where a dc sweep of this circuit took 24965 Newton iterations and 12 s at tt, 27 °C and 3.3 V, against 614 iterations and 0.8 s in the default mode (ngspice's ``rusage`` on one 241-point sweep of the extracted netlist that ``signoff sim`` wrote on 3d0d53c).

=====================  =======================================================================================  ===============  ================================
figure                 definition                                                                               limit            at
=====================  =======================================================================================  ===============  ================================
``vreg_v``             V_reg at the operating point                                                             at most 2.6 V    -40, 27, 125 °C; 3.0, 3.3, 3.6 V
``quiescent_ua``       VDD current less the current into the NEG and converter, reference included              at most 50 µA    -40, 27, 125 °C; 3.0, 3.3, 3.6 V
``dropout_margin_mv``  3.0 V less the lowest supply from which V_reg stays within 10 mV of its 3.3 V value      at least 100 mV  -40 °C; 3.0 V
``line_mv``            largest less smallest V_reg over the supply from 3.0 to 3.6 V                            at most 10 mV    -40, 27, 125 °C; 3.3 V
``startup_us``         time after the ramp ends until V_reg stays within 1 % of its operating point             at most 20 µs    -40, 125 °C; 3.0, 3.6 V
``overshoot_pct``      swing back past the final value after each step, against the first peak                  at most 20 %     -40, 125 °C; 3.0, 3.6 V
``excursion_mv``       largest distance of V_reg from the level it settles to, after each step                  at most 20 mV    -40, 125 °C; 3.0, 3.6 V
``rejection_db``       largest 20 log10 of V_reg over VDD from 1 kHz to 10 MHz                                  at most -20 dB   -40, 125 °C; 3.0, 3.6 V
=====================  =======================================================================================  ===============  ================================

The rows are ``rail_level``, ``rail_quiescent``, ``rail_dropout``, ``rail_line``, ``rail_startup``, ``rail_overshoot``, ``rail_excursion`` and ``rail_rejection``, each at every corner. The 100 mV of dropout margin keeps V_reg regulated through a 100 mV step down from 3.0 V. The 20 mV of excursion is about 0.7 dB of 40 log10 V_cpn at the window's high end, and the -20 dB of rejection holds 100 mV of ripple to 10 mV of V_reg.

Every rail row passed at every corner in ``signoff run signoff/dblin_vga.toml`` on commit 2014779, on the R-C extracted ``rail`` and ``neg``, which took 660 s for all the rows of the specification on this machine's eight cores while a test run shared them. The table gives the worst value over the temperatures, supplies and V_ctrl levels of each row at each corner.

======  =========  ==============  ==============  =========  =============  =============  ==============  ==============
corner  V_reg (V)  quiescent (µA)  dropout margin  line (mV)  start-up (µs)  overshoot (%)  excursion (mV)  rejection (dB)
======  =========  ==============  ==============  =========  =============  =============  ==============  ==============
tt      2.477      35.78           335.1 mV        3.23       0              9.51           5.63            -22.34
ss      2.522      35.73           287.7 mV        3.37       0              12.14          5.13            -22.42
ff      2.432      35.84           382.3 mV        3.12       0              7.62           6.17            -22.19
sf      2.562      35.69           250.2 mV        3.47       0              9.85           5.45            -22.29
fs      2.392      35.87           419.7 mV        3.09       0              9.62           5.82            -22.29
======  =========  ==============  ==============  =========  =============  =============  ==============  ==============

The highest V_reg is 2.562 V at sf, -40 °C and 3.6 V, 38 mV under the 2.6 V limit, and the least dropout margin 250.2 mV at sf, -40 °C. The largest overshoot, 12.14 % at ss, 125 °C and 3.0 V, and the least rejection, -22.19 dB at ff, 125 °C and 3.0 V at 10 MHz, are at the hot end, where the pass device's transconductance is lowest. The largest excursion, 6.17 mV at ff, -40 °C and 3.0 V, is 27 % of what the rail bench's own step gave on the earlier rail at sf, -40 °C (84 mV, finding R21). The extracted rail rings more and rejects less than the schematic, which gave at most 0.34 % of overshoot, 2.6 mV of excursion and -27.7 dB at the six points of the rejection study, because of the wiring's coupling into the high-impedance bias nodes.

Checks of the figures
---------------------

``tests/test_rail_bench.py`` runs the bench on the schematic at tt, -40 °C and 3.0 V and compares every figure at that point with a second simulation or a hand calculation. Each second figure is the worst of V_ctrl at 0 V, both window ends and VDD, as the bench's is.

==============================  ============  ============================================================================  ============  =========
figure                          bench         second figure                                                                 value         tolerance
==============================  ============  ============================================================================  ============  =========
V_reg                           2.4738 V      the replica alone at 1.5 µA with gate and drain on a 1.2 V core               2.4742 V      5 mV
quiescent current               34.966 µA     24 reference currents by hand                                                 36.000 µA     10 %
line change, 3.0 to 3.6 V       2.733 mV      two operating points, at 3.0 and 3.6 V                                        2.730 mV      0.2 mV
dropout supply                  2.6614 V      a dc sweep of the supply, where V_reg rises to 10 mV below its 3.3 V level    2.6613 V      10 mV
start-up, VCORE late            0.797 µs      a second run on a 20 ns step, by a measure of the last entry into the band    0.726 µs      0.1 µs
overshoot, 5 µm CG              45.89 %       a second run on a 0.4 ns step, by the extremes after each edge's peak         44.09 %       10 %
excursion                       2.599 mV      a second run on a 0.4 ns step, by measures of each edge's extremes and final  2.630 mV      5 %
rejection                       -28.45 dB     a 10 mV sine on VDD at the worst frequency (10 MHz) and V_ctrl,lo             -28.52 dB     0.5 dB
==============================  ============  ============================================================================  ============  =========

The start-up line starts the core voltage only at the end of the ramp, so that the rail's own settling is timed, and the overshoot line uses a rail whose CG is one 5 by 5 µm unit, so that it rings. Both variants are made in the test, not in the library. The start-up by hand that the earlier rail was checked against (slew into CC, then settling at the crossover) does not describe the folded amplifier, whose slew is set by the fold nodes' current, so only the second run checks that figure now. The values are from a run of the test on commit cb8f1c1.

Limits of these runs
--------------------

The core voltage, the reference current and V_bias are ideal, so the start-up row times the rail alone, which has settled before the ramp ends at every point. The start-up of the block is set by the bias and is timed by the block's own row. The converter is the probe's schematic until it is drawn. The mismatch run covers tt and 27 °C only, and its V_reg spread is not yet part of a gain-law row. The loop study opens only the outer loop at the pair's gate, so the inner loop through CC is judged only in closed loop, by the step and rejection rows.
