Sizing study
============

The sizing study repeats the analysis of *Wideband dB-linear VGA for High-Speed Communications* on this kit's thick-oxide devices and on the project's own NEG. The first two steps print their results beside the thesis's values. The thesis's values are a comparison only, and nothing in the study is tuned to match them. It has three steps, the triode fit of section 3.3.1, the dual-Taylor x ranges of section 4.2 and the tracking of V_cpn against V_yx of section 4.3.2.

You run all three steps with::

    make study

It writes its decks, tables and logs into ``build/study/triode/``, ``build/study/dual_taylor/`` and ``build/study/tracking/``, with a ``summary.txt`` in each. It runs at most two ngspice processes at a time. On two cores of this machine two runs of ``make study`` on commit 71fd94b took 22 and 23 s, and the tracking step alone took 13 to 14 s, most of it in loading the model library, about 4 s for each of its five decks. While other work shared the machine, runs on commit 8ab9d64 took up to 37 s. The triode fit's figures below are from a run of ``python -m segdblin.study.triode_fit`` on commit f6511df, the dual-Taylor figures are from ``make study`` on commit ec20f03, and the tracking figures are from ``python -m segdblin.study.tracking --out build/study/tracking`` on commit 02d390c. The first two steps are at tt and 27 °C.

Triode fit
----------

Equation 3.17 of the thesis models a device in triode with mobility degradation:

    i_D = αK (V_GS - V_TH) V_DS / (1 + θ (V_GS - V_TH))

α appears only in the product αK, so K is fixed first and is never fitted (design review, R9). K is u0 ε_ox / t_ox × W_eff / L_eff from the device's bin of the model card, with u0 at its length and width terms (``segdblin.modelcard``). ``segdblin.study.triode_fit`` sweeps one device of each kind at the size of M1 of the NEG (W 2 µm, L 1.45 µm, one finger), with source and body on ground. V_DS runs from 5 to 25 mV in 5 mV steps and V_GS from 0.8 to 3.3 V in 50 mV steps. Only points with at least 0.5 V of overdrive by the threshold that ngspice reports are fitted, so V_DS is at most 1/20 of that overdrive and the V_DS²/2 term that equation 3.17 leaves out stays below 2.5 %.

The study prints two fits of each device on these same points. The first takes V_TH as the threshold that ngspice reports at each point and fits θ and α. Rearranged, K (V_GS - V_TH) V_DS / i_D = 1/α + (θ/α)(V_GS - V_TH) is a straight line in the overdrive, so this fit is a linear least-squares fit. The second fits one constant V_TH for the device as a third parameter, with K still fixed from the card. It minimizes the same residual, K (V_GS - V_TH) V_DS / i_D - 1/α - (θ/α)(V_GS - V_TH), so the two fits differ only in the threshold. The search (``scipy.optimize.least_squares``, trust-region reflective) starts from ngspice's threshold averaged over the kept points and from the straight line at that threshold, and it is bounded to 200 evaluations of the residual. With one V_TH the rearranged equation depends on V_GS alone through three unknowns, so the second fit needs kept points at four values of V_GS or more. A search that stops on its count, a non-finite result, a non-positive α or a fitted V_TH at or above the lowest kept V_GS raises ``FitError``, as do too few points and a non-finite value in the sweep.

The first table gives the fit with ngspice's threshold. The nfet is fitted over V_GS from 1.35 to 3.3 V (200 points) and the pfet from 1.50 to 3.3 V (185 points).

==============  ========  ======  ===================  ==========  ===========  =====================  ===================
device          θ (1/V)   α       V_TH (V)             K (µA/V²)   model bin    overdrive fitted (V)   largest difference
==============  ========  ======  ===================  ==========  ===========  =====================  ===================
nfet_g5v0d10v5  0.099     0.921   0.8087 to 0.8088     185.9       39           0.541 to 2.491         +3.63 %
pfet_g5v0d10v5  0.159     0.705   0.9634 to 0.9635     81.0        32           0.537 to 2.337         +2.15 %
thesis          0.54      0.75
==============  ========  ======  ===================  ==========  ===========  =====================  ===================

The second table gives the fit with V_TH as a third parameter, on the same points and with the same K. The overdrive is taken from the fitted V_TH.

==============  ========  ======  ===========  ===============  =====================  ===================  ===========
device          θ (1/V)   α       V_TH (V)     V_GS fitted (V)  overdrive fitted (V)   largest difference   evaluations
==============  ========  ======  ===========  ===============  =====================  ===================  ===========
nfet_g5v0d10v5  0.145     1.014   0.863        1.35 to 3.30     0.487 to 2.437         -1.71 %              3
pfet_g5v0d10v5  0.185     0.739   0.989        1.50 to 3.30     0.511 to 2.311         -1.20 %              3
thesis          0.54      0.75
==============  ========  ======  ===========  ===============  =====================  ===================  ===========

With ngspice's threshold the largest difference of the fitted equation from the sweep is at the lowest overdrive and the highest V_DS of each device (V_GS 1.35 V for the nfet and 1.50 V for the pfet, V_DS 25 mV), where the V_DS²/2 term is largest. With the fitted threshold it is at the same V_GS but at the lowest V_DS (5 mV), and it is about half as large. By the fitted threshold the nfet's lowest overdrive is 0.487 V, so there V_DS reaches 1/19.5 of the overdrive instead of 1/20.

θ moves with the definition of the threshold. The nfet's fitted V_TH is 54 mV above the threshold that ngspice reports, and θ rises from 0.099 to 0.145 /V, by about half, while α rises from 0.921 to 1.014. The pfet's fitted V_TH is 26 mV above ngspice's, and θ rises from 0.159 to 0.185 /V, by about a sixth, while α rises from 0.705 to 0.739. Use each pair of θ and α only with the threshold it was fitted with.

The NEG's design uses the threshold that ngspice reports. Its sizing and its bias tables read V_bias against the threshold that ngspice reports for M1 at its size (*NEG and converter corner probe*, sections Results and What the bias must deliver), so the first table is the one to use with the design. The second table shows how much of θ depends on that choice.

With either threshold θ is 2.9 to 5.5 times smaller than the thesis's. The thesis fitted a 65 nm device, whose oxide is several times thinner than the 11.6 nm of nfet_g5v0d10v5, so the same overdrive gives a much stronger vertical field there. α takes up what the simple K leaves out, such as the inversion charge centroid and the series resistance.

``tests/test_triode_fit.py`` recovers θ and α from synthetic sweeps that follow equation 3.17 exactly, and checks that a point just below 0.5 V of overdrive is left out by both fits. The fit with V_TH recovers θ, α and V_TH within 1e-6 from two synthetic sweeps (θ 0.15 /V, α 1.03, V_TH 0.86 V and θ 0.5 /V, α 0.7, V_TH 1.0 V), each with a reported threshold 50 mV below the true one. On the first of these the fit with ngspice's threshold must give the straight line at exactly the reported 0.81 V (θ 0.107 /V, α 0.943), so a fit that used the other threshold fails. With the reported threshold equal to the true one the two fits agree. The fit with V_TH is refused with kept points at three values of V_GS and accepted at four, accepted with the evaluations it used and refused with one fewer, and refused when the true V_TH is 0.851 V against a lowest kept V_GS of 0.85 V but not at 0.849 V. Both fits report the larger of two unequal differences in either order. A sweep with no kept points, a K of zero, a non-finite current, a negative 1/α, a non-finite search result and a θ that puts the pole of equation 3.17 on a kept point are each refused. The test computes K of both devices from the card values above (u0, toxe, W_eff and L_eff) and compares it with the fit's K within 0.2 %. At V_GS 2.0 V and V_DS 10 mV it compares equation 3.17, with each fit's θ, α and V_TH, with the swept current within 3 %. A missing ngspice, a run that fails, a log without its end line and a garbled or missing table each fail.

Dual-Taylor x ranges
--------------------

Table III of the thesis gives the normalized coefficients of two functions G_n(x) = A_n + B_n x + C_n sqrt(D_n + E_n x + F_n x²) that approximate e^-x, G_1 concave and G_2 convex in dB. The composite curve takes G_1 shifted left by ΔX_1 below x = 0 and G_2 shifted right by ΔX_2 from x = 0 up. Each shifted piece is moved vertically so that it is 1 (0 dB) at x = 0. With the thesis's shifts those vertical moves come out as 4.117 and 4.328 dB at 5.5 % and as 7.257 and 6.807 dB at 1 dB, exactly the ΔY values of section 4.2.2, which shows that ΔY is the move in dB that brings each piece back to 0 dB at x = 0.

The x range is the stretch around x = 0 where the composite stays within the error limit of an ideal exponential through x = 0. Because the thesis lets the slope of that ideal rotate with the error limit, ``segdblin.study.dual_taylor`` tries 1001 slopes from 0.5 to 1.5 and keeps the widest range. An edge lies where the error crosses the limit, found by linear interpolation between samples 0.0005 apart. The error is the ratio to the ideal minus one for the 5.5 % limit and the ratio in dB for the 1 dB limit.

=====  ===========  =======  ======  =====  ===========  ============  ================
limit  shifts       x range  from    to     ideal        thesis range  thesis from, to
=====  ===========  =======  ======  =====  ===========  ============  ================
5.5 %  0.42, 0.44   2.270    -1.151  1.114  e^(-1.002x)  2.27          -1.15, 1.12
1 dB   0.72, 0.67   3.519    -1.840  1.675  e^(-1.001x)  3.53          -1.85, 1.67
=====  ===========  =======  ======  =====  ===========  ============  ================

The shifts place the pieces so that the error just touches the limit inside the range, so the range is sensitive to the slope of the ideal. At 5.5 % with the slope held at exactly 1 the range ends at -0.395 instead of -1.151 (``test_a_slope_of_one_cuts_the_low_side``).

The same search runs on the NEG's own curve. ``benches/neg.sp`` holds the rail at 2.380 V and V_bias at 1.24 V and prints V_yx from V_ctrl 0.6 to 3.0 V in 5 mV steps. The curve has no point where two pieces meet, so every one of the 481 points is tried as the point where the ideal touches the curve, and the slopes run from 0.5 to 1.5 times the curve's least-squares slope. The x range is the ideal's slope times the width in volts, which is the range of the ideal's exponent, as in the thesis's normalized x.

=====  =================  =======  ==========================  ===========  ================
limit  V_ctrl range (V)   x range  gain range of the ideal     ideal slope  touches at (V)
=====  =================  =======  ==========================  ===========  ================
5.5 %  1.119 to 2.444     2.283    19.8 dB                     14.97 dB/V   1.250
1 dB   0.774 to 2.755     3.059    26.6 dB                     13.41 dB/V   1.810
=====  =================  =======  ==========================  ===========  ================

At 5.5 % the NEG's range matches the thesis's. At 1 dB it is about 13 % narrower. The control window of ``dblin_vga``, 1.38 to 2.23 V, uses 13.36 dB of V_yx with 0.276 dB of error (the bench's own figures), well inside both ranges.

``tests/test_dual_taylor.py`` recomputes both ΔY values of the 5.5 % row by hand, holds the recomputed ranges within 0.02 of the thesis's, and evaluates the composite at each found edge to show the error there is the limit. An exact exponential gives the whole sampled range. A curve whose error steps to 1.001 times the limit at x = 0.5 or -0.5, above or below the ideal, is cut there, and one at 0.999 times is not. The largest error and the widest of several slopes or ranges are each picked correctly in both orders. On the NEG's curve the error at each found edge, from the table by interpolation, is the limit within 1 %. A curve of unequal length, a non-finite or non-positive value, an x that does not increase, a missing reference, no slopes and a limit out of range are refused, as are a missing, doubled or garbled printed table.

Tracking of V_cpn
-----------------

Section 4.3.2 of the thesis gives the converter's output as V_cpn = V_cn - V_cp = sqrt(K4,5/K6,7) V_yx. With every device saturated, M4 sets the current of the diode M6 from its V_SG of VREG - V_x, so V_cn = V_TH6 + sqrt(K4/K6) (VREG - V_x - V_TH4), with V_TH4 the magnitude of the threshold of M4. M5 and M7 give V_cp from V_y in the same way. With M4 matched to M5 and M6 matched to M7 the thresholds cancel in the difference. The study refuses a converter whose pairs are not matched.

``segdblin.study.tracking`` runs the library's ``neg`` and ``converter``, the converter at ``ConverterSizing()`` as it stands when the study runs, on the ideal rail follower of attempt a5 of the corner probe at VDD = 3.3 V. V_bias at each corner and temperature is the probe's best bias, ``BEST_BIAS`` (*NEG and converter corner probe*, section Results). One deck a corner (tt, ss, ff, sf and fs) loads its section of the model library and loops over -40, 27 and 125 °C. At each temperature it sweeps V_ctrl over the window, 1.38 to 2.23 V in 10 mV steps. It then sweeps V_GS of one pfet and one nfet of the converter, with all their fingers, each as a diode off the circuit, from 0.3 to 3.0 V in 5 mV steps. The five decks run two at a time.

At each corner and temperature the study reports the largest deviation of V_cpn from sqrt(K4,5/K6,7) V_yx over the window in mV, the largest 20 log10 (V_cpn / (sqrt(K4,5/K6,7) V_yx)) in dB, the V_ctrl where each falls, and V_cpn/V_yx at both ends of the window. It also reports the least saturation margin of M4 and M5, V_DS - V_DSAT as ngspice reports them. No figure of this step is held to a limit. The command exits with 1 when a run, a table or the hand check below fails, and with 0 otherwise.

K of each device is taken as in the triode fit, u0 ε_ox / t_ox × W_eff / L_eff from the device's bin of the tt model card, per finger times the fingers. The study prints the card values it used.

======  ==============  ===============  =======  =========  ==========
device  model           W/L of a finger  fingers  model bin  K (µA/V²)
======  ==============  ===============  =======  =========  ==========
M4, M5  pfet_g5v0d10v5  0.875/20 µm      4        36         9.34
M6, M7  nfet_g5v0d10v5  1.5/12 µm        4        36         57.85
======  ==============  ===============  =======  =========  ==========

This gives sqrt(K4,5/K6,7) = 0.4018. The card is the tt card at its nominal temperature, and K has no corner or temperature term, so the same 0.4018 is used at every corner and temperature. What a corner or a temperature does to the mobility of either device therefore shows up as deviation in the figures against the card. To tell it apart, the study also fits the square law to each device's sweep at the corner and temperature (``square_law_fit`` of ``segdblin.handcalc``), over the currents within a factor of 2 of the mean current of the two branches over the window. This swept K is twice the squared slope of sqrt(I) against V_GS, the K that sets the slope of V_cn against the V_SG of M4. The table gives the deviation against both ratios.

======  =========  ==========  ==============  ==============  ======  ======  ===========  ===========  ===========  ==============  ==============
corner  temp (°C)  V_bias (V)  dev., card      dev., card      ratio   ratio   K4,5 swept   K6,7 swept   sqrt ratio,  dev., swept     margin of M4
                               (mV)            (dB) at V_ctrl  lo      hi      (µA/V²)      (µA/V²)      swept        (dB) at V_ctrl  (mV)
======  =========  ==========  ==============  ==============  ======  ======  ===========  ===========  ===========  ==============  ==============
tt      -40        1.32        -60.9           -2.069 at 1.54  0.3173  0.3206  5.94         58.93        0.3175       +0.084 at 2.23  136
tt      27         1.24        -47.5           -1.653 at 1.49  0.3326  0.3373  4.32         38.86        0.3334       +0.100 at 2.23  119
tt      125        1.12        -28.3           -1.007 at 1.42  0.3579  0.3676  3.08         23.76        0.3600       +0.183 at 2.23  110
ss      -40        1.36        -66.9           -2.191 at 1.59  0.3133  0.3155  5.56         56.80        0.3127       +0.077 at 2.23  137
ss      27         1.28        -52.8           -1.771 at 1.54  0.3285  0.3321  4.05         37.46        0.3286       +0.091 at 2.23  117
ss      125        1.16        -32.7           -1.121 at 1.47  0.3535  0.3616  2.89         22.94        0.3547       +0.168 at 2.23  104
ff      -40        1.28        -55.3           -1.952 at 1.49  0.3213  0.3255  6.34         61.06        0.3221       +0.090 at 2.23  137
ff      27         1.20        -42.6           -1.540 at 1.44  0.3367  0.3424  4.60         40.24        0.3383       +0.106 at 2.23  122
ff      125        1.07        -24.1           -0.884 at 1.38  0.3630  0.3755  3.29         24.52        0.3662       +0.219 at 2.23  122
sf      -40        1.22        -57.1           -2.144 at 1.45  0.3141  0.3188  5.86         58.98        0.3152       +0.099 at 2.23  305
sf      27         1.14        -45.0           -1.722 at 1.42  0.3296  0.3359  4.27         38.89        0.3314       +0.116 at 2.23  294
sf      125        1.02        -27.3           -1.062 at 1.38  0.3556  0.3677  3.06         23.72        0.3590       +0.208 at 2.23  295
fs      -40        1.43        -65.6           -2.017 at 1.54  0.3192  0.3219  6.02         58.91        0.3197       +0.060 at 2.23  -26
fs      27         1.34        -51.4           -1.615 at 1.45  0.3338  0.3390  4.38         38.80        0.3359       +0.079 at 2.23  -47
fs      125        1.21        -30.8           -0.995 at 1.38  0.3584  0.3695  3.11         23.69        0.3624       +0.168 at 2.23  -60
======  =========  ==========  ==============  ==============  ======  ======  ===========  ===========  ===========  ==============  ==============

"dev., card" is the largest deviation against the card's ratio, in mV and in dB with the V_ctrl where it falls. The deviation in mV is largest at V_ctrl,lo at every point. "ratio lo" and "ratio hi" are V_cpn/V_yx at the ends of the window. "dev., swept" is the largest deviation in dB against the swept ratio, and the margin of M4 is its least V_DS - V_DSAT over the window, at V_ctrl,lo at every point. The least margin of M5 is larger than that of M4 at every point.

V_cpn lies below the card's sqrt(K4,5/K6,7) V_yx at every point. The largest deviation is -66.9 mV and -2.191 dB, both at ss and -40 °C, and the smallest is -24.1 mV and -0.884 dB, both at ff and 125 °C. V_cpn/V_yx is 0.313 to 0.376 against the card's 0.4018, and it rises with temperature at every corner. The swept ratio follows it, from 0.313 to 0.366, and V_cpn stays within 0.219 dB of the swept ratio times V_yx at every point. The gap to the card is therefore a gap in K, not in the converter's law. At tt and 27 °C the swept K is 46 % of the card's for M4 and M5 and 67 % for M6 and M7. The card's K leaves out α and the mobility degradation θ of equation 3.17, and the triode fit already finds α smaller for the pfet. A ratio that holds over the whole window shifts 20 log10 V_cpn by a constant, which moves the gain of the Gilbert cells and not their dB-linear law.

M4 leaves saturation at fs at V_ctrl,lo at every temperature, with V_DS - V_DSAT of -26, -47 and -60 mV at -40, 27 and 125 °C. At fs the deviation against the swept ratio still stays within 0.168 dB. At the other corners the least margin is 104 mV (ss, 125 °C).

The hand check is at tt, 27 °C and V_ctrl = 1.38 V. V_cn and V_cp follow from the square law, V = V_TH + sqrt(2 I / K), which is V_TH + sqrt(I / K') with K' = K/2. I is the sum of the diode's finger currents at the operating point, and V_TH is the threshold that ngspice reports there for its first finger. K of each diode is fitted to the nfet's sweep at the same temperature, through the threshold that ngspice reports at each point of the sweep (``square_law_k``), over the currents within a factor of 2 of that diode's own current. Both voltages must agree with ngspice within 1 %.

=========  ==========  ========  ==========  ========  ===========  ==========
diode      I (µA)      V_TH (V)  K (µA/V²)   hand (V)  ngspice (V)  difference
=========  ==========  ========  ==========  ========  ===========  ==========
M6 (V_cn)  3.8505      0.7990    43.64       1.21912   1.21676      -0.19 %
M7 (V_cp)  0.9220      0.7990    49.69       0.99165   0.98876      -0.29 %
=========  ==========  ========  ==========  ========  ===========  ==========

With the card's K of 57.85 µA/V² the square law puts V_cn at 1.1639 V and V_cp at 0.9776 V, 52.9 and 11.2 mV below ngspice, so the check takes K from the sweep. In ``test_the_hand_check_at_tt`` a K doubled moves the hand figures away from ngspice by 11.0 % (V_cn) and 5.7 % (V_cp), a K halved by 12.7 % and 7.7 %, and V_cn and V_cp swapped differ by 18.9 % and 22.7 %, each at least four times the tolerance (the test holds that).

``tests/test_tracking.py`` checks the measure on made-up curves. V_cpn exactly 0.4 V_yx has no deviation, and a bump of 3 mV is found at its V_ctrl. Of two unequal bumps the larger is reported in either order, in volts and in dB, and a bump of 4 mV on 240 mV wins in volts while one of 3 mV on 48 mV wins in dB. A curve of unequal length, with a non-finite value, a V_ctrl that does not rise, a V_yx or V_cpn at or below zero or fewer than 2 points is refused, as is a ratio that is not a positive number. The least margin and the worst of several points are picked in either order. A margin of -1 µV counts as out of saturation, and 0 and +1 µV as saturated. A simulated V_cn or V_cp at 1.0101 or 0.9899 times its hand figure is refused, and 1.0099 and 0.9901 pass. ``square_law_k`` recovers K from an exact square law with a drifting threshold. One run of tt at 27 °C gives the hand check. A window table that is missing, garbled, short, doubled, with a wrong header, a non-finite value or a negative finger current fails, as do a V_ctrl or a V_bias 2 µV off the deck (0.5 µV passes), a sweep off its grid, a missing ngspice, a run with a device that the kit lacks, a missing kit and a converter with a finger missing from its netlist.

What the study does not cover
-----------------------------

The first two steps run at tt and 27 °C only. The fit uses one size of each device, and the NEG's ranges hold for the bench's fixed rail and V_bias, so they move with the bias that the block will deliver. The tracking runs on the corner probe's ideal rail follower and best V_bias, not on the rail and the bias circuit, at VDD = 3.3 V only and without mismatch. No step of the study gates sign-off. The thesis's own figures are compared, never used as inputs beyond the coefficients of Table III and the shifts of section 4.2.2.
