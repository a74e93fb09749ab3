Design review findings
======================

The plan of ``dblin_vga`` went through a design review before any design work, and every finding changed the plan. R1 to R12 come from that review, R13 from the first review of landed work, R14 to R20 from the second, which the plan now also holds, R21 to R23 from the third, and R24 to R28 from a review of the plan's servo and reference. This table keeps each finding with the test or run that shows it closed. A finding stays on the pending list (``segdblin:review:R<n>``) until that test or run exists and passes. The second table holds the cases of a later review of the plan, which was made by reading only.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 22 22 9 22 20

   * - id
     - finding and failing case
     - fix
     - severity
     - test or run that covers it
     - state
   * - R1
     - A rail held against VSS leaves the PMOS threshold in the gain law. At fs and 125 °C, V_reg - \|V_thp\| rises by 0.25 to 0.3 V, about as much as the supply step that moved the span from 25.6 to 18.5 dB in the planning probe. At sf and -40 °C it falls by 0.2 V.
     - V_reg is a core voltage plus the V_SG of a pfet_g5v0d10v5 diode matched to M3, and M3 to M5 sit in an n-well tied to V_reg.
     - blocks span and error
     - ``tests/test_build.py::test_neg_topology`` (M3's well on VREG); a schematic probe of the NEG and converter at fs, 125 °C and sf, -40 °C at 3.0 and 3.6 V on the real rail; the gain bench at every corner
     - M3's well is tied to VREG in ``neg``. ``python -m segdblin.study.neg_corners --rail`` ran the probe on the library's rail at every corner and temperature at 3.0, 3.3 and 3.6 V (commit b49149b, ``doc/rail.rst``). All 45 points meet the generator's budget, and every V_bias band is within one 10 mV step of the ideal follower's. With the bias in place of the ideal core voltage, reference current and V_bias, the span stays at 12.16 dB or more at all 45 points, but the error reaches 0.889 dB, because V_bias lands outside the band at 34 of them (``python -m segdblin.study.bias_landing`` on commit 065ab38, ``doc/bias.rst``). The gain bench runs at every corner, temperature and supply on the block's schematic, and at its 11 points of V_ctrl it misses the error row at 6 of 45 points, at fs, -40 °C (up to 1.458 dB) and sf, 125 °C (up to 1.113 dB), where V_bias lands outside the band (``signoff sim signoff/dblin_vga.toml gain --samples 0`` on the netlist of commit 6c574f5, *Gilbert cells and the block*, section Results at 45 points). Read in 5 mV steps of V_ctrl, the row also misses at ff and fs at 125 °C and at fs and sf at 27 °C. The bench has not run on the extracted block, which is not laid out.
   * - R2
     - A native follower cannot hold the rail at 3.0 V when cold. nfet_03v3_nvt with its body on VSS has 0.35 to 0.46 V of threshold at 2.4 V of source voltage, so at fs or ss, -40 °C and 3.0 V its gate would need 2.9 to 3.08 V.
     - The rail is a regulator with a pfet_g5v0d10v5 pass device and an error amplifier, and V_reg stays at or below 2.6 V at every corner.
     - blocks span and error at 3.0 V
     - a rail bench at ss and fs, -40 °C, 3.0 V that prints the dropout margin; the startup row
     - met: the rail is a pfet_g5v0d10v5 pass regulator (``doc/rail.rst``). The rows ``rail_dropout`` (at least 100 mV of margin at 3.0 V and -40 °C), ``rail_level`` (V_reg at most 2.6 V at 45 points), ``rail_line``, ``rail_startup`` and ``rail_overshoot`` run on the extracted ``rail`` and ``neg`` at every corner and passed in the sign-off run of 6901531, with 290.2 mV of margin at sf and V_reg at most 2.561 V. The block's own start-up row waits for the bias and the step bench.
   * - R3
     - The library's n-well spacing was not the rule that sign-off applies. The KLayout deck checks 1.27 µm (nwell.2a), but Magic's full rules apply 2.0 µm (nwell.8) to a well holding thick-oxide diffusion, so a layout at 1.5 µm passes the library and fails sign-off.
     - The rule table takes the stricter value of both decks and cites both rule names.
     - blocks drc
     - ``tests/test_tech.py``: every cited value is read back from the kit's decks, each rule is the stricter of its cites, and ``test_well_spacing_is_magics_nwell8``; the drc check of every cell in ``signoff/dblin_vga.toml``; later the well-spacing fault
     - closed for the rule table; the well-spacing fault comes with the block's wells
   * - R4
     - A ring check that only proves the rings it finds are closed finds nothing wrong when the ring around a pair is deleted, and LVS still passes because the body reaches VSS through the substrate.
     - The primitives declare which devices need a ring, and the check fails on a ring that is missing, open or not enclosing its devices.
     - blocks the fault list
     - own tests of the ring check (missing, open, gap just past the limit, not enclosing, garbled input); the ring-removed fault
     - met: ``tests/test_ringcheck.py`` covers each case and passes, ``make rings`` passes on every ringed sample, and the fault ``ring_removed`` fails the check with ``missing: no p-tap``. What the finding says of LVS holds only inside a block; R14 records which checks see a removed or opened ring in a sample cell.
   * - R5
     - An opened Gilbert gate voids the run instead of moving the gain, because the thick-oxide models have no gate leakage and the operating point becomes singular.
     - Every simulation carries ``rshunt = 1e12``, so a floating gate settles at VSS. The gate to open is chosen by a simulation that shows the gain leaving the table.
     - blocks the fault list
     - ``[spice]`` options of ``signoff/dblin_vga.toml``; the simulation of the opened gate; both fault entries
     - ``rshunt`` is set. The simulation and the faults are not built yet.
   * - R6
     - Common-mode feedback compensated at the output cannot be both stable and fast. Cell 2's loop needs about 1.03 mS, which puts its unity-gain frequency near 250 MHz against sense and amplifier poles at 106 and 120 to 150 MHz. The gain bench never excites the loop.
     - The dominant pole of each loop sits at the load-gate node (3 to 5 pF of MiM), and a step bench measures every loop.
     - blocks bandwidth, or the block rings
     - the stability row (``step.overshoot_pct``) at every step corner
     - not built yet
   * - R7
     - A 1.9 V inter-stage common mode starves cell 2's tail at the high-gain end. Tail A's V_DSsat (about 0.47 V) plus pair A's V_GS with body effect (about 1.5 V) is 1.94 to 1.99 V at tt, and 0.27 V short at ss and -40 °C.
     - The inter-stage common mode is set from that headroom sum, near 2.15 V.
     - blocks error and span at ss, cold
     - the gain bench's smallest saturation margin at ss, -40 °C, 3.0 V
     - met: the inter-stage common mode is V_reg, and the gain bench prints ``margin_mv``, the least V_DS - V_DSAT over the tails, quad devices and loads of both cells, at every point and at both ends of the input range. Over the 45 points on the schematic it is at least 183.8 mV, at ss, -40 °C, 3.0 V (``signoff sim signoff/dblin_vga.toml gain --samples 0`` on the netlist of commit 6c574f5, *Gilbert cells and the block*, section Input common-mode range)
   * - R8
     - The input common mode was never stated, and a shunt-feedback TIA delivers 1.0 V (NMOS core) or 1.64 V (inverter core), below the 1.94 V that cell 1 needs. The gain bench, driven from an ideal source, would pass while the receiver fails.
     - The port table states an input common-mode range, the gain bench drives the TIA's output level at each supply, and the TIA core is chosen to land inside the range.
     - blocks span and error in the receiver
     - the chain bench at 3.0 and 3.6 V; the gain bench's input level
     - not met: the port table states an input common-mode range of 2.1 to 2.4 V at every supply, and the gain bench drives INP and INN at both ends of it at every supply (*Gilbert cells and the block*, section Input common-mode range). The TIA and the chain bench at 3.0 and 3.6 V, which must show the TIA's output inside that range, are not built
   * - R9
     - The triode fit cannot separate α from K, because α appears only in αK, and a sweep at large V_DS pushes curvature into θ.
     - K is fixed first from the model card or a saturation sweep, and θ and α are fitted at V_DS well below the overdrive. The method is printed with the result.
     - makes the comparison with the thesis meaningless
     - ``tests/test_triode_fit.py``: synthetic sweeps with known θ and α are recovered, K of both devices is computed by hand from the card, and equation 3.17 with the fitted θ and α is compared with the sweep at one point; ``make study`` prints K, the V_DS range and the overdrive range with the result
     - met: K is fixed from u0 and toxe of the device's model bin, V_DS runs from 5 to 25 mV with at least 0.5 V of overdrive, and each test passes. The figures are in ``study.rst``. The study also fits V_TH as a third parameter on the same points, which moves the nfet's θ from 0.099 to 0.145 /V and α from 0.921 to 1.014, so θ depends on how the threshold is defined. The NEG's design uses the threshold that ngspice reports, and the three-parameter fit is tested on synthetic sweeps with a known threshold.
   * - R10
     - A PMOS triode load in a well on VDD spreads 1.65:1 between tt and sf, -40 °C, 3.6 V, which takes 3 kΩ to 4.9 kΩ and the -3 dB point to 42 MHz.
     - The load stacks do not sit in a well on VDD, and R_L is sized at sf, -40 °C, 3.6 V.
     - blocks bandwidth
     - the bandwidth row at every corner; the crossing runs
     - not met: RL, RP and RN sit in n-wells on VREG, not VDD. On the block's schematic the bandwidth is 149.1 MHz at sf, -40 °C, 3.6 V and at least 80.02 MHz (sf, 125 °C, 3.0 V) at all 45 points (``signoff sim signoff/dblin_vga.toml gain --samples 0`` on the netlist of commit 6c574f5, *Gilbert cells and the block*, section Loads and bandwidth). The crossing runs are not made. In this kit's thick-oxide models the section named sf gives the weaker PMOS (\|V_th\| 1.078 V against 0.990 V at tt) and fs the stronger, the reverse of what the names say (``tests/test_kit_corners.py``), so the load's worst corner must be found by simulation and not taken from the name.
   * - R11
     - CI did not fit 60 minutes on two cores: about 123 minutes of CPU at 40 s a gain run.
     - A gain run on the extracted netlist takes at most 15 s, model load included, and CI is timed on two cores and kept under 50 minutes.
     - blocks sign-off
     - the timing lines of the CI log (``taskset -c 0,1 bash .ci/run``), in the closing note of every issue that adds runs
     - timed on the block's schematic only. ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 9da1954 with an empty HOME took 2879 s. Its 1844 tests took 707 s, and in ``signoff run`` the drawn checks of sixteen cells took up to 56 s a check, the spec rows 1997 s and three faults 149 s. In that run a gain run took 7.8 to 24.1 s (median 10.7 s, 6 of 85 runs over 15 s), read from its run folders. The run on commit 1d680b5 took 2749 s (install and 1535 tests 706 s, ``signoff run`` 2034 s, the spec rows 1898 s). Read from the run folders of that run, with two runs at a time on the two cores, a run of the gain bench took 8.6 to 31.4 s (median 12.3 s, 19 of 85 runs over 15 s), ``cmloop`` 6.8 to 12.0 s, ``railstep`` 36.7 to 61.2 s, over the 30 s of a transient, ``biased`` 12.0 to 19.9 s and ``biasstep`` 13.0 to 16.1 s, ``railsweep`` 12.7 to 21.8 s and ``negprobe`` 12.3 to 17.8 s, over the 15 s of a sweep where they pass it. Run alone on one core, the gain bench's deck as signoff wrote it took 14.0 s at tt, 27 °C, 3.3 V and 11.7 s for a mismatch seed (medians of three runs). In ngspice's own account of one such run (rusage, 10.1 s), about 3.2 s go to reading and expanding the netlist and 7 s to the 22 operating points, which take about 470 Newton iterations each, while the AC points take 0.5 s. The gain bench on the extracted block, the noise and step runs and the block's extraction do not exist yet, so the 50-minute budget of the whole block is not measured.
   * - R12
     - A 2:1 tail-sum swing costs noise and headroom. Holding V_cp while V_cpn falls from 400 to 125 mV takes tail A to 0.74 V of overdrive, and the input noise to 21.6 nV/√Hz against the 20 nV/√Hz stretch row.
     - Tail B's overdrive falls to 0.1 to 0.15 V at V_ctrl,lo, the common-mode feedback takes the larger swing, and the current table is taken at the window's maximum.
     - degrades the noise stretch row and headroom
     - the noise stretch row; the supply-current row
     - not met: the overdrives of both tails are printed at both window ends by the ``negprobe`` bench on the extracted ``neg_converter``. In the sign-off run on commit fb74cba tail B has 162 to 199 mV at V_ctrl,lo at every corner, above the plan's 0.1 to 0.15 V, and tail A 396 to 439 mV (``converter.rst``). A smaller converter ratio would lower tail B and V_cpn together. The supply-current row is met on the block's schematic at all 45 points, at most 0.459 mA (ff, -40 °C, 3.6 V), and the block's currents are taken at the largest over the window (``python -m segdblin.study.block_currents`` on commit 5270b4a, *Gilbert cells and the block*, section Supply current). The noise stretch row is not built
   * - R13
     - The low-gain end of V_cpn is too small for the converter's mismatch. This was found at the first review of landed work. The drawn sizes put V_cpn at 39 to 61 mV at V_ctrl,hi. In 40 mismatch seeds at tt and 27 °C, σ of V_cpn there is 7.7 mV, and the generator alone gives up to 1.02 dB of gain-law error, which leaves little of the 1.5 dB mismatch row for the Gilbert cells.
     - M4 to M7 are sized by a 40-seed mismatch run of the NEG and converter, with the generator's worst error at most 0.8 dB. In the review's run, four times the area of M4 to M7 at the same W/L halved σ to 3.9 mV and took the worst error to 0.74 dB.
     - threatens the mismatch row
     - a fixed-seed mismatch run of the converter cell (40 samples at tt, the kit's tt_mm section), as a row of ``signoff/dblin_vga.toml`` that bounds the generator's worst error at 0.8 dB
     - not met: the row ``neg_mismatch_error`` runs the NEG and the drawn converter on the extracted ``neg_converter`` with 40 seeds at tt, on the corner probe's rail follower. The converter is sized by the run (attempts c1 to c6 in ``converter.rst``), which took the seeds over 0.8 dB in the schematic from 15 to 1. The row is met in ``signoff sim`` on commit 3d3fa73 (0.521 to 0.727 dB), but the schematic's draws of the same seeds reach 0.896 dB in one seed, where V_yx alone gives 0.846 dB (``segdblin:miss:generator_mismatch``), and a run with the library's rail in place of the follower missed in one extracted seed (0.873 dB, commit fb74cba). The rest of the error comes from the NEG's own M1 to M3, which are not sized by mismatch yet

   * - R14
     - The ring-removed fault did not show what only the ring check sees. On a copy with ``tests/faults/ring_removed.patch``, ``sample_pair`` failed Magic's LU.2 and LVS, because the thick-oxide marker went with the ring, and with the marker put back LVS still failed on three bodies on an untied substrate net. Extraction passed. What R4 said of LVS holds only inside a block, where other taps are near.
     - The thick-oxide marker (and a PMOS row's n-well) is drawn with the devices. The docs say which check sees which ring fault, from runs on patched copies. A second fault, ``ring_opened``, cuts a 1 µm gap through the top side of the pair's ring.
     - the plan and the docs claimed more than was shown
     - ``make fault-checks`` (``tests/faults/checks.sh``), which runs the ring check, drc, lvs and pex on a copy with each patch; the fault entries ``ring_removed`` and ``ring_opened`` of ``signoff/dblin_vga.toml``
     - met. ``make fault-checks`` on 01de0fc: with the ring removed, ``sample_pair`` fails the ring check (``missing: no p-tap``), drc (Magic's LU.2 at 14 points, the KLayout deck finds nothing) and lvs (port B lacks three bodies, which land on an untied substrate net), and passes pex. With the ring opened it fails the ring check only (``open: the p-tap around it ... is not a closed loop of tap``) and passes drc, lvs and pex. The signoff run of the same commit passes both fault entries.
   * - R15
     - A servo that holds V_yx at the window centre to its tt, 27 °C value lands inside the V_bias band at only 4 of 15 points of the planning probe. At fs, -40 °C it picks 1.60 V against a band of 1.41 to 1.44 V (0.98 dB of error), and at sf, 125 °C 0.94 V against 1.01 to 1.04 V. The best V_bias makes the curve symmetric in dB about the window centre instead.
     - A fallback holds V_yx,mid² = V_yx,lo V_yx,hi with three replicas. Chosen by that condition alone, V_bias lands in the band at 14 of 15 points (fs, 125 °C 10 mV above it), with errors of 0.23 to 0.38 dB.
     - the fallback as first written would not save the gain law at sf and fs
     - the bias issue's 45-point run, which prints the symmetry figure (lo to centre minus centre to hi, in dB) beside V_bias and the band at every point
     - not met: ``python -m segdblin.study.bias_landing`` prints the figure at all 45 points. With the drawn converter (commit fb74cba, ``converter.rst``) it runs from -2.67 dB (fs, -40 °C, V_bias 120 mV below the band) to +1.93 dB (sf, 125 °C, where no V_bias meets the budget), and is within 0.52 dB at the 11 points where V_bias lies inside the band. ``bias.rst`` gives the figures that the three-replica servo would need
   * - R16
     - The error budget left the two Gilbert cells less than they add. At fs the drawn generator has 0.344 dB of V_cpn error, and two cells each adding up to 0.16 dB give 2 × (0.344 + 0.16) = 1.01 dB, with nothing left for layout, supply or the bias landing off its best value.
     - V_cpn within 0.35 dB at the delivered bias, at most 0.1 dB added by each cell, and 0.1 dB for layout, supply and the bias landing.
     - blocks the error row at fs
     - the Gilbert cells' run, which prints each cell's added error at every point
     - met for the cells: the gain bench prints each cell's added error at every point, and over the 45 points on the schematic no cell adds more than 0.096 dB (cell 1, fs, 125 °C, 3.0 V), so each cell holds its 0.1 dB (``signoff sim signoff/dblin_vga.toml gain --samples 0`` on the netlist of commit 6c574f5, *Gilbert cells and the block*, section Added error of each cell). The V_cpn share is the row ``bias_error``, held at 0.35 dB, which misses at 41 of 45 points on the extracted bias, rail and ``neg_converter`` (0.895 dB at fs, -40 °C, 3.0 V, commit fb74cba). That miss, and the block's error row on the schematic (``dblin_vga:spec:error/schematic``), stay on the pending list
   * - R17
     - The plan's V_bias slope of -0.8 mV/K is too shallow for the drawn NEG. At tt the best V_bias is 1.32 V at -40 °C and 1.12 V at 125 °C (-1.21 mV/K). A branch at -0.8 mV/K anchored at 1.24 V gives 1.294 and 1.162 V, 0.49 and 0.47 dB of V_yx error and about 0.95 dB of gain error from the generator alone.
     - The plan gives the drawn NEG's slope (-1.21 to -1.33 mV/K) and the 10 mV bands at sf, -40 °C and fs, 125 °C.
     - blocks the error row at both temperature ends
     - the bias issue's 45-point run of V_bias against the band
     - not met: the run exists (``python -m segdblin.study.bias_landing`` on commit 065ab38, ``doc/bias.rst``). At tt and 3.3 V the bias gives 1.275, 1.216 and 1.113 V at -40, 27 and 125 °C, 40 mV below the band when cold and 10 mV above it when hot, so its slope (-0.98 mV/K) is still short of the NEG's, and the corners miss by more
   * - R18
     - The three-replica fallback needs absolute copies of the window voltages that nothing in the block provides. The symmetry figure moves 35.6 dB/V with the centre copy, so a centre copy 10 mV off moves V_bias 13 mV. Copies taken from V_reg would be 7.6 % off at sf, -40 °C (1.28 dB of gain error) and 9.4 % off at fs, 125 °C (1.58 dB).
     - The fallback includes a reference within 1 % over PVT and one resistor string for the three copies.
     - blocks the error row if the fallback is taken
     - the fallback's own review and benches, if it is taken
     - not built; the row goes when the bias holds the band without the fallback, or when the fallback is built with its reference
   * - R19
     - The replicas' mismatch moves the servo's V_bias by more than the band. At the drawn sizes σ of V_bias is 11.7 mV, and the third-worst of 40 seeds costs 0.30 dB of gain. A log stage's offset adds 9 mV of V_bias a millivolt.
     - Replicas at sixteen times the NEG's area, the comparator's offset budgeted, and the replicas and servo in the 40-seed row.
     - takes most of the mismatch row's margin if the fallback is taken
     - the 40-seed row, if the fallback is taken
     - not built; the row goes when the bias holds the band without the fallback, or when the fallback's replicas run in the 40-seed row
   * - R20
     - A dominant pole at the load gate needs an error amplifier of about 1 µS once the loads are current sources. At cell 2, tt, 125 °C and V_ctrl,hi the outputs see about 59 kΩ and 1.3 pF (a 2 MHz pole), the loads give a gain of 40, and with 4 pF at the gate 50° of margin allows about 1.1 µS, against about 0.3 mS for an undegenerated amplifier on its budget.
     - The loop is designed for current-source loads at the smallest tail sum, hot: a degenerated amplifier, or the output as the dominant pole.
     - blocks the stability row (common-mode overshoot), hot, at V_ctrl,hi
     - the common-mode phase-margin row of the Gilbert issue; the stability row of the step bench
     - not met: the loops are designed for current-source loads, with an amplifier of about 1 µS and 4 pF at the loads' gates. The row ``cm_phase_margin`` keeps at least 53.96° at all 20 points on the block's schematic, at fs, 125 °C, 3.6 V in cell 2 at V_ctrl = VDD, where the tail sum is smallest (``signoff sim signoff/dblin_vga.toml cmloop`` on commit 5270b4a, *Gilbert cells and the block*, section Common-mode loop bench). The stability row of the step bench is not built
   * - R21
     - The rail passed fast supply steps straight to V_reg. At sf, -40 °C and V_ctrl,hi a 100 mV supply step with 10 ns edges lifted V_reg from 2.560 to 2.644 V and dropped it to 2.477 V on the step back, and V_reg/VDD was -5 dB at 1 MHz and +1.5 dB at 4 MHz. CC from GP to VREG held the pass gate to the output above the crossover.
     - The amplifier is a folded cascode, CC goes from VREG into the source of the NMOS cascode (YA), CG holds the pass gate to VDD and CN holds the cascode gate VCN to VSS (``rail.rst``).
     - costs the gain law under supply ripple
     - the rows ``rail_excursion`` (at most 20 mV) and ``rail_rejection`` (at most -20 dB from 1 kHz to 10 MHz) at every corner, -40 and 125 °C, 3.0 and 3.6 V and V_ctrl from 0 V to VDD; ``python3 -m segdblin.study.rail_rejection``
     - met: ``rail_excursion`` and ``rail_rejection`` pass at every corner on the extracted ``rail`` and ``neg`` in ``signoff run`` on commit 2014779, at most 6.17 mV and -22.19 dB, with every earlier rail row still passing (``rail.rst``)
   * - R22
     - Below the window the rail's load was too light and its loop rang. At V_ctrl 0 V the NEG and converter draw 3.6 to 3.9 µA at 125 °C, the loop kept 40.3 to 42.6° and a supply step gave up to 42.2 % overshoot.
     - The compensation into YA keeps the margin at the lightest load, so neither a minimum load nor a clamp of V_ctrl is used (``rail.rst``).
     - blocked the overshoot row wherever V_ctrl leaves the window
     - the loop study and the rows ``rail_startup``, ``rail_overshoot`` and ``rail_excursion`` at V_ctrl 0 V and VDD as well as at both window ends
     - met: on commit cb8f1c1 the loop study keeps 67.9° at V_ctrl 0 V (ss, 125 °C, 3.0 V) and 85.7° at VDD, and the step rows pass at all four V_ctrl levels on the extracted cells in the sign-off run on commit 2014779, with at most 12.14 % of overshoot
   * - R23
     - The core voltage sank the replica's current. MR's drain was on VCORE, so about 6 µA flowed into VCORE, and each kΩ of the bias's output resistance added 6 mV to V_reg.
     - MR's drain is on VSS and VCORE drives a gate only. VCORE is re-centred to 1.206 V for the same V_reg, and the port table states what VCORE and IREF must supply.
     - cost V_reg margin
     - ``tests/test_rail.py::test_core_voltage_drives_gates_only``; ``python3 -m segdblin.study.rail_ports``; the rail's rows with the bias's real VCORE when the bias is built
     - met: MR's drain is on VSS, and the port table of ``rail.rst`` gives the needs of VCORE (up to 4.17 GΩ in series) and IREF (at least 11.3 MΩ of output resistance to VDD) from ``python3 -m segdblin.study.rail_ports``; the rows on the bias's real VCORE come with the bias
   * - R24
     - Replicas drawn as single larger devices do not follow the NEG across process. The nfet_g5v0d10v5 threshold shift at sf and fs is scaled by 1.212 at the NEG's geometry and by 0.945 at four times its width and length, so at sf a replica's M1 sits 9.3 to 12 mV above the NEG's and the servo's V_bias lands 11.5 to 14.9 mV above the best, outside the 10 mV band at sf, -40 °C.
     - Each replica transistor is built from the NEG's own device, 8 in series by 2 in parallel, so every instance keeps the NEG's length, width, bin and corner shift.
     - blocks the error row at sf, -40 °C
     - the servo's 45-point landing at sf and fs on the extracted replicas
     - not met: the servo is not built
   * - R25
     - A ±0.5 % window reference uses the whole error budget, and the kit's PNP is not free of process. With copies 0.5 % low the worst V_cpn error is about 0.395 dB, which gives 1.05 dB of gain error at fs, -40 °C. The PNP's saturation current is divided by the resistor corner's ``sw_func_rdp`` and its current gain follows the MOS corner, so a first-order bandgap spreads about ±0.52 % before any amplifier offset.
     - The copies are centred 0.5 % above the window and held between 0 and +1 % at every point and between -0.5 and +1.5 % over 40 seeds. A narrower window (1.43 to 2.18 V) is the lever if the block's error does not close.
     - blocks the error row at fs, -40 °C
     - the reference's window and mismatch rows; the servo's 45-point landing; ``tests/test_reference_models.py::test_saturation_current_follows_the_resistor_corner`` for the PNP's corners
     - not met: the reference is not built. The library's PNP and poly resistor are drawn (``sample_pnp``, ``sample_res``), and at ss with the resistors at high V_EB of one unit at 1 µA sits 4.15 mV above tt, against 4.07 mV by hand from ``sw_func_rdp`` (1.157) and BF (24.05 against 18.74), in a run of ``tests/test_reference_models.py`` on commit a6a982a (*Checks against the model card* in ``guide.rst``)
   * - R26
     - The constant-gm IREF still moves V_reg once VCORE is flat. At fs, -40 °C V_reg would rise 11.1 mV from 3.0 to 3.6 V against the 10 mV of rail_line, and at sf, -40 °C, 3.6 V IREF lifts V_reg to about 2.598 V against 2.6 V.
     - IREF comes from the reference through a cascoded mirror, close to the constant 1.5 µA on which the rail was characterised.
     - breaks rail_line at fs, -40 °C and leaves rail_level 2 mV
     - the rail's rows on the reference's VCORE and IREF
     - not met: the reference is not built
   * - R27
     - The replicas load the rail beyond the range over which its loop was shown stable. Three replicas at the NEG's current take the rail's load to 27 to 91 µA against the 3.6 to 28 µA of its rows.
     - The replicas run at a quarter of the NEG's current, at most about 16 µA for all three, and the rail's loop, step and rejection rows run with the replicas in its load.
     - costs the rail's stability margin
     - the rail's rows with the replicas in the load
     - not met: the servo is not built
   * - R28
     - A weak-inversion log sensor cannot hold 0.1 dB within the block's area. Each of its four translinear devices would need about 4,400 µm² for 38 of 40 seeds.
     - The sensor forms V_yx,mid² - V_yx,lo V_yx,hi with square-law devices, whose offsets are referred to V_yx (120 to 800 mV).
     - costs the mismatch row's margin or the area row
     - the servo's 40-seed row and a hand check of the sensor at one point
     - not met: the servo is not built

Cases of the second review
--------------------------

These cases were found by reading the plan and the specification. Each was entered where it holds for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - case
     - what fails
     - rule now in the project
     - state
   * - 1
     - Overshoot had no stated reference. Taken against the operating value, 20 % of a 2.6 V rail is 520 mV, so a ringing rail passes, and a ringing output of 80 mV on 2 V reads 4 %.
     - ``step.overshoot_pct`` is the largest excursion past the final value on the side opposite the first peak, as a percentage of the first peak's distance from the final value (``doc/guide.rst``, benches). The first peak is the first swing that reaches a tenth of the largest distance from the final value.
     - ``segdblin.settle.overshoot_pct`` computes it, with tests of a damped sine, a case on each side of 20 %, both signs of the first peak, and a small offset before the step on each side of a tenth. The rail's row ``rail_overshoot`` uses it for V_reg after a supply step (``doc/rail.rst``). The step bench is not built yet; listed under ``segdblin:review:R6``
   * - 2
     - With an ideal V_bias chosen for each corner and temperature, four of 15 points of the planning probe missed the error budget, and a servo on V_bias alone cannot do better than that search.
     - The NEG and converter are sized with an ideal V_bias before the bias is designed, and must meet the generator's budget (12 dB of V_cpn span within 0.4 dB) at all 15 points over one window. The rows ``neg_probe_error``, ``neg_probe_span`` and ``neg_probe_missed`` of ``signoff/dblin_vga.toml`` run that probe at every corner on the extracted ``neg``.
     - fixed by resizing (``doc/neg_probe.rst``): all 15 points meet the budget at 3.3 V, worst error 0.329 dB in the schematic, and 0.344 dB on the R-C extracted ``neg`` (0.328 dB with capacitance alone). The V_bias band that meets it is only 10 to 50 mV wide, which the bias must hold.
   * - 3
     - The step bench disturbed only cell 2's outputs, so a ringing loop in cell 1 would pass every row, and the bench's V_ctrl was not stated.
     - The step bench steps the common mode at the outputs of both cells, at V_ctrl,lo and V_ctrl,hi, and reports the largest overshoot of every loop (``doc/guide.rst``, benches).
     - the step bench is not built yet; listed under ``segdblin:review:R6``
   * - 4
     - The input common-mode range was stated but never simulated at its ends, so a permitted input at the low end could push tail A into triode at ss, -40 °C unseen.
     - The range is stated as numbers for each supply, and the gain bench runs the window at both ends of it and prints the worse value of each figure (``doc/guide.rst``, benches).
     - the gain bench drives INP and INN at 2.1 and 2.4 V at every supply and prints the worse value of each figure, with at least 183.8 mV of saturation margin over the 45 points on the block's schematic (*Gilbert cells and the block*, section Input common-mode range). The TIA is not built, so the case stays listed under ``segdblin:review:R8``
