Sizing study
============

The sizing study repeats the analysis of *Wideband dB-linear VGA for High-Speed Communications* on this kit's thick-oxide devices and on the project's own NEG. Each step prints its result beside the thesis's value. The thesis's values are a comparison only, and nothing in the study is tuned to match them. The first two steps exist, the triode fit of section 3.3.1 and the dual-Taylor x ranges of section 4.2. The third step, the tracking of V_cpn against V_yx, comes with the converter.

You run both steps with::

    make study

It writes its decks, tables and logs into ``build/study/triode/`` and ``build/study/dual_taylor/``, with a ``summary.txt`` in each, and takes about 16 s. The triode fit's figures below are from a run of ``python -m segdblin.study.triode_fit`` on commit f6511df, and the dual-Taylor figures are from ``make study`` on commit ec20f03. Every figure is at tt and 27 °C.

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

What the study does not cover
-----------------------------

Both steps run at tt and 27 °C only. The fit uses one size of each device, and the NEG's ranges hold for the bench's fixed rail and V_bias, so they move with the bias that the block will deliver. No step of the study gates sign-off. The thesis's own figures are compared, never used as inputs beyond the coefficients of Table III and the shifts of section 4.2.2.
