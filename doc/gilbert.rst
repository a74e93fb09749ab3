Gilbert cells and the block
===========================

``dblin_vga`` is the constant-gm bias, the regulated rail, the NEG with its converter and two Gilbert cells in cascade. The NEG and the converter turn V_ctrl into the gate voltages V_cn and V_cp of the cells' tails. Each cell's gain follows V_cpn = V_cn - V_cp, and both cells share V_cn and V_cp, so the gain of the block follows V_cpn squared. Cell 1 takes INP and INN and drives MIDP and MIDN, and cell 2 takes MIDP and MIDN and drives OUTP and OUTN. Each cell holds its own common-mode loop, whose reference is the rail VREG.

Circuit
-------

Each cell is the pseudo-folded Gilbert cell of *Wideband dB-linear VGA for High-Speed Communications* (section 4.3.2). The quad MQ holds two NMOS pairs with cross-coupled drains. Pair A (1A and 1B) sits on tail A, whose gate is V_cn, and pair B (2A and 2B) sits on tail B, whose gate is V_cp. Both pairs drive the same PMOS loads, so the differential output current is (g_mA - g_mB) times the input voltage, and the gain is (g_mA - g_mB) R_L (equation 4.21). R_L is the triode stack RL between the outputs, in parallel with the sense stacks and the output conductances at each output. Each pair's transconductance follows the current of its tail, and with square-law devices g_mA - g_mB = sqrt(K_in K_tail) (V_cn - V_cp) (equations 4.22 and 4.23), whatever threshold offset the two tails share against the converter's M6 and M7. The gain of one cell is therefore proportional to V_cpn, and that of the block to V_cpn squared. In dB the block's gain follows 40 log10 V_cpn, so its deviation from a straight line is twice that of V_cpn, changed by what each cell adds (see Added error of each cell).

The loads ML are current sources with their gates on GL. The common-mode loop sets their current, so for a differential signal they add only their output conductance to R_L. Every stack (RL, RP and RN) is a pfet_g5v0d10v5 with its gates on VSS and its n-well on VREG.

==========  =================================================================================================
port        use
==========  =================================================================================================
VDD         supply, on the sources and wells of the loads and of the amplifier's mirror
VSS         ground, on the tails' sources and the body of every NMOS
VREG        the rail, on the n-wells of RL, RP and RN and on the gate of MF, the amplifier's reference input
VBIAS       bias voltage, on the gate of the amplifier's tail MS only
VCN, VCP    gates of tails A and B only, from M6 and M7 of the converter in ``neg_converter``
INP, INN    inputs, on the gates of the quad
OUTP, OUTN  outputs, whose common mode sits at V_reg
==========  =================================================================================================

The table gives the parts of both cells. The nets are given on the ports of each primitive (*segdblin user guide*, sections Drawing a MOSFET, Pairs and quads, Triode resistor stacks and MiM arrays). In the quad, 1A and 2B have their drains on D1 and 1B and 2A on D2, while 1A and 2A have their gates on G1 and 1B and 2B on G2.

======  ===========  ==============  ==========================  ==========================  ====================================
part    primitive    model           cell 1                      cell 2                      ports on nets
======  ===========  ==============  ==========================  ==========================  ====================================
MQ      Quad         nfet_g5v0d10v5  10 x 0.6/0.5 µm a device    10 x 0.6/0.5 µm a device    D1 OUTN, D2 OUTP, G1 INP, G2 INN,
                                                                                             S1 SA, S2 SB, B VSS
MT      DiffPair     nfet_g5v0d10v5  20 x 1.5/3 µm a side        32 x 1.5/3 µm a side        DA SA, DB SB, GA VCN, GB VCP,
                                                                                             S and B VSS
ML      DiffPair     pfet_g5v0d10v5  4 x 3/0.5 µm a side         4 x 5/0.5 µm a side         DA OUTP, DB OUTN, GA and GB GL,
                                                                                             S and B VDD
RL      TriodeStack  pfet_g5v0d10v5  2 x 5/2 µm                  2 x 16/2 µm                 R1 OUTP, R2 OUTN, G VSS, B VREG
RP      TriodeStack  pfet_g5v0d10v5  2 x 0.42/4 µm               2 x 0.42/4 µm               R1 OUTP, R2 CMS, G VSS, B VREG
RN      TriodeStack  pfet_g5v0d10v5  2 x 0.42/4 µm               2 x 0.42/4 µm               R1 OUTN, R2 CMS, G VSS, B VREG
ME      Device       nfet_g5v0d10v5  0.42/20 µm                  0.42/20 µm                  D EA, G CMS, S ET, B VSS
MF      Device       nfet_g5v0d10v5  0.42/20 µm                  0.42/20 µm                  D GL, G VREG, S ET, B VSS
MS      Device       nfet_g5v0d10v5  1/6 µm                      1/6 µm                      D ET, G VBIAS, S and B VSS
MD      Device       pfet_g5v0d10v5  1/4 µm                      1/4 µm                      D and G EA, S and B VDD
MM      Device       pfet_g5v0d10v5  1/4 µm                      1/4 µm                      D GL, G EA, S and B VDD
CG      MimArray     cap_mim_m3_1    5 x 1 units of 20 x 20 µm   5 x 1 units of 20 x 20 µm   TOP GL, BOT VDD
======  ===========  ==============  ==========================  ==========================  ====================================

``GilbertSizing`` in ``segdblin/blocks/gilbert.py`` holds the sizes of cell 2, and ``FIRST_CELL`` in ``segdblin/blocks/dblin_vga.py`` replaces the tails, the loads and RL for cell 1. Cell 1 drives only the inputs of cell 2, so it runs on less tail current than cell 2, which drives the outputs, and its RL has about 3.2 times the resistance of cell 2's (attempt g4 in Sizing attempts). CG holds 4.0 pF by its area and about 4.08 pF with the kit's perimeter term. ``tests/test_gilbert.py`` holds it within 3 to 5 pF by area alone.

The tails have the finger width of M6 and M7 (1.5 µm) at a length of 3 µm instead of 12 µm, to save area. The gain law needs tails A and B to match each other, and not to match the converter's diodes. Their currents follow that of M6 at each corner only as far as lengths of 3 and 12 µm shift alike, which changes the cells' gain and current but not the law.

The block
---------

The block's ports are those of the plan's port table.

======  ===========================================================================
port    use
======  ===========================================================================
VDD     supply, 3.0 to 3.6 V
VSS     ground
INP     input, common mode 2.1 to 2.4 V at every supply
INN     input, common mode 2.1 to 2.4 V at every supply
OUTP    output, common mode at V_reg, loaded with 0.5 pF in every bench
OUTN    output, common mode at V_reg, loaded with 0.5 pF in every bench
VCTRL   gain control voltage, window 1.38 to 2.23 V
======  ===========================================================================

===========  =================  ==============================================================================
instance     cell               nets
===========  =================  ==============================================================================
XBIAS        ``bias``           VBIAS, VCORE and IREF from VDD
XRAIL        ``rail``           VREG from VCORE and IREF
XGENERATOR   ``neg_converter``  VCN and VCP from VCTRL and VBIAS, on VREG
XCELL1       ``gilbert_1``      INP and INN to MIDP and MIDN
XCELL2       ``gilbert_2``      MIDP and MIDN to OUTP and OUTN
===========  =================  ==============================================================================

V_bias drives the NEG's M1 and the amplifier tails MS of both cells. The netlist holds no ideal element, which ``tests/test_gilbert.py`` checks on every line. ``make`` writes the top and every part cell into ``build/spice/dblin_vga.spice``. The cells and the top are not laid out, so the block has a netlist and no layout. ``signoff/dblin_vga.toml`` names that netlist as the schematic of the cell ``dblin_vga``. Every row on ``dblin_vga`` therefore runs as its item ROW/schematic on the schematic, and the item ROW, which needs the layout, stays open until the block is laid out.

Common-mode loop
----------------

The sense stacks RP and RN put the mean of the two outputs on CMS. The amplifier compares CMS (ME) with VREG (MF), and its mirror MD and MM drives GL, the gate of the loads. When the outputs' mean rises above VREG, GL rises, the loads source less current and the outputs fall back. CG from GL to VDD sets the loop's dominant pole.

Once the loads are current sources, a dominant pole at the load gate needs an amplifier of about 1 µS (R20 of *Design review findings*). The amplifier's pair is therefore long and starved, 0.42/20 µm on a 1/6 µm tail whose gate is V_bias, and CG holds 4 pF, while the outputs' own common-mode pole sits near 2 MHz. Probes made before the design set these sizes, and their decks were not kept, so the following figures cannot be run again from the repository. With an ideal 1 µS transconductor and 4 pF the loop of cell 2 at tt, 125 °C and V_ctrl,hi had 71° of margin. With the real amplifier the transconductance of ME ranged from 0.87 to 2.06 µS over the five corners at -40 and 125 °C and 3.0 and 3.6 V. With sense stacks of 2 x 0.42/20 µm, their distributed RC pole sat near 1 MHz and the loop was unstable (-1.6°), which is why the sense stacks are 0.42/4 µm. The margins of the design are in Common-mode loop bench.

Common-mode reference
---------------------

The loop's reference is VREG itself, so each cell's output common mode sits at V_reg. That is 2.18 V at tt and 125 °C, about 2.49 V at tt and -40 °C, and up to about 2.56 V at other corners when cold. Cell 1's output common mode is cell 2's input common mode (R7). Over the control window the output common mode moves by at most 1.41 mV (Results at 45 points).

The wells of the stacks are on VREG and the outputs sit at V_reg. On a large differential swing one output therefore rises above VREG by half the swing, and that forward-biases the p+ to n-well junctions of RL, RP and RN by the same amount. No bench simulates this. It matters only for swings of several hundred millivolts. A reference below V_reg would avoid it, but it needs a divider that holds its ratio over process, and that waits for the poly resistor of the reference (pending item ``segdblin:block:reference``).

Input common-mode range
-----------------------

The block takes an input common mode of 2.1 to 2.4 V at every supply (``INPUT_RANGE`` in ``segdblin/blocks/dblin_vga.py``). The gain bench drives INP and INN at both ends of this range at every point. At each point it reads V_DS - V_DSAT of one finger of each tail, quad device and load of both cells, and prints the least as ``margin_mv``. Over the 45 points of the sign-off run the least margin is 183.8 mV at ss, -40 °C and 3.0 V, and the largest is 772 mV. At every corner and temperature the margin is smallest at 3.0 V.

The design review found that a 1.9 V inter-stage common mode starves cell 2's tail at ss and -40 °C (R7). Here the inter-stage common mode is V_reg, and no device of the signal path comes within 183.8 mV of leaving saturation at any point, so the gain bench's run covers R7. R8 also asks that the TIA's output land inside the range at 3.0 and 3.6 V. That needs the TIA and the chain bench, which are not built.

Loads and bandwidth
-------------------

The design review found that a PMOS triode load in a well on VDD spreads 1.65 to 1 between tt and sf, -40 °C, 3.6 V, which takes the -3 dB point to 42 MHz (R10). RL, RP and RN therefore sit in n-wells on VREG, and ``tests/test_gilbert.py`` checks that every device of every stack has its gate on VSS and its body on VREG. On the schematic the bandwidth at sf, -40 °C and 3.6 V is 149.1 MHz. The least over the 45 points is 80.02 MHz at sf, 125 °C and 3.0 V, against the 50 MHz of the row. The hot end sets it, with 80.0 to 86.3 MHz at 125 °C against 149.1 to 158.8 MHz at -40 °C. The crossing runs that R10 also asks for are not made.

Sizing attempts
---------------

``python -m segdblin.study.gilbert_sizing`` (the first step of ``make gilbert-study``) writes the block's netlist with each attempt's cells and runs the gain bench at every corner, at -40, 27 and 125 °C and at 3.0, 3.3 and 3.6 V, four runs at a time. It prints each attempt's worst figures and where they fall. The table is from its run on commit 37bb50a, which took 7 min 50 s for the four attempts. In every attempt the worst error falls at fs, -40 °C and 3.0 V, the least span at fs, -40 °C and 3.6 V, the least bandwidth at sf, 125 °C and 3.0 V and the least margin at ss, -40 °C and 3.0 V. The errors and the counts of points over 1 dB are those of the bench's 11 points of V_ctrl, which understate the error near the window's ends (see Results at 45 points). The gain at V_ctrl,lo is its range over the 45 points, and the last column is the largest error that a cell adds (see Added error of each cell).

=======  ============================================  ==========  =========  =========  =========  ===========  ===================  ==========
attempt  change                                        worst       points     least      least      least        gain at V_ctrl,lo    added
                                                       error (dB)  over 1 dB  span (dB)  -3 dB      margin (mV)  (dB)                 (dB)
                                                                                         (MHz)
=======  ============================================  ==========  =========  =========  =========  ===========  ===================  ==========
g1       inputs 10 x 2/0.5 µm, both RL 2 x 16/2 µm     1.826       25         24.651     80.363     184.570      -7.157 to +6.446     0.205
g2       inputs 10 x 1/0.5 µm                          1.662       9          23.518     82.339     184.732      -11.994 to -0.854    0.152
g3       inputs 10 x 0.6/0.5 µm                        1.467       7          23.005     82.860     184.826      -17.061 to -7.495    0.106
g4       g3 with cell 1's RL 2 x 5/2 µm                1.458       6          22.753     80.024     184.826      -8.450 to +1.383     0.096
=======  ============================================  ==========  =========  =========  =========  ===========  ===================  ==========

g1 is the cells as first built (commit cc2a1e6), with cell 2's RL in both cells. Narrower inputs run the pairs in stronger inversion, which brings each cell's law closer to square law, and the largest added error fell from 0.205 dB in g1 to 0.106 dB in g3. At fs and -40 °C the cells' own bend now opposes that of V_cpn, so the block's error there fell from 1.826 to 1.467 dB. Narrower inputs cost 10 to 14 dB of gain at V_ctrl,lo from g1 to g3. g4 wins 8.6 to 8.9 dB of it back in cell 1's RL, which at 5/2 µm has about 3.2 times the resistance of 16/2 µm, and the least bandwidth stays above 80 MHz. g4 is the design.

The study runs the deck through the library's runner rather than under signoff, and its g4 figures differ slightly from those of the sign-off run in Results at 45 points (22.752 dB, 80.02 MHz and 183.8 mV).

Gain bench
----------

``benches/gain.sp`` is a plain ngspice deck, which signoff runs as the bench ``gain``. It drives INP and INN with 1 V of differential AC about VCM, and loads each output with 0.5 pF (``cload``). For each end of the input common-mode range (2.1 and 2.4 V) it steps V_ctrl over the 11 points of the window, 1.38 to 2.23 V in 85 mV steps, and runs one ``ac dec 20 1e6 1e9`` a point. ``.options keepopinfo`` keeps the operating point of each AC run as the plot ``op1``, so no separate operating point is run. At each point the deck reads the gain of the block and of each cell at 1 MHz, the block's -3 dB point, the output common mode, the supply current, V_cpn and the least saturation margin. The margin is signed, so a device that runs reversed reads a negative margin.

==================================  ==========================================================================================  ================================
figure                              definition                                                                                  row and limit
==================================  ==========================================================================================  ================================
``span_db``                         gain at V_ctrl,lo less gain at V_ctrl,hi                                                    ``span`` at least 20 dB,
                                                                                                                                ``span_stretch`` at least 30 dB
``error_db``                        largest deviation of the block's gain in dB from its least-squares line over the 11 points  ``error``, at most 1.0 dB
                                    (it understates the error near the window's ends, where the gain bends most; see
                                    Results at 45 points)
``bw_mhz``                          lowest -3 dB point over the window                                                          ``bandwidth``, at least 50 MHz
``cm_shift_mv``                     largest less smallest output common mode over the window                                    ``cm_shift``, at most 100 mV
``idd_ma``                          largest supply current over the window                                                      ``supply_current``, at most 2 mA
``error_within_1p5db``              1 if ``error_db`` is at most 1.5 dB, else 0                                                 ``mismatch_error``, mean of 40
                                                                                                                                seeds at least 0.95
``slope_db_per_v``                  slope of the least-squares line at the input level with the smaller span
``gain_lo_db``, ``gain_hi_db``      gain at V_ctrl,lo and at V_ctrl,hi
``margin_mv``                       least V_DS - V_DSAT of the tails, quad devices and loads of both cells
``cell1_added_db``,                 each cell's deviation in dB from its own line, less that of 20 log10 V_cpn
``cell2_added_db``
==================================  ==========================================================================================  ================================

Each figure is the worse of the two input levels. The deck also prints a ``gain.level`` line for each level and a ``gain.point`` line for each point, with the level, V_ctrl, the gain of the block, of cell 1 and of cell 2 in dB, the -3 dB point in Hz, the output common mode, the supply current, V_cpn and the margin. The level lines say ``deviation`` rather than ``error``, because the library's runner fails a run on any log line in which the word error stands alone. The bench entry lists ``cm_shift_mv`` under ``as_printed``, because signoff otherwise doubts a millivolt figure this small.

You run the bench on ``build/spice/dblin_vga.spice`` with::

    python -m segdblin.benches.gain --corner ss --temp -40 --vdd 3.0

``--netlist`` runs it on another netlist, and ``make gain-bench`` runs it at tt, 27 °C and 3.3 V. By ngspice's own timing on this machine, a local run at tt, 27 °C and 3.3 V took 14.7 s and the deck that signoff writes took 10.3 s when run alone, both on the netlist of commit 6c574f5. Each AC run evaluates the operating point and the models' temperature terms again, which costs about 0.5 s for each of the 22 points. R11 allows 15 s for a gain run on the extracted netlist, which does not exist yet.

Checks of the gain bench
------------------------

``tests/test_gain_bench.py`` compares the bench on the built block with a hand calculation at tt, 27 °C and 3.3 V, with V_ctrl at 1.38 V and the inputs at 2.25 V. It reads g_m of the quad devices and the conductances and capacitances at OUTP from an operating point. R_L is RL at half its resistance, in parallel with RP (CMS holds still for a differential signal) and the output conductances of the loads and quad devices at OUTP. The figures are from a run of the test on a fresh build, on commit 37bb50a or later, whose netlist is that of commit 6c574f5.

=====================  ============================================================  ===============================  =================
figure                 by hand                                                       bench or AC run                  held within
=====================  ============================================================  ===============================  =================
gain of cell 1         g_mA 363.3 µS, g_mB 140.4 µS, R_L 6384 Ω, 3.06 dB             3.07 dB from an AC run
gain of cell 2         g_mA 449.8 µS, g_mB 200.7 µS, R_L 2229 Ω, -5.11 dB            -5.12 dB from an AC run
gain of the block      -2.05 dB                                                      ``gain_lo_db`` -2.20 dB          1.5 dB
-3 dB point            poles at 778 MHz (32 fF at MIDP) and 128 MHz (558 fF at       ``bw_mhz`` 114.9 MHz             25 %
                       OUTP), 124.6 MHz together
=====================  ============================================================  ===============================  =================

The bench's figure for the block is the worse of its two input levels, 2.1 and 2.4 V, while the hand point sits at 2.25 V. With the sum of the pairs' transconductances in place of their difference, the gain would be about 7 dB higher in cell 1 and 8 dB higher in cell 2, and the test checks that such an error lands outside twice its 1.5 dB.

The same test runs the deck on a stand-in block (``tests/cases/gain/standin.spice``), whose gains, poles, output common mode, supply current and drain voltages follow known laws at each input level. It runs a case just inside and just outside each limit (error 0.98 and 1.02 dB, the 1.5 dB flag at 1.48 and 1.52 dB, span 20.2 and 19.8 dB, poles at 51 and 49 MHz, shift 98 and 102 mV, current 1.98 and 2.02 mA), with the worse input level at 2.1 V in one case and at 2.4 V in the other. The least margin is taken once from cell 1 and once from cell 2, once from an nfet and once from a pfet. A missing net, a missing netlist and a changed deck line each fail the run.

Results at 45 points
--------------------

The table is from ``signoff sim signoff/dblin_vga.toml gain --samples 0`` on the schematic, on the netlist of commit 6c574f5, which has not changed since. "gain lo" and "gain hi" are the gain at V_ctrl,lo and V_ctrl,hi, and the last two columns are each cell's added error. The errors are those of the bench's 11 points of V_ctrl, 85 mV apart. The gain bends most near the window's ends, and with 11 points the least-squares line leans toward the two end points, so these errors understate the largest deviation over the window.

======  ===  =======  =========  ==========  ===========  =============  =========  ===========  ============  ============  =================  =================
corner  °C   VDD (V)  span (dB)  error (dB)  -3 dB (MHz)  CM shift (mV)  I_DD (mA)  margin (mV)  gain lo (dB)  gain hi (dB)  cell 1 added (dB)  cell 2 added (dB)
======  ===  =======  =========  ==========  ===========  =============  =========  ===========  ============  ============  =================  =================
tt      -40  3.0      25.17      0.677       154.8        0.85           0.428      258.2        -1.93         -27.10        -0.149             -0.224
tt      -40  3.3      25.20      0.646       153.9        0.59           0.436      552.6        -1.46         -26.66        -0.158             -0.233
tt      -40  3.6      25.12      0.622       154.1        0.52           0.444      582.1        -1.28         -26.40        -0.167             -0.240
tt      27   3.0      25.00      0.503       114.9        0.67           0.313      383.9        -2.50         -27.50        +0.004             -0.074
tt      27   3.3      24.92      0.502       114.9        0.56           0.318      638.5        -2.20         -27.12        -0.004             -0.083
tt      27   3.6      24.81      0.502       115.2        0.53           0.324      634.9        -2.03         -26.84        -0.010             -0.092
tt      125  3.0      24.05      0.626       82.6         0.70           0.214      576.4        -5.37         -29.43        -0.081             -0.086
tt      125  3.3      23.96      0.591       82.9         0.66           0.218      679.6        -5.13         -29.09        -0.079             -0.083
tt      125  3.6      23.84      0.556       83.4         0.65           0.223      690.6        -4.95         -28.79        -0.078             -0.080
ss      -40  3.0      24.52      0.672       153.1        1.11           0.413      183.8        -1.97         -26.49        -0.178             -0.260
ss      -40  3.3      24.64      0.649       151.5        0.66           0.421      480.0        -1.33         -25.97        -0.184             -0.264
ss      -40  3.6      24.58      0.637       151.4        0.56           0.428      515.0        -1.10         -25.68        -0.183             -0.264
ss      27   3.0      24.54      0.621       113.2        0.79           0.302      310.3        -2.37         -26.91        -0.027             -0.121
ss      27   3.3      24.49      0.616       113.0        0.62           0.308      570.3        -2.02         -26.51        -0.033             -0.129
ss      27   3.6      24.38      0.610       113.3        0.57           0.313      566.9        -1.84         -26.22        -0.039             -0.136
ss      125  3.0      23.94      0.346       81.3         0.79           0.208      503.5        -5.05         -28.99        -0.074             -0.082
ss      125  3.3      23.83      0.343       81.5         0.72           0.212      654.9        -4.81         -28.64        -0.043             -0.078
ss      125  3.6      23.71      0.361       81.9         0.69           0.216      650.8        -4.64         -28.35        -0.014             -0.060
ff      -40  3.0      25.70      0.682       157.1        0.92           0.441      332.6        -2.09         -27.78        -0.086             -0.190
ff      -40  3.3      25.66      0.642       156.7        0.74           0.450      625.4        -1.74         -27.40        -0.099             -0.205
ff      -40  3.6      25.56      0.608       157.0        0.67           0.459      651.1        -1.59         -27.15        -0.111             -0.212
ff      27   3.0      25.31      0.383       116.9        0.67           0.322      457.7        -2.82         -28.13        -0.094             -0.094
ff      27   3.3      25.21      0.358       117.0        0.59           0.328      708.6        -2.56         -27.77        -0.070             -0.085
ff      27   3.6      25.09      0.345       117.5        0.56           0.334      704.9        -2.39         -27.48        -0.046             -0.078
ff      125  3.0      24.02      0.859       84.1         0.65           0.219      542.3        -5.91         -29.93        -0.076             -0.085
ff      125  3.3      23.93      0.825       84.5         0.63           0.224      553.9        -5.67         -29.60        -0.075             -0.083
ff      125  3.6      23.83      0.791       85.0         0.62           0.229      565.2        -5.47         -29.30        -0.074             -0.082
sf      -40  3.0      26.03      0.467       151.1        1.41           0.441      203.9        -5.24         -31.27        -0.105             -0.071
sf      -40  3.3      26.11      0.459       149.2        0.57           0.449      499.6        -4.60         -30.71        -0.084             -0.054
sf      -40  3.6      26.06      0.439       149.1        0.45           0.457      716.8        -4.35         -30.41        -0.074             -0.043
sf      27   3.0      25.18      0.858       111.6        0.72           0.320      332.9        -5.52         -30.70        -0.100             -0.093
sf      27   3.3      25.16      0.833       111.2        0.49           0.326      626.5        -5.13         -30.30        -0.092             -0.085
sf      27   3.6      25.10      0.804       111.5        0.43           0.331      772.3        -4.92         -30.01        -0.088             -0.079
sf      125  3.0      23.37      1.113       80.0         0.56           0.218      528.1        -8.45         -31.82        -0.066             -0.076
sf      125  3.3      23.34      1.089       80.3         0.50           0.222      604.8        -8.15         -31.49        -0.064             -0.074
sf      125  3.6      23.30      1.064       80.7         0.48           0.227      615.5        -7.92         -31.22        -0.064             -0.073
fs      -40  3.0      22.79      1.458       158.3        0.79           0.408      319.8        +0.95         -21.84        -0.010             -0.120
fs      -40  3.3      22.81      1.369       158.2        0.67           0.417      455.4        +1.26         -21.55        -0.028             -0.139
fs      -40  3.6      22.75      1.293       158.8        0.62           0.425      451.7        +1.38         -21.37        -0.043             -0.155
fs      27   3.0      23.71      0.970       118.5        0.74           0.302      437.4        -0.08         -23.79        -0.017             -0.129
fs      27   3.3      23.59      0.939       118.7        0.67           0.308      504.8        +0.16         -23.43        -0.024             -0.137
fs      27   3.6      23.43      0.910       119.2        0.63           0.314      501.1        +0.29         -23.14        -0.031             -0.146
fs      125  3.0      23.72      0.845       85.4         0.89           0.208      562.9        -3.02         -26.74        +0.096             +0.043
fs      125  3.3      23.55      0.845       85.8         0.86           0.212      567.5        -2.83         -26.38        +0.091             +0.036
fs      125  3.6      23.37      0.843       86.3         0.85           0.217      572.0        -2.68         -26.05        +0.086             +0.029
======  ===  =======  =========  ==========  ===========  =============  =========  ===========  ============  ============  =================  =================

The span is 22.75 to 26.11 dB, least at fs, -40 °C and 3.6 V, and the slope is -31.4 to -26.0 dB/V. The gain runs from -8.45 dB (sf, 125 °C, 3.0 V) to +1.38 dB (fs, -40 °C, 3.6 V) at V_ctrl,lo and from -31.8 to -21.4 dB at V_ctrl,hi. The bandwidth is 80.02 to 158.8 MHz, the output common mode moves by 0.43 to 1.41 mV over the window, and the supply current is 0.208 to 0.459 mA (ff, -40 °C, 3.6 V). The rows ``span``, ``bandwidth``, ``cm_shift`` and ``supply_current`` are met on the schematic at all 45 points.

At the 11 points the error is 0.343 to 1.458 dB, and the row ``error`` misses 1.0 dB at 6 of the 45 points. These are fs at -40 °C, with 1.458, 1.369 and 1.293 dB at 3.0, 3.3 and 3.6 V, and sf at 125 °C, with 1.113, 1.089 and 1.064 dB. At these points the bias lands V_bias furthest from its band. At fs and -40 °C it is 120 mV below the band, and at sf and 125 °C it is above it, where no band exists at 3.0 and 3.3 V (*Converter*, section Symmetry of the curve on the bias). V_cpn's own error there is about 0.85 dB (row ``bias_error``), and the two cells double it in dB. Both cells' added errors are negative at those points, so the cells take a little off V_cpn's share rather than add to it.

Read over the window in 5 mV steps of V_ctrl, the row fails at more points than the 6. It fails at ff, 125 °C and 3.0 V and reaches the limit at 3.3 V, so it misses at ff as well as at the skewed corners fs and sf. It also fails at fs at 27 and 125 °C and at sf at 27 °C, and at fs and -40 °C it misses by more than the table gives. The 5 mV steps were run as a copy of the gain bench with finer steps at the 2.1 V input level, and as a DC sweep of V_ctrl with the bias, rail and ``neg_converter`` extracted. Neither is a bench of the project, so sign-off does not judge the finer steps. The three-replica servo that sets V_bias is to close the points where V_bias lands outside its band, and it is not built. The miss is listed as ``dblin_vga:spec:error/schematic``.

The stretch row ``span_stretch`` (at least 30 dB) misses at all 45 points, because the span is at most 26.11 dB. The block's span is twice that of V_cpn, so a larger span needs a larger span of V_cpn from the NEG and converter.

Mismatch
--------

``signoff sim signoff/dblin_vga.toml gain --corner tt`` runs the row ``mismatch_error`` with the kit's mismatch at tt, over 40 seeds, on the same netlist. At the bench's 11 points of V_ctrl the error is 0.307 to 0.870 dB, figures that understate the error over the window (Results at 45 points). All 40 seeds lie within 1.5 dB, and the yield is 1 against the row's 0.95. Read over the window in 5 mV steps, the errors are larger, and all 40 seeds still lie within 1.5 dB. The span is 23.9 to 26.8 dB and the bandwidth 108.7 to 117.9 MHz over the seeds.

Added error of each cell
------------------------

The plan's error budget leaves each cell at most 0.1 dB of added error (R16). The gain bench prints it for each cell at every point as ``cell1_added_db`` and ``cell2_added_db``. It is the cell's deviation in dB from its own least-squares line, less that of 20 log10 V_cpn, the worse of the two input levels. A positive figure means that the cell's curve is less straight than that of V_cpn, and a negative figure means that the cell's own bend partly cancels that of V_cpn.

Over the 45 points cell 1 adds -0.184 to +0.096 dB, the most at fs, 125 °C and 3.0 V, and cell 2 adds -0.264 to +0.043 dB, the most at the same point. No cell adds more than 0.1 dB at any point, so the cells hold their share of R16. The share of V_cpn is the row ``bias_error``, which still misses, and with it the error row (Results at 45 points).

Common-mode loop bench
----------------------

``segdblin.benches.cmloop`` opens the loop of each cell at the gates of its loads. In a copy of the block's netlist, the one that signoff gives it or the library's own when run alone, only the gates of the load fingers move from GL to a new net GLB, while the amplifier and CG stay on GL. At each break a voltage source in series between GL and GLB and a current source into GLB inject the signal. The bench drives the inputs at 2.25 V, the middle of the input range, loads each output with 0.5 pF, and runs AC from 10 Hz to 1 GHz at 10 points a decade. For each cell it runs once with the voltage injected and once with the current injected, at V_ctrl 1.38 V, 2.23 V, 0 V and VDD, which gives 8 loops and 16 AC runs a point. ``segdblin.loopgain`` combines Middlebrook's two ratios into the loop gain T = (T_v T_i - 1) / (T_v + T_i + 2), with T_v = -v_a / v_b and T_i = i_a / i_b, where a is the amplifier's side (GL) and b the loads' gates (GLB).

From T the bench takes the gain at 10 Hz, the highest crossing of 0 dB and the least phase margin over all crossings. It refuses a loop whose gain at 10 Hz is not above 0 dB, whose phase there is 90° or more from zero, which stays above 0 dB, or which ends above 0 dB at 1 GHz, so that no crossing can lie beyond the sweep.

==================================  =================================================================  =============================
figure                              definition                                                         row and limit
==================================  =================================================================  =============================
``phase_margin_deg``                least phase margin of the 8 loops                                  ``cm_phase_margin``, at least
                                                                                                       45°
``dc_gain_db``                      least loop gain at 10 Hz of the 8 loops
``crossing_mhz``                    highest crossing of the 8 loops
``cell1_lo_deg`` to                 margin of each cell's loop at V_ctrl,lo, V_ctrl,hi, 0 V and VDD
``cell2_top_deg``
==================================  =================================================================  =============================

The row ``cm_phase_margin`` is the project's own. It runs at every corner at -40 and 125 °C and at 3.0 and 3.6 V, 20 points. You run the bench with ``python -m segdblin.benches.cmloop --corner fs --temp 125 --vdd 3.6``, or at tt, 27 °C and 3.3 V with ``make cmloop-bench``, and a run takes about 11 s on this machine.

``tests/test_cmloop.py`` breaks a small ngspice loop in the same way, a 1.5 mS transconductor into 200 kΩ and 80 pF, a unity buffer behind 20 kΩ, and 10 kΩ and 30 pF at the break. Its closed form gives 40 dB, 732.0 kHz and 48.17°, and the bench's reading gives 40.00 dB, 730.5 kHz and 48.22°, within the test's 0.01 dB, 1 % and 0.5° (a run of the test on commit 5270b4a or later). ``tests/test_loopgain.py`` checks two- and three-pole loops against their closed forms within 0.5°, margins of 44.5 and 45.5° on either side of the row, two crossings in either order and every refusal. A first form of the bench took the current ratio with the wrong sign, and the small loop's test caught it. The corrected margins are 3 to 4.4° lower than that form's.

The table is from ``signoff sim signoff/dblin_vga.toml cmloop`` on commit 5270b4a, on the schematic. "least in the window" is the least margin of both cells at V_ctrl,lo and V_ctrl,hi, and the crossing is the highest of the 8 loops.

======  ===  =======  ================  =============  =======================  =================  ==============
corner  °C   VDD (V)  least margin (°)  loop           least in the window (°)  DC loop gain (dB)  crossing (MHz)
======  ===  =======  ================  =============  =======================  =================  ==============
tt      -40  3.0      75.20             cell 2 at VDD  76.28                    59.8               1.37
tt      -40  3.6      60.67             cell 2 at VDD  62.89                    69.2               1.93
tt      125  3.0      64.68             cell 2 at VDD  66.05                    64.7               0.89
tt      125  3.6      56.22             cell 2 at VDD  57.98                    67.7               1.07
ss      -40  3.0      77.97             cell 1 at VDD  79.23                    56.3               1.07
ss      -40  3.6      62.23             cell 2 at VDD  64.89                    68.7               1.65
ss      125  3.0      66.36             cell 2 at VDD  67.92                    64.2               0.77
ss      125  3.6      56.72             cell 2 at VDD  58.74                    68.0               0.93
ff      -40  3.0      72.39             cell 2 at VDD  73.76                    59.8               1.66
ff      -40  3.6      59.58             cell 2 at VDD  61.47                    66.4               2.21
ff      125  3.0      63.48             cell 2 at VDD  64.69                    64.6               1.04
ff      125  3.6      56.09             cell 2 at VDD  57.62                    67.0               1.22
sf      -40  3.0      77.38             cell 1 at VDD  78.10                    52.3               1.20
sf      -40  3.6      63.66             cell 2 at VDD  65.17                    68.8               1.85
sf      125  3.0      67.37             cell 2 at VDD  68.34                    64.3               0.87
sf      125  3.6      58.40             cell 2 at VDD  59.70                    68.3               1.06
fs      -40  3.0      70.35             cell 2 at VDD  73.28                    63.3               1.47
fs      -40  3.6      57.03             cell 2 at VDD  60.56                    69.5               1.95
fs      125  3.0      61.80             cell 2 at VDD  63.82                    64.6               0.89
fs      125  3.6      53.96             cell 2 at VDD  56.42                    66.7               1.07
======  ===  =======  ================  =============  =======================  =================  ==============

The least margin is 53.96° at fs, 125 °C and 3.6 V, in cell 2 at V_ctrl = VDD, where the tail sum is smallest, and the largest is 77.97°. The row is met at all 20 points. Every point has its least margin at V_ctrl = VDD, and the five lowest points are all at 3.6 V (fs, ff, tt and ss at 125 °C and fs at -40 °C). Inside the window the least margin is 56.42°. The highest crossing of each point is 0.77 to 2.21 MHz, and the least DC loop gain 52.3 to 69.5 dB. The stability row of the step bench, which judges the loops in closed loop, is not built (R20).

Supply current
--------------

``python -m segdblin.study.block_currents`` (the second step of ``make gilbert-study``) puts each part of the block on a supply source of its own and reads its current at the 11 points of the window, with the inputs at 2.25 V. The table gives the largest current of each part over the window, in µA, from its run on commit 5270b4a, beside the plan's budget at the worst corner. The cells' figures leave out their amplifiers, whose current is read at the tails MS. The converter's current is that of M4 and M5, and the NEG's is the current into ``neg_converter`` less the converter's. The rail's figure is its supply current less what it hands on at VREG. Each part has its own largest value over the window, so the parts add up to more than the total, which is the largest sum.

=====================  ===========  =================  ==================  =================  =================
part                   budget (µA)  ff, -40 °C, 3.6 V  ff, 125 °C, 3.6 V   ss, -40 °C, 3.0 V  tt, 27 °C, 3.3 V
=====================  ===========  =================  ==================  =================  =================
cell 1                 200          145.3              67.3                129.8              97.2
cell 2                 350          233.1              107.3               208.9              155.7
CMFB amplifiers        120          3.1                1.8                 2.9                2.4
NEG                    40           16.1               8.9                 14.6               11.8
converter              60           6.6                3.1                 6.3                4.6
bias                   100          18.7               12.8                15.8               14.5
reference              40           not built          not built           not built          not built
replicas and servo     80           not built          not built           not built          not built
rail                   50           42.8               30.0                39.5               35.5
total                  1040         460.2              229.6               411.8              318.1
=====================  ===========  =================  ==================  =================  =================

The budget adds up to 1040 µA against the 2 mA of the row ``supply_current``, and every built part draws less than its budget at the four points. The two amplifiers draw 3.1 µA at most against their 120 µA, because the loop needs a starved amplifier (Common-mode loop). The gain bench gives at most 0.459 mA over the 45 points, at ff, -40 °C and 3.6 V.

Not done yet
------------

* The cells and the top are not laid out (``segdblin:block:gilbert`` and ``segdblin:block:top``). Every row on ``dblin_vga`` runs only on the schematic, and the rows on the layout stay open. The gain bench has not run on an extracted block (R1).
* The step bench is not built, and with it the rows ``startup`` and ``stability``. It must step the common mode at the outputs of both cells at V_ctrl,lo and V_ctrl,hi and give the overshoot against the first peak (R6, R20).
* The noise bench is not built, and with it the stretch row ``input_noise`` (R12).
* The three-replica servo that sets V_bias is not built (``segdblin:block:servo``). The error row misses where V_bias lands outside its band, and at more points when read in 5 mV steps of V_ctrl (Results at 45 points).
* The forward bias of the stacks' wells on a large swing is not simulated (Common-mode reference).
* The TIA and the chain bench are not built (R8), and the crossing runs are not made (R10).
