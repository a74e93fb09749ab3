Regulated generator rail
========================

The NEG and the converter run from the rail VREG, not from VDD. VREG is a core voltage plus the V_SG of a pfet_g5v0d10v5 diode that is a replica of M3, so that the PMOS threshold that the gain law sees (V_reg - \|V_thp\|) follows the core voltage and not the supply (findings R1 and R2 of ``design_review.rst``). The cell ``rail`` holds the regulator that makes it. The library draws it from its primitives with ``RailSizing`` in ``segdblin/blocks/rail.py``.

Circuit
-------

The replica MR sits with its gate and drain on VCORE and its source and n-well on REP, and a PMOS mirror feeds it from VDD. The error amplifier is an NMOS pair with a PMOS mirror load. Its gate on the mirror's diode side takes VREG and its other gate takes REP, so its output GP rises when VREG rises. GP drives the gate of the pass device MP, which sources the NEG and converter current from VDD into VREG. CC from GP to VREG splits the poles of the two stages, and CL decouples VREG to VSS. An NMOS mirror takes the reference current at IREF and copies it twice to the pair's tail and once to the PMOS mirror, which gives the replica four times the reference.

=====  ===========================================================
port   use
=====  ===========================================================
VDD    supply, 3.0 to 3.6 V
VSS    ground
VCORE  core voltage, 1.2 V, on the replica's gate and drain
IREF   reference current in, 1.5 µA, into the NMOS mirror's diode
VREG   the rail, to the NEG and the converter
=====  ===========================================================

==========  ==================================  ===========================  =========================================
part        primitive                           size                         nets
==========  ==================================  ===========================  =========================================
MN          NMOS mirror 1:2:1                   units of 2 x 2/4 µm          IN IREF, outputs TAIL and PB, on VSS
MS          PMOS mirror 1:4                     units of 2 x 2/4 µm          IN PB, output REP, on VDD
MR          pfet_g5v0d10v5, replica of M3       8 x 1.45/2 µm                D and G on VCORE, S and B on REP
MA          NMOS common-centroid pair           8 x 2/2 µm a side            drains GP and DB, gates REP and VREG, TAIL
ML          PMOS mirror 1:1                     units of 2 x 2/2 µm          IN DB, output GP, on VDD
MP          pfet_g5v0d10v5, pass device         4 x 4/0.5 µm                 D VREG, G GP, S and B on VDD
CC          MiM array, 2 by 2                   units of 20 x 20 µm          top GP, bottom VREG
CL          MiM array, 3 by 2                   units of 20 x 20 µm          top VREG, bottom VSS
==========  ==================================  ===========================  =========================================

The quiescent current is eight reference currents, 12 µA: the reference itself, two in the tail, one in the PMOS mirror's input and four in the replica. The NEG and the converter draw 11 to 28 µA more through MP.

The core voltage and the reference current come from the constant-gm bias, which is the next part of the block and is not built yet. Until it is, every bench holds VCORE at 1.2 V and drives IREF from an ideal 1.5 µA source on VDD, and the NEG's V_bias is the probe's best value at each corner and temperature. These are the only ideal sources in the benches besides VDD and V_ctrl.

The corner probe on the rail
----------------------------

The corner probe of ``neg_probe.rst`` runs the NEG and converter with the library's rail in place of the ideal follower at 3.0, 3.3 and 3.6 V, which is 45 points. You run it with::

    python3 -m segdblin.study.neg_corners --rail

It runs the design on the ideal follower at 3.3 V first and then on the rail at the three supplies, five corners at a time two in parallel, and prints both bands side by side. It exits with 0 when every point meets the generator's budget and with 2 when one misses.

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


Loop gain
---------

``python3 -m segdblin.study.rail_loop`` opens the loop at the gate of the pair that takes VREG (1 TH closes it for DC, and 1 TF feeds the AC source in), with the NEG and converter as the load, and prints the DC loop gain, the 0 dB crossover and the phase margin at every corner, at -40 and 125 °C, at 3.0 and 3.6 V and at both window ends. It exits with 2 when any margin is below 45°.

On commit b49149b the DC loop gain was 65.4 to 75.0 dB, the crossover 0.98 to 1.74 MHz and the phase margin 63.4 to 72.6° over the 40 loops. The least margin is at sf, 125 °C, 3.0 V and V_ctrl,hi, where the NEG draws least current and the pass device's transconductance, which sets the output pole at gm/CL, is lowest.

Mismatch
--------

``python3 -m segdblin.study.rail_mismatch`` runs the rail with the NEG and converter at tt, 27 °C and 3.3 V with the kit's tt_mm section and 40 fixed seeds (1 to 40), and prints the spread of V_reg and of the amplifier's offset (V_reg - V_rep) for every attempt in its list.

=======  =============================================================  ==========  ===========  ===========  ===========  ===========
attempt  change                                                         σ of V_reg  worst shift  offset mean  σ of offset  VDD current
=======  =============================================================  ==========  ===========  ===========  ===========  ===========
m1       replica of 2 x 1.45/2 µm at 1.5 µA, pair of 4 x 2/2 µm a side  9.91 mV     19.95 mV     0.58 mV      4.79 mV      21.2 µA
m2       replica of 8 x 1.45/2 µm at 6 µA, pair of 8 x 2/2 µm a side    6.53 mV     15.69 mV     2.18 mV      3.71 mV      25.8 µA
=======  =============================================================  ==========  ===========  ===========  ===========  ===========

The table is from ``python3 -m segdblin.study.rail_mismatch --cost`` on commit 2ea3739, which took 2.5 min an attempt on two cores. The VDD current includes the NEG and converter. In m1 the replica's own mismatch was the larger part, so m2 takes four copies of it at four times the current, which keeps its current density and V_reg, and doubles the pair. m2 is the design. The offset's mean of 2.2 mV is systematic, and it is part of every figure of the rail below.

With ``--cost`` the same command prices a shift of V_reg. It runs the corner probe at tt and 27 °C on the ideal follower with the core voltage moved in 10 mV steps, and reads the error at V_bias = 1.24 V. The error of V_cpn rose from 0.272 dB to 0.318 and 0.282 dB at -10 and +10 mV, and to 0.364 and 0.314 dB at -20 and +20 mV, while the best V_bias moved by about half of the rail's shift. m2's worst shift, -15.7 mV, therefore costs about 0.07 dB at a fixed V_bias. That is the same size as the 0.1 dB that the plan leaves for layout, supply and the bias landing (R16), so the converter's 40-seed row must run with the rail in place.

Bench and rows
--------------

The benches ``rail`` and ``railstep`` of ``signoff/dblin_vga.toml`` run ``python -m segdblin.benches.rail --signoff`` on the extracted ``rail`` with the extracted ``neg`` and the probe's converter as its load. Each run takes the operating point at both window ends. ``rail`` adds a supply that falls from 3.6 to 2.4 V in 1.2 ms at both ends, which is slow enough to read as a sweep (``--analyses sweep``), and ``railstep`` a 100 µs VDD ramp from zero and two 100 mV supply steps with 10 ns edges (``--analyses ramp,step``), at most 100 ns and 10 ns a time step. The steps go up from 3.0 and 3.3 V and down from 3.6 V, so that both levels stay within the supply range, and each is followed by a step back. ``python -m segdblin.benches.rail --corner ss --temp -40 --vdd 3.0`` runs the same deck on the library's netlists. The sweep is a falling supply rather than a dc sweep because ``signoff`` runs ngspice in its HSPICE-compatible mode (``ngbehavior=hsa``), where a dc sweep of this circuit took 24965 Newton iterations and 12 s at tt, 27 °C and 3.3 V, against 614 iterations and 0.8 s in the default mode (ngspice's ``rusage`` on one 241-point sweep of the extracted netlist that ``signoff sim`` wrote on 3d0d53c).

=====================  ===================================================================================  ===============  ================================
figure                 definition                                                                           limit            at
=====================  ===================================================================================  ===============  ================================
``vreg_v``             V_reg at the operating point, the larger of both window ends                         at most 2.6 V    -40, 27, 125 °C; 3.0, 3.3, 3.6 V
``quiescent_ua``       VDD current less the current into the NEG and converter, reference included          at most 50 µA    -40, 27, 125 °C; 3.0, 3.3, 3.6 V
``dropout_margin_mv``  3.0 V less the lowest supply from which V_reg stays within 10 mV of its 3.3 V value  at least 100 mV  -40 °C; 3.0 V
``line_mv``            largest less smallest V_reg over the supply from 3.0 to 3.6 V                        at most 10 mV    -40, 27, 125 °C; 3.3 V
``startup_us``         time after the ramp ends until V_reg stays within 1 % of its operating point         at most 20 µs    -40, 125 °C; 3.0, 3.6 V
``overshoot_pct``      swing back past the final value after each step, against the first peak              at most 20 %     -40, 125 °C; 3.0, 3.6 V
=====================  ===================================================================================  ===============  ================================

The rows are ``rail_level``, ``rail_quiescent``, ``rail_dropout``, ``rail_line``, ``rail_startup`` and ``rail_overshoot``, each at every corner. The 100 mV of dropout margin keeps V_reg regulated through a 100 mV step down from 3.0 V. The 10 mV of line change is four times what the schematic shows, and in the probe on the rail no V_bias band moved by more than one 10 mV step between 3.0 and 3.6 V.

Every rail row passed at every corner in ``signoff run signoff/dblin_vga.toml`` on commit 6901531, on the R-C extracted ``rail`` and ``neg``. The table gives the worst value over the temperatures and supplies of each row at each corner.

======  ============  ==================  =================  ============  ==============  ==============
corner  V_reg (V)     quiescent (µA)      dropout margin     line (mV)     start-up (µs)   overshoot (%)
======  ============  ==================  =================  ============  ==============  ==============
tt      2.476         12.21               341.6 mV           2.97          0               2.94
ss      2.521         12.19               293.7 mV           3.14          0               3.78
ff      2.431         12.24               389.2 mV           2.83          0               2.60
sf      2.561         12.21               290.2 mV           3.13          0               3.50
fs      2.391         12.22               424.6 mV           2.83          0               3.19
======  ============  ==================  =================  ============  ==============  ==============

The highest V_reg is 2.561 V at sf, -40 °C and 3.6 V, 39 mV under the 2.6 V limit, and the least dropout margin 290.2 mV at sf, -40 °C. The largest overshoot, 3.78 % at ss, 125 °C and 3.6 V, is the swing back after the 0.1 V step down, where the least current flows through MP. The same points on the schematic, run with ``python -m segdblin.benches.rail`` on b49149b (a dc sweep then, and time steps of 50 and 5 ns), gave overshoots 0.36 to 0.81 percentage points lower, at most 3.23 %, dropout margins 1.4 to 3.7 mV higher, line changes 0.09 to 0.19 mV lower, and the same V_reg within 0.4 mV and quiescent current within 2 nA. The two benches took 37 s of the run's 41 s on this machine's eight cores.

Checks of the figures
---------------------

``tests/test_rail_bench.py`` runs the bench on the schematic at tt, -40 °C and 3.0 V and compares every figure at that point with a second simulation or a hand calculation.

==============================  ===========  ==========================================================================  ===========  =========
figure                          bench        second figure                                                               value        tolerance
==============================  ===========  ==========================================================================  ===========  =========
V_reg                           2.4735 V     the replica alone at 1.5 µA on VCORE, as the probe's ideal follower         2.4742 V     5 mV
quiescent current               11.967 µA    eight reference currents by hand                                            12.000 µA    10 %
line change, 3.0 to 3.6 V       2.597 mV     two operating points, at 3.0 and 3.6 V                                      2.470 mV     0.2 mV
dropout supply                  2.6571 V     a dc sweep of the supply, where V_reg rises to 10 mV below its 3.3 V level  2.6554 V     10 mV
start-up, VCORE late            1.518 µs     a second run on a 20 ns step, by a measure of the last entry into the band  1.510 µs     0.1 µs
start-up, VCORE late, by hand   1.518 µs     slew of 1.2 V at 3 µA into CC, then 1 % settling at the 1.66 MHz crossover  1.72 µs      40 %
overshoot, 0.2 pF Miller cap    70.46 %      a second run on a 2 ns step, by measures of peak, swing back and final      69.94 %      10 %
==============================  ===========  ==========================================================================  ===========  =========

The two start-up lines start the core voltage only at the end of the ramp, so that the rail's own settling is timed, and the overshoot line uses a rail whose Miller capacitor is one 10 by 10 µm unit, so that it rings. Both variants are made in the test, not in the library. The values are from a run of the test on commit 197f787.

Limits of these runs
--------------------

The core voltage, the reference current and V_bias are ideal, so the start-up row times the rail alone, which has settled before the ramp ends at every point. The start-up of the block is set by the bias and is timed by the block's own row. The converter is the probe's schematic until it is drawn. The mismatch run covers tt and 27 °C only, and its V_reg spread is not yet part of a gain-law row.
