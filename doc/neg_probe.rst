NEG and converter corner probe
==============================

The negative exponential generator (NEG) of ``dblin_vga`` is one branch of three thick-oxide devices between the regulated rail VREG and VSS (*Wideband dB-linear VGA for High-Speed Communications*, section 4.2). M3 is a diode-connected pfet_g5v0d10v5 load, M2 is the nfet_g5v0d10v5 control device with V_ctrl on its gate, and M1 is the nfet_g5v0d10v5 bias device with V_bias on its gate. V_yx = V(VY) - V(VX) falls along an inverse-S curve as V_ctrl rises. The converter (section 4.3.2 of the same thesis) feeds V_x and V_y to the gates of the pfet_g5v0d10v5 devices M4 and M5, whose drain currents flow into the diode-connected nfet_g5v0d10v5 devices M6 and M7. V_cpn = V_cn - V_cp is then close to sqrt(K4,5/K6,7) V_yx. The two Gilbert cells make the gain proportional to V_cpn squared, so you judge the generator by V_cpn.

This probe sizes both parts with an ideal V_bias before the bias circuit exists. It answers one question. Is there a V_bias at every corner and temperature that meets the budget over one fixed control window?

Budget
------

Every figure is taken over the control window, and every current is the largest value over the window.

================================  ==============
figure                            limit
================================  ==============
span of V_cpn                     at least 12 dB
dB error of V_cpn                 at most 0.4 dB
NEG current                       at most 40 µA
converter current, both branches  at most 60 µA
VREG                              at most 2.6 V
================================  ==============

The span is 20 log10 V_cpn at V_ctrl,lo minus the same at V_ctrl,hi. The error is the largest absolute deviation of 20 log10 V_cpn from its least-squares straight line against V_ctrl. Both come from ``segdblin.measure``.

Design
------

Every device is drawn as repeated single-finger instances (``nf=1``, never ``m=``). M4 matches M5 and M6 matches M7, so V_cpn tracks V_yx as the thesis describes.

======  ==============  =============  =======  =======  =========================
device  model           W of a finger  L        fingers  drain, gate, source, body
======  ==============  =============  =======  =======  =========================
M1      nfet_g5v0d10v5  2.0 µm         1.45 µm  1        VX, VBIAS, VSS, VSS
M2      nfet_g5v0d10v5  1.4 µm         2.0 µm   2        VY, VCTRL, VX, VSS
M3      pfet_g5v0d10v5  1.45 µm        2.0 µm   2        VY, VY, VREG, VREG
M4      pfet_g5v0d10v5  0.7 µm         4.0 µm   1        VCN, VX, VREG, VREG
M5      pfet_g5v0d10v5  0.7 µm         4.0 µm   1        VCP, VY, VREG, VREG
M6      nfet_g5v0d10v5  1.0 µm         2.0 µm   1        VCN, VCN, VSS, VSS
M7      nfet_g5v0d10v5  1.0 µm         2.0 µm   1        VCP, VCP, VSS, VSS
======  ==============  =============  =======  =======  =========================

The library draws ``neg`` with these sizes (``NegSizing`` in ``segdblin/blocks/neg.py``). The converter of this table is the probe's. The library's converter keeps its W/L in four fingers a device with more area, sized by a mismatch run (``converter.rst``), and the probe's last attempt, a6, is a5 with that converter. A test holds a6 equal to the library's sizes.

The control window is 1.38 to 2.23 V, the same at every corner and temperature.

The rail follows finding R1 of the design review. A core voltage of 1.2 V sits under the V_SG of a pfet_g5v0d10v5 diode that is matched to M3 (two fingers of 1.45/2.0 µm, well on its source), fed with 1.5 µA from VDD. VREG follows that node. In this probe the follower is an ideal voltage-controlled voltage source, so VDD (3.3 V) reaches the circuit only through the ideal reference current. The core is 1.2 V rather than the 1.4 V of R1 because VREG must stay at or below 2.6 V. With this replica the V_SG reaches 1.36 V at sf and -40 °C, so a 1.4 V core would put VREG at 2.76 V there.

Running the probe
-----------------

You run the probe from the project root::

    python3 -m segdblin.study.neg_corners

It runs every sizing attempt listed in ``ATTEMPTS`` and takes about 90 s. ``--attempt a5`` runs one attempt. For each attempt and each process corner it writes one deck into ``build/probe/neg_corners/<attempt>/<corner>/`` and runs it in one ngspice process on one thread, two processes at a time. The deck loads its corner from ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``, sets ``rshunt = 1e12``, loops over -40, 27 and 125 °C, and sweeps V_ctrl over the window and V_bias from 0.80 to 2.00 V, both in 10 mV steps. The tables are written with ``wrdata`` and read back by the driver. It stops with a message on a missing ngspice, a run that exits with an error or prints one, a missing table, or a row it cannot read. The summary of every attempt is also written to ``build/probe/neg_corners/summary.txt``.

At each corner and temperature the driver keeps the biases that give at least 12 dB of span with both currents inside the budget and with tail B still conducting at V_ctrl,lo (V_cp at least 60 mV above the threshold of M7). Among those it reports the bias with the smallest error. The band is the lowest and the highest bias of the sweep that meet the whole budget.

The command exits with 0 when the last attempt meets the budget at all 15 points and with 2 when it misses at any point. It exits with 3 when the last attempt was not run, and with 1 when a run or a table fails.

Results
-------

The table gives attempt a5, whose NEG is the design. All 15 points meet the budget at VDD = 3.3 V. The worst error is 0.329 dB (fs, -40 °C), and the smallest span is 12.03 dB (fs, 125 °C).

======  =========  =========  ==========  ==========  ============  ===========  ========  ==========  ========  =============  =============  ===============
corner  temp (°C)  span (dB)  error (dB)  V_bias (V)  band (V)      M1 ov. (mV)  NEG (µA)  conv. (µA)  VREG (V)  V_cpn lo (mV)  V_cpn hi (mV)  tail B ov. (mV)
======  =========  =========  ==========  ==========  ============  ===========  ========  ==========  ========  =============  =============  ===============
tt      -40        13.88      0.293       1.32        1.31 to 1.33  429          18.4      6.7         2.474     221            45             174
tt      27         13.22      0.272       1.24        1.22 to 1.25  431          13.0      5.1         2.380     220            48             187
tt      125        12.32      0.244       1.12        1.10 to 1.14  432          8.7       3.7         2.242     222            54             198
ss      -40        13.84      0.316       1.36        1.35 to 1.37  437          18.3      6.4         2.519     229            47             167
ss      27         13.16      0.263       1.28        1.26 to 1.30  439          13.0      4.8         2.426     228            50             181
ss      125        12.25      0.232       1.16        1.14 to 1.19  440          8.7       3.5         2.289     230            56             194
ff      -40        13.93      0.319       1.28        1.27 to 1.28  420          18.4      7.0         2.429     213            43             181
ff      27         13.29      0.306       1.20        1.18 to 1.21  423          13.1      5.3         2.334     212            46             192
ff      125        12.50      0.286       1.07        1.06 to 1.10  413          8.4       3.8         2.195     216            51             198
sf      -40        14.12      0.315       1.22        1.22 to 1.23  400          16.5      6.6         2.560     198            39             186
sf      27         13.49      0.297       1.14        1.13 to 1.15  403          11.7      4.9         2.466     199            42             195
sf      125        12.65      0.298       1.02        1.01 to 1.04  403          7.9       3.5         2.328     203            47             201
fs      -40        13.64      0.329       1.43        1.41 to 1.44  467          21.0      6.8         2.389     243            51             160
fs      27         12.95      0.286       1.34        1.32 to 1.36  459          14.4      5.1         2.294     242            54             174
fs      125        12.03      0.290       1.21        1.20 to 1.21  450          9.3       3.7         2.156     242            61             188
======  =========  =========  ==========  ==========  ============  ===========  ========  ==========  ========  =============  =============  ===============

"M1 ov." is V_bias minus the threshold of M1 at V_ctrl,hi, and "tail B ov." is V_cp minus the threshold of M7 at V_ctrl,lo. V_cpn lo and hi are taken at the window ends.

At tt and 27 °C, V_cpn spans 13.22 dB with an error of 0.272 dB, and V_yx spans 13.36 dB with an error of 0.276 dB. The schematic bench ``benches/neg.sp`` holds the NEG alone on an ideal 2.380 V rail (the probe's VREG at tt and 27 °C) with V_bias at 1.24 V. ``make neg-bench`` runs it on the netlist in ``build/spice/neg.spice`` and prints the V_yx table with ``span_db = 13.3646``, ``error_db = 0.276299`` and ``slope_db_per_v = -16.3726``. ``signoff sim signoff/dblin_vga.toml neg --corner tt`` runs the same deck on the extracted ``neg``. With capacitance alone it printed 13.363 dB and 0.2767 dB. On the R-C netlist, in the ``signoff run`` of the next section, it printed 13.332 dB and 0.2869 dB. The rows ``neg_vyx_span`` (at least 12 dB) and ``neg_vyx_error`` (at most 0.4 dB) judge these two figures at tt only, because the rail and V_bias of the deck are the tt, 27 °C values of the probe.

The probe in sign-off
---------------------

The design is also a bench of the sign-off configuration, ``negprobe``, with rows of the project's own: ``neg_probe_error`` (at most 0.4 dB), ``neg_probe_span`` (at least 12 dB) and ``neg_probe_missed`` (no temperature without a passing V_bias). At each of the five corners ``signoff`` runs ``python -m segdblin.study.neg_corners --signoff``, which loads signoff's models for that corner and the extracted cell, sweeps the three temperatures, and prints the worst of them. Until commit fb74cba the cell was ``neg`` with the probe's converter as a schematic, and the table below is from that time. The bench now runs attempt a6 on the extracted ``neg_converter``, which holds the NEG and the drawn converter (``converter.rst`` gives its figures). There the NEG and the converter share one supply current, so the deck copies M6 and M7, each driven at its own gate voltage from an ideal source, and takes the converter's current as the copies' current and the NEG's as the rest. The copies also give the thresholds from which the overdrives of tails A and B are printed at both window ends. On the extracted ``neg_converter``, with its wiring resistance, the whole V_bias sweep took 84 to 98 s a corner in the CI run on commit e395db3, so under signoff each temperature runs alone and sweeps V_bias only within 0.1 V of its ``BEST_BIAS``. A narrower sweep can only miss a bias, never report a smaller error. With it (``signoff sim signoff/dblin_vga.toml negprobe`` on commit c93e1a4) the five corners gave the same error, span, V_cpn and tail figures as the whole sweep of the CI run on e395db3, in 12.6 to 14.4 s a corner on an idle machine. The locked specification extracts wire resistance as well as capacitance (``parasitics = "rc"``). The table gives the worst temperature of each corner from two runs of ``signoff run signoff/dblin_vga.toml`` on the same layout (the sources of commit f38f2ba), one on the earlier capacitance-only netlist and one on the R-C netlist. Every temperature was met in both.

======  ================  ================  ===============  ===============  ====================  ====================
corner  error, C (dB)     error, R-C (dB)   span, C (dB)     span, R-C (dB)   V_cpn hi, C (mV)      V_cpn hi, R-C (mV)
======  ================  ================  ===============  ===============  ====================  ====================
tt      0.2933            0.3090            12.321           12.302           44.62                 44.91
ss      0.3155            0.3086            12.244           12.227           46.87                 47.15
ff      0.3178            0.3364            12.500           12.479           42.50                 42.80
sf      0.3159            0.3211            12.651           12.628           39.00                 39.28
fs      0.3281            0.3442            12.030           12.015           50.66                 50.96
======  ================  ================  ===============  ===============  ====================  ====================

The R-C netlist of ``neg`` holds 51 wiring resistors. The largest of them on the current paths lie in the source and drain columns, where Magic's tech file sets 185 Ω a contact on mvndiff and 585 Ω on mvpdiff, and 12.8 Ω a square of li. Each source of M3 sees about 250 Ω and the source of M1 about 100 Ω. The worst error rose by 0.016 dB and every span fell by about 0.02 dB. The span at fs and 125 °C is now only 0.015 dB above its row, so a change to M1 to M3, to their contacts or to the window must be checked against this row first.

A fourth row, ``neg_probe_cpn_high``, holds V_cpn at V_ctrl,hi to the plan's 100 mV. It fails at every corner (39.3 to 51.0 mV at the worst temperature of each, on the R-C netlist) and stands on the pending list until the generator and the Gilbert cells are sized for it or the mismatch row shows the lower level is enough.

Sizing attempts
---------------

The devices of a2 to a5 were picked from a coarser search over widths and lengths (20 mV steps in V_ctrl and V_bias) that is not part of the project. Only the attempts below are rerun by the command above.

=======  ===========================================  ============  ================  ==========
attempt  change                                       window (V)    worst error (dB)  points met
=======  ===========================================  ============  ================  ==========
a1       starting point, 1.4 V core, 10 µA reference  0.80 to 1.60  none              0 of 15
a2       1.2 V core, 1.5 µA reference, new devices    1.50 to 2.50  0.420             11 of 15
a3       M3 narrowed, M2 widened                      1.40 to 2.25  0.373             15 of 15
a4       M1 shortened, M4 and M5 narrowed             1.35 to 2.20  0.363             15 of 15
a5       devices of a4, window moved up by 30 mV      1.38 to 2.23  0.329             15 of 15
=======  ===========================================  ============  ================  ==========

==================  ===  =======  ==========  ==========
device (W/L in µm)  a1   a2       a3          a4 and a5
==================  ===  =======  ==========  ==========
M1                  1/4  2/2      2/2         2/1.45
M2                  4/1  2/2      2 x 1.4/2   2 x 1.4/2
M3 and its replica  1/4  2 x 2/2  2 x 1.45/2  2 x 1.45/2
M4 and M5           1/2  1/4      1/4         0.7/4
M6 and M7           1/2  1/2      1/2         1/2
==================  ===  =======  ==========  ==========

In a1 no bias passed the search at any point. VREG sat at 3.82 to 4.29 V, above the supply, which only the ideal follower allows, because the replica of a 1/4 µm M3 needs a large V_SG at 10 µA. In a2 the sf corner missed at every temperature (0.420, 0.408 and 0.402 dB) and fs missed at 125 °C (0.408 dB). The narrower M3 and wider M2 of a3 brought every point inside the budget. From a3 to a4 the worst error fell from 0.373 to 0.363 dB, and V_cpn at V_ctrl,lo fell from 234 to 283 mV to 207 to 253 mV. Moving the window up by 30 mV in a5 took the worst error to 0.329 dB.

What the bias must deliver
--------------------------

At tt the best V_bias falls from 1.32 V at -40 °C to 1.12 V at 125 °C, about -1.2 mV/K, while the overdrive of M1 stays at 429 to 432 mV. The bias therefore has to track the threshold of M1 with temperature and add a nearly constant overdrive. Across corners that overdrive runs from 400 mV at sf to 467 mV at fs. In this kit's thick-oxide models, fs weakens the NMOS and strengthens the PMOS, and sf does the opposite. At 27 °C the threshold of M1 at fs is 72 mV above tt and the replica V_SG is 86 mV below tt. The overdrive therefore also follows the strength of the PMOS against the NMOS, not the NMOS threshold alone.

The band of V_bias that meets the whole budget is 10 to 50 mV wide. It is narrowest at fs and 125 °C, at sf and -40 °C and at ff and -40 °C, where only two biases of the sweep pass. The bias circuit must land inside that band at every corner and temperature, so an error of a few tens of millivolts already breaks the budget.

Limits of this probe
--------------------

The rail follower and the reference current are ideal, so the probe says nothing about the supply from 3.0 to 3.6 V or about the dropout of the real regulator. Only VDD = 3.3 V was run. Mismatch and layout were not run.

V_cpn is smaller than the plan assumes. It is 198 to 243 mV at V_ctrl,lo and 39 to 61 mV at V_ctrl,hi, where the plan asks for about 400 mV and at least 100 mV. Tail B has 160 to 201 mV of overdrive at V_ctrl,lo, where the plan asks for 100 to 150 mV. In the coarser search, each step that raised sqrt(K4,5/K6,7) raised both V_cpn and the worst error. The Gilbert cells and the mismatch budget must therefore be checked at these levels.
