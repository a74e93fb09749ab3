segdblin user guide
===================

segdblin draws sky130 devices and the analog blocks built from them, from the same Python objects that write their netlists. Each cell writes three views into ``build/``: a SPICE subcircuit (``spice/``), a flat GDS cell (``gds/``) and a LEF abstract (``lef/``). ``make`` writes all of them, and ``make signoff`` judges them with ``signoff run signoff/dblin_vga.toml``.

Units
-----

Lengths are ``Length`` objects in whole nanometres on the 5 nm grid. You make them with ``um(0.5)`` or ``nm(500)``. A length off the grid, or a fraction of a nanometre, is refused when it is made. Voltages, currents and capacitances are ``Voltage``, ``Current`` and ``Capacitance`` in volts, amperes and farads. Values of one kind add, subtract and compare with each other only, so adding a ``Voltage`` to a ``Current`` raises ``UnitError``, as does a bare number where a ``Length`` is expected.

Kit devices
-----------

``Mosfet(device, w, l, fingers)`` is one MOSFET of the kit with ``fingers`` fingers of width ``w``. ``MimCap(w, l)`` is one cap_mim_m3_1 unit. The device name is the kit's, and any other kit than ``sky130`` is refused. The limits are the kit's model bins, read from ``combined/continuous/models_fet.spice`` and rounded inward to the grid.

.. list-table::
   :header-rows: 1

   * - device
     - L
     - W of a finger
   * - nfet_g5v0d10v5
     - 0.5 to 20.2 µm
     - 0.42 to 1010 µm
   * - pfet_g5v0d10v5
     - 0.5 to 20.2 µm
     - 0.42 to 1010 µm
   * - nfet_03v3_nvt
     - 0.5 to 0.905 µm (the bins end at 0.908 µm)
     - 0.42 to 101 µm
   * - cap_mim_m3_1
     - 1 to 20 µm a side (capm.1, and capm.6 of the kit's sky130A.lydrc deck)
     -

A refusal names the field and the limit, for example ``l: 0.91 um is above 0.905 um, the largest length of a nfet_03v3_nvt model bin``. A device writes one kit instance a finger (``nf=1``), so the model bin is chosen by the finger width and no instance carries ``m=``.

Rules
-----

``segdblin/tech/sky130.py`` holds the layer numbers and every rule the drawing code uses. Each rule cites the rule names and values of the decks that check it, and takes the strictest of them. Sign-off runs both the kit's KLayout deck and Magic's full rules, and they differ. For example, the KLayout deck checks n-well spacing at 1.27 µm (nwell.2a), while Magic applies 2.0 µm to a well that holds thick-oxide diffusion (nwell.8), so ``rule("nwell.space")`` is 2000 nm. Enclosures that no deck checks but that Magic's GDS output draws (HVI, HVNTM, the implants and NPC) cite that output recipe. The tests read every cited value back from the kit's files on this machine.

Drawing a MOSFET
----------------

``draw_mosfet(device, name)`` draws the fingers side by side on one diffusion, with contacted source and drain columns between them. The gates meet in a poly bus above the diffusion, strapped in li to a met1 pad on the left. The source columns run down in met1 to a source bus, and the drain columns run up to a drain bus. The body tap runs the width of the device under the source bus. An nfet_g5v0d10v5 gets a p tap, HVNTM and HVI, and a pfet_g5v0d10v5 sits with its n tap in one n-well that HVI covers. The body is a port of its own, so a block can tie a PMOS well to any net.

.. list-table::
   :header-rows: 1

   * - port
     - metal
   * - D
     - met1 drain bus, top
   * - G
     - met1 pad, top left
   * - S
     - met1 source bus, below the diffusion
   * - B
     - met1 over the tap, bottom

A device wider than 15 µm less the distance to its tap is refused, because no diffusion may lie further than that from a tap (LU.2 and LU.3).

Blocks are routed with horizontal met2 stubs from each terminal to a vertical met3 trunk for each net, at the right edge of the block. The ports of a block are labelled on those trunks.

Negative exponential generator
------------------------------

``neg`` is the gain-law generator of *Wideband dB-linear VGA for High-Speed Communications* (section 4.2): one branch of three devices between the internal rail and VSS.

.. list-table::
   :header-rows: 1

   * - port
     - description
   * - VREG
     - internal rail, at most 2.6 V
   * - VSS
     - ground and substrate
   * - VCTRL
     - gain control voltage, on the gate of M2
   * - VBIAS
     - bias voltage, on the gate of M1
   * - VX
     - source of M2, drain of M1
   * - VY
     - drain of M2, gate and drain of M3

M1 (bias) and M2 (control) are nfet_g5v0d10v5 devices with their bodies on VSS. M3 is a diode-connected pfet_g5v0d10v5 whose n-well is tied to VREG, so its threshold does not carry a body effect that moves with the supply. As V_ctrl rises, M2 moves from saturation into triode and V_yx = V_y - V_x falls along an inverse-S curve.

.. list-table::
   :header-rows: 1

   * - device
     - W of a finger
     - L
     - fingers
   * - M1, nfet_g5v0d10v5
     - 2.0 µm
     - 1.45 µm
     - 1
   * - M2, nfet_g5v0d10v5
     - 1.4 µm
     - 2.0 µm
     - 2
   * - M3, pfet_g5v0d10v5
     - 1.45 µm
     - 2.0 µm
     - 2

The sizes and the control window, 1.38 to 2.23 V, come from the corner probe in ``neg_probe.rst``, which sized the NEG together with its converter for an ideal V_bias at every corner and temperature. They will be revisited when the bias and the rail are built.

``make neg-bench`` runs ``benches/neg.sp`` at tt and 27 °C, with VREG held at 2.380 V and V_bias at 1.24 V. It prints V_yx against V_ctrl, then the figures of V_yx over the window: ``span_db = 13.3646``, ``error_db = 0.276299`` and ``slope_db_per_v = -16.3726``. The same deck runs at any corner, on the schematic or on the extracted cell, with ``signoff sim signoff/dblin_vga.toml neg --corner ss``. In sign-off it is judged at tt only, by the rows ``neg_vyx_span`` and ``neg_vyx_error``, because its rail and V_bias are the tt values. The layout stacks M1, M2 and M3 from the bottom, with each port on a met3 trunk at the right edge.

Corners of the kit
------------------

In this kit's thick-oxide models the section named fs gives the weaker nfet_g5v0d10v5 and the stronger pfet_g5v0d10v5, and sf the reverse. At 27 °C and W/L 10/1 µm, the nfet's V_th is 0.890 V at fs, 0.815 V at tt and 0.740 V at sf, and the pfet's \|V_th\| is 0.903, 0.990 and 1.078 V (``tests/test_kit_corners.py``, which fails if this changes). Find the worst corner of a part by simulation, not from the corner's name.

Benches
-------

A bench is a plain ngspice deck with a title line. It instantiates cells by name and prints its figures as ``name = number``. ``signoff`` supplies the models, the corner, the temperature and the cells, so you can run any listed bench at a corner with ``signoff sim signoff/dblin_vga.toml BENCH --corner ss``, on the extracted netlist or, with ``--schematic``, on the schematic.

The gain, noise and step benches of the specification are not built yet. These rules hold for them when they are.

* The gain bench drives INP and INN at both ends of the stated input common-mode range for the supply of each run, sweeps the control window at each, and prints the worse value of every figure.
* ``step.overshoot_pct`` is the largest excursion past the final value, on the side opposite the first peak, as a percentage of the first peak's distance from the final value. A node that is pushed away and returns without ringing reads close to 0 %, whatever its operating value.
* The step bench injects the common-mode current step at the outputs of both Gilbert cells, at V_ctrl,lo and at V_ctrl,hi, and reports the largest overshoot of every loop together with that of V_reg after the supply step.

Sign-off
--------

``signoff/dblin_vga.toml`` lists every cell with its three views: one sample of each primitive, each part cell of the block, and the top cell ``dblin_vga``, which has no layout yet. It includes the locked specification ``signoff/dblin_vga.limits.toml`` and runs every simulation with ``rshunt = 1e12``, so a gate that is left open settles at VSS instead of voiding the run. Besides the locked rows, the configuration holds rows of the project's own for the NEG (``neg_probe_error``, ``neg_probe_span``, ``neg_probe_missed`` and ``neg_probe_cpn_high``), which run the corner probe of ``neg_probe.rst`` on the extracted ``neg`` at every corner. The extracted netlists that the benches run on hold wire and contact resistance as well as capacitance (``parasitics = "rc"``, set by the locked specification). Every listed bench is used by at least one row. Everything that is not met yet is a row of ``signoff/pending``, which CI prints.
