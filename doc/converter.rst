Converter
=========

The converter turns the NEG's V_x and V_y into the gate voltages V_cn and V_cp of the Gilbert tails (*Wideband dB-linear VGA for High-Speed Communications*, section 4.3.2, equations 4.17 to 4.19). M4 and M5 are pfet_g5v0d10v5 devices with their sources and n-well on the rail VREG and their gates on V_x and V_y. Their drain currents flow into the diode-connected nfet_g5v0d10v5 devices M6 (V_cn) and M7 (V_cp). With every device saturated, V_cpn = V_cn - V_cp = sqrt(K4,5/K6,7) V_yx. M6 and M7 are also the reference sides of the tail mirrors, so V_cn and V_cp set the overdrives of tails A and B.

The converter is drawn with the NEG in the cell ``neg_converter`` (``guide.rst``), M4 and M5 as one common-centroid pair and M6 and M7 as another, inside one guard ring.

=======  ==============  ============  ========  =======  ==========================
device   model           W of finger   L         fingers  drain, gate, source, body
=======  ==============  ============  ========  =======  ==========================
M4       pfet_g5v0d10v5  0.875 µm      20 µm     4        VCN, VX, VREG, VREG
M5       pfet_g5v0d10v5  0.875 µm      20 µm     4        VCP, VY, VREG, VREG
M6       nfet_g5v0d10v5  1.5 µm        12 µm     4        VCN, VCN, VSS, VSS
M7       nfet_g5v0d10v5  1.5 µm        12 µm     4        VCP, VCP, VSS, VSS
=======  ==============  ============  ========  =======  ==========================

The devices keep the W/L of the corner probe's attempt a5 (``neg_probe.rst``), 0.175 for M4 and M5 and 0.5 for M6 and M7, so the converter draws the same current and the corner probe's V_bias bands still hold. Their area comes from the mismatch run below. ``ConverterSizing`` in ``segdblin/blocks/converter.py`` holds the sizes.

Sizing by mismatch
------------------

The two Gilbert cells make the gain follow V_cpn squared, so the generator's share of the gain-law error is twice the dB error of V_cpn, the deviation of 40 log10 V_cpn from its least-squares line over the window. At the low-gain end V_cpn is only about 50 mV, and there an offset of a few millivolts between M6 and M7, or between M4 and M5, bends the curve (finding R13). The plan allows the generator at most 0.8 dB of this error in the worst of 40 seeds.

The bench ``segdblin.benches.negmismatch`` runs the NEG and the converter at tt, 27 °C and 3.3 V and sweeps V_ctrl over the window in 10 mV steps. The rail is the corner probe's: a replica of M3 at 1.5 µA on a 1.2 V core, followed by an ideal source, as in the review's run of R13. On the library's rail, a dc sweep of this circuit took about 70 s a run under signoff's HSPICE-compatible mode, against the 15 s that a sweep may take (R11), and the servo of the plan will set V_bias from replicas on that same rail, which trims out the rail's own offset. V_bias is held at 1.24 V, the corner probe's best at tt and 27 °C, standing in for that servo. The bias of ``bias.rst`` does not land V_bias in the band, and its own spread over 40 seeds (46 mV) is wider than the band, so it cannot stand in here. Every device of the generator and of the replica takes the kit's mismatch (section tt_mm) with a fixed seed, one ngspice run a seed. The bench prints ``gain_error_db``, ``error_db``, ``span_db``, ``cpn_low_mv``, ``cpn_high_mv`` and ``yx_gain_error_db``, the gain-law error that V_yx alone would give through an ideal converter.

``python -m segdblin.study.converter_mismatch`` (``make converter-study``) runs each sizing attempt with seeds 1 to 40 and once without mismatch, and then runs the corner probe of ``neg_probe.rst`` at five corners and three temperatures with the attempt's converter. The table is from its run on commit 3d3fa73, which took 427 s with four runs at a time. "ratio" is sqrt of the W/L of M4 over that of M6, and the last three columns come from the corner probe at the best V_bias of each of the 15 points.

=======  ==================  ==================  =====  ================  =========  ===================  =======  ===============  =================  ================
attempt  M4, M5 (µm, area)   M6, M7 (µm, area)   ratio  V_cpn lo, hi      σ at hi    gain-law error       over     V_cpn error      V_cpn hi           tail B at lo
                                                        (mV, nominal)     (mV)       mean, worst (dB)     0.8 dB   at corners (dB)  at corners (mV)    at corners (mV)
=======  ==================  ==================  =====  ================  =========  ===================  =======  ===============  =================  ================
c1       0.7/4 x1, 2.8       1/2 x1, 2.0         0.592  220.0, 48.0       9.00       0.779, 1.201         15       0.329            39.0               160 to 201
c2       0.42/9.6 x4, 16.1   0.5/4 x4, 8.0       0.592  229.7, 50.0       4.25       0.675, 0.969         7        0.326            41.1               170 to 206
c3       1.4/8 x4, 44.8      0.5/4 x4, 8.0       1.183  416.9, 96.0       4.52       0.798, 1.086         20       1.295            78.5               328 to 502
c4       0.7/8 x4, 22.4      0.5/4 x4, 8.0       0.837  309.4, 67.9       4.41       0.674, 0.936         4        0.639            56.2               241 to 296
c5       0.7/16 x4, 44.8     1/8 x4, 32.0        0.592  234.2, 51.0       2.28       0.633, 0.912         1        0.328            41.7               172 to 207
c6       0.875/20 x4, 70.0   1.5/12 x4, 72.0     0.592  228.0, 49.6       1.67       0.623, 0.896         1        0.334            40.3               164 to 199
=======  ==================  ==================  =====  ================  =========  ===================  =======  ===============  =================  ================

c1 is the probe's converter and misses in 15 of 40 seeds. Four fingers a device at the same W/L and more area (c2, c5, c6) bring σ of V_cpn at V_ctrl,hi from 9.00 to 1.67 mV, the mean error from 0.779 to 0.623 dB and the seeds over the limit from 15 to 1, while the nominal curve stays at 0.55 dB. c6 is the design. It puts M4 and M5 at the longest length of their model bin (20 µm), where their area at this W/L is largest, and M6 and M7, whose offset reaches V_cpn unscaled, at 36 times the area of c1.

The seed that c5 and c6 still miss is one where V_yx alone gives 0.846 dB, in every attempt alike, so no converter can hold it. That error comes from the NEG's own M1 to M3, at 2.9 to 5.8 µm² each. Sizing the NEG by the same run changes the rail's replica, the bias's MB and the servo's replicas, which copy its devices, and is not done here. ``tests/test_negmismatch.py`` holds the design to 0.8 dB over these 40 seeds as a listed miss (``segdblin:miss:generator_mismatch``).

In sign-off the row ``neg_mismatch_error`` runs the same bench on the extracted ``neg_converter`` with signoff's 40 seeds at tt and bounds every sample at 0.8 dB. The extracted netlist draws its random numbers in another order than the schematic, so its seeds are other samples than those of the table. In ``signoff sim signoff/dblin_vga.toml negmismatch --corner tt --samples 40`` on commit 3d3fa73 the row was met, with 0.521 to 0.727 dB and 0.555 to 0.741 dB from V_yx alone. An earlier form of the bench on the library's rail, in the sign-off run on commit fb74cba, missed in one of 40 seeds with 0.873 dB, 0.823 dB of it from V_yx alone. The row therefore holds for these draws with 0.07 dB to spare, and the NEG's mismatch decides whether it holds for others (R13).

V_cpn at the low-gain end
-------------------------

The plan asks for at least 100 mV of V_cpn at V_ctrl,hi at every corner (row ``neg_probe_cpn_high``), so that an offset of a few millivolts costs little there. The drawn converter gives 40.6 to 52.9 mV at the worst temperature of each corner. Three ratios were tried: c1, c2, c5 and c6 keep the ratio of the probe, c4 raises sqrt(K4,5/K6,7) by 1.41 and c3 doubles it. V_cpn at V_ctrl,hi rises in proportion, to 56.2 and 78.5 mV at the worst corner, but the corner probe's worst V_cpn error rises from 0.334 to 0.639 and 1.295 dB, c4 misses 1 and c3 5 of the 15 points, and the nominal gain-law error at tt rises from 0.55 to 0.60 and 0.82 dB.

The cause is M4's headroom at V_ctrl,lo. There M1 is in triode and V_x sits near VSS (0.166 V at tt and 27 °C), so M4 has about 1.27 V of overdrive, and its drain, V_cn, may rise only to V_x + \|V_tp\| before it leaves saturation. A larger ratio lifts V_cn and V_cp by the ratio times the overdrive of the NEG's M3, so V_cn crosses that limit. At tt, 27 °C and V_ctrl,lo the margin V_SD - V_DSsat of M4 (ngspice's vdsat) is +0.12 V at c6, -0.04 V at c4 and -0.22 V at c3 (an operating point of each attempt's converter on the probe's ideal rail at V_bias 1.24 V, run on commit fb74cba). M4 then compresses V_cpn at the high-gain end, which bends the curve. Scaled from c3, 100 mV at every corner needs about 2.5 times c1's ratio, far past that limit. A larger V_cpn at the low-gain end therefore needs a different converter or NEG, for example a lower level for V_cn and V_cp or a NEG whose V_x does not fall to VSS, and none was tried. The row stays on the pending list with the best figure of the design.

The same level sets the tails' overdrives. Tail B has 164 to 199 mV of overdrive at V_ctrl,lo in the probe with c6, above the 0.1 to 0.15 V of the plan (R12), and a smaller ratio would lower it together with V_cpn.

Symmetry of the curve on the bias
---------------------------------

The best V_bias makes the curve of V_yx symmetric in dB about the window centre (finding R15). ``python -m segdblin.study.bias_landing`` runs the bias, the rail, the NEG and the drawn converter at 45 points and prints the symmetry figure, 20 log10 (V_yx,lo / V_yx,mid) - 20 log10 (V_yx,mid / V_yx,hi) with V_yx,mid at 1.805 V, beside the V_bias that the bias delivers and the band of V_bias that meets the generator's budget (``bias.rst``). Its run on commit fb74cba took 570 s with two corners at a time. The table gives each corner and temperature at 3.3 V, with the symmetry figure's range over 3.0, 3.3 and 3.6 V. "outside" is the distance from V_bias to the nearer end of the band.

======  ===  ==========  ==============  ============  =================  ==========
corner  °C   V_bias (V)  band (V)        outside (mV)  symmetry (dB)      error (dB)
======  ===  ==========  ==============  ============  =================  ==========
tt      -40  1.275       1.315 to 1.335  40            -1.59              0.609
tt      27   1.216       1.216 to 1.246  0             -0.52 to -0.41     0.368
tt      125  1.113       1.073 to 1.093  20            +0.65 to +0.80     0.454
ss      -40  1.307       1.367 to 1.397  60            -2.00 to -1.97     0.640
ss      27   1.246       1.266 to 1.296  20            -1.16 to -1.08     0.489
ss      125  1.142       1.122 to 1.162  0             -0.00 to +0.13     0.281
ff      -40  1.243       1.263 to 1.283  20            -1.04 to -1.02     0.532
ff      27   1.185       1.165 to 1.185  0             +0.17 to +0.30     0.374
ff      125  1.083       1.023 to 1.033  50            +1.22 to +1.36     0.585
sf      -40  1.213       1.203 to 1.213  0             +0.06 to +0.20     0.385
sf      27   1.149       1.109 to 1.109  40            +1.05 to +1.21     0.601
sf      125  1.045       none            no band       +1.80 to +1.93     0.697
fs      -40  1.324       1.444 to 1.474  120           -2.67 to -2.50     0.853
fs      27   1.276       1.336 to 1.376  60            -1.86 to -1.83     0.622
fs      125  1.176       1.186 to 1.236  10            -0.85 to -0.76     0.431
======  ===  ==========  ==============  ============  =================  ==========

V_bias lies inside the band at 11 of the 45 points, as with the probe's converter, and the symmetry figure runs from -2.67 dB (fs, -40 °C, 3.0 V, 120 mV below the band) to +1.93 dB (sf, 125 °C, 3.0 V, where no V_bias of the sweep meets the budget). Where V_bias lies inside the band the figure is within 0.52 dB. At sf and 125 °C the band is missing at 3.0 and 3.3 V and is one 10 mV step wide at 3.6 V, 90 mV below the delivered V_bias. The error at the delivered V_bias reaches 0.882 dB, against the 0.35 dB that the budget leaves V_cpn, so the bias of ``bias.rst`` cannot set V_bias alone, and the three-replica servo of the plan is still needed (R15, R18, R19).

Corners on the drawn cell
-------------------------

The rows ``neg_probe_error``, ``neg_probe_span`` and ``neg_probe_missed`` run the corner probe of ``neg_probe.rst`` on the extracted ``neg_converter`` at every corner, with the best ideal V_bias at -40, 27 and 125 °C, and all three are met. The bench also prints V_cpn at V_ctrl,hi and the overdrives of both tails at both window ends, read from copies of M6 and M7 at V_cn and V_cp. The table gives the worst temperature of each corner from the sign-off run on commit fb74cba. The tails' columns give the least overdrive over the three temperatures.

======  ==========  =========  ================  =====================  =====================  =====================  =====================
corner  error (dB)  span (dB)  V_cpn hi (mV)     tail A at lo (mV)      tail B at lo (mV)      tail A at hi (mV)      tail B at hi (mV)
======  ==========  =========  ================  =====================  =====================  =====================  =====================
tt      0.312       12.365     46.5              408                    180 to 196             285                    229
ss      0.305       12.293     48.3              410                    173 to 192             291                    233
ff      0.338       12.544     44.6              406                    185 to 194             272                    219
sf      0.322       12.668     40.6              396                    192 to 199             267                    218
fs      0.348       12.076     52.9              417                    162 to 186             302                    240
======  ==========  =========  ================  =====================  =====================  =====================  =====================

The worst error is 0.348 dB (fs, -40 °C), against 0.344 dB on the earlier ``neg`` with the probe's converter, and the least span 12.076 dB (fs, 125 °C), 0.076 dB above its row. Both tails conduct with at least 162 mV of overdrive at every corner, temperature and window end. By ngspice's V_DSAT, M4 leaves saturation at V_ctrl,lo at fs, by up to 60 mV at 125 °C, in the tracking step of ``study.rst``, which is where the curve of fs bends most.

The bias's rows on the drawn cell
---------------------------------

The rows of ``bias.rst`` run the bias, the rail and the drawn ``neg_converter`` on their extracted netlists. The error row now holds V_cpn to 0.35 dB, the share that the plan's budget leaves the NEG and converter at the V_bias that the bias delivers (R16). In the sign-off run on commit fb74cba the span is at least 12.168 dB (sf, 125 °C, 3.6 V), the bias draws at most 19.2 µA and starts up within the ramp. The error is 0.285 to 0.895 dB (fs, -40 °C, 3.0 V) and misses 0.35 dB at 41 of 45 points, because V_bias lands outside the band (previous section), so the row stays on the pending list until the servo sets V_bias.

