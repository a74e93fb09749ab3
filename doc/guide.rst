segdblin user guide
===================

segdblin draws sky130 devices and the analog blocks built from them, from the same Python objects that write their netlists. Each cell writes three views: a SPICE subcircuit (``spice/``), a flat GDS cell (``gds/``) and a LEF abstract (``lef/``), and a cell with guard rings also writes their declaration (``rings/``). ``make`` writes every cell of the library into ``build/``, and ``make signoff`` judges them with ``signoff run signoff/dblin_vga.toml``.

Units
-----

Lengths are ``Length`` objects in whole nanometres on the 5 nm grid. You make them with ``um(0.5)`` or ``nm(500)``. A length off the grid, or a fraction of a nanometre, is refused when it is made. Voltages, currents and capacitances are ``Voltage``, ``Current`` and ``Capacitance`` in volts, amperes and farads. Values of one kind add, subtract and compare with each other only, so adding a ``Voltage`` to a ``Current`` raises ``UnitError``, as does a bare number where a ``Length`` is expected.

Kit devices
-----------

``Mosfet(device, w, l, fingers)`` is one MOSFET of the kit with ``fingers`` fingers of width ``w``. ``MimCap(w, l)`` is one cap_mim_m3_1 unit, ``Pnp()`` one pnp_05v5_W3p40L3p40 vertical PNP and ``PolyRes(w, l)`` one res_high_po segment. The device name is the kit's, and any other kit than ``sky130`` is refused. The MOSFET limits are the kit's model bins, read from ``combined/continuous/models_fet.spice`` and rounded inward to the grid.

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
   * - pnp_05v5_W3p40L3p40
     - the emitter is 3.4 by 3.4 µm, the model's only size
     -
   * - res_high_po
     - 0.51 to 1000 µm of body on a 10 nm grid
     - 0.35, 0.69, 1.41, 2.85 or 5.73 µm

A refusal names the field and the limit, for example ``l: 0.91 um is above 0.905 um, the largest length of a nfet_03v3_nvt model bin``. A device writes one kit instance a finger (``nf=1``), so the model bin is chosen by the finger width and no instance carries ``m=``. Each drawn finger's line also carries ``ad``, ``as``, ``pd`` and ``ps``, worked out from the diffusion columns that the layout draws beside it. A column between two gates is split equally between them, and a perimeter includes the gate edge, as in the kit's models (perMod = 1) and in Magic's extraction. The column between two 1 µm gates of a 2 µm wide finger, for example, is 0.28 µm wide, so each of the two fingers gets 0.28 µm² and 2.28 µm, and a column at the end of the diffusion (0.285 µm) gives its one finger 0.57 µm² and 4.57 µm. ``tests/test_sample_drains.py`` compares the summed areas and perimeters of each net of ``sample_pair`` and ``sample_nfet_g5v0d10v5`` with the netlist that ``signoff extract`` writes, within 1 %, and shows that a schematic with drain and source swapped, or with doubled areas, does not pass.

Writing a cell's views
----------------------

Every primitive (``Device``, ``DiffPair``, ``Quad``, ``Mirror``, ``TriodeStack``, ``MimArray``, ``PnpArray`` and ``ResString``) draws itself with ``draw(name)``, which returns the cell and its subcircuit, and writes its views with ``write_views(folder, name)``. The views go to ``folder/gds/NAME.gds``, ``folder/spice/NAME.spice``, ``folder/lef/NAME.lef`` and, for a cell with rings, ``folder/rings/NAME.rings``, and the method returns the drawn cell with their paths. ``make`` calls the same method for every cell of ``segdblin/build.py``. This script writes a pair of eight 3 by 0.8 µm fingers a side into ``my_pair/``::

    from segdblin.devices import Mosfet
    from segdblin.layout.pair import DiffPair
    from segdblin.units import um

    pair = DiffPair(Mosfet("nfet_g5v0d10v5", w=um(3), l=um(0.8), fingers=8))
    views = pair.write_views("my_pair", "my_pair")
    print(views.gds, views.spice, views.lef, views.rings)

You can then check its ring with ``python -m segdblin.ringcheck my_pair/gds/my_pair.gds my_pair/rings/my_pair.rings``. ``tests/test_views.py`` runs this script as it stands here, and writes the views of every cell of the library through the same method.

Rules
-----

``segdblin/tech/sky130.py`` holds the layer numbers and every rule the drawing code uses. Each rule cites the rule names and values of the decks that check it, and takes the strictest of them. Sign-off runs both the kit's KLayout deck and Magic's full rules, and they differ. For example, the KLayout deck checks n-well spacing at 1.27 µm (nwell.2a), while Magic applies 2.0 µm to a well that holds thick-oxide diffusion (nwell.8), so ``rule("nwell.space")`` is 2000 nm. Enclosures that no deck checks but that Magic's GDS output draws (HVI, HVNTM, the implants and NPC) cite that output recipe. The tests read every cited value back from the kit's files on this machine.

Drawing a MOSFET
----------------

``Mosfet`` is the kit's device and nothing more, so that the kit does not depend on the drawing code. ``Device(Mosfet(...))`` from ``segdblin.layout.mosfet`` is the primitive that draws one alone, and ``Device(...).draw(name)`` draws the fingers side by side on one diffusion, with contacted source and drain columns between them. The gates meet in a poly bus above the diffusion, strapped in li to a met1 pad on the left. The source columns run down in met1 to a source bus, and the drain columns run up to a drain bus. The body tap runs the width of the device under the source bus. An nfet_g5v0d10v5 gets a p tap, HVNTM and HVI, and a pfet_g5v0d10v5 sits with its n tap in one n-well that HVI covers. The body is a port of its own, so a block can tie a PMOS well to any net.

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

A block of several primitives joins their trunks with ``route_tracks``, which runs a met3 column from each trunk end or met1 landing to a horizontal met2 track for each net, in a channel between two rows of cells. Columns of two nets that would come closer than the met3 spacing are refused, as is a landing whose met2 pad would touch the tracks.

``two_row_layout`` in ``segdblin/layout/place.py`` lays out such a block from a list of ``Part`` records, each a primitive with its prefix and the block's net on each of its ports. The lower row holds the MiM arrays from x = 0, 2 µm apart, then the parts named as pairs level with the arrays' tops (from x = 0 where there is no array). The upper row holds mirrors, pairs, triode stacks and single devices, and the tracks run between the rows in the order given. A part placed twice or in neither row, a MiM array outside its place, a single device in the lower row, and a net or port without a track are refused by name. Only the MiM columns are picked clear of the others, so a column of one row can fall on one of the other; ``route_tracks`` then refuses the pair of nets, and another order of a row clears it. ``tests/test_place.py`` lays out a small block of one part of each kind with and without its MiM array.

Pairs and quads
---------------

``DiffPair(device).draw(name)`` draws two matched devices, A and B, crossed on two rows: A A B B in the upper row and B B A A in the lower, each row between two dummies. ``device.fingers`` is the finger count of each side and must be a multiple of 4, because half of each side sits in each row and that half must start and end on the source. Every row therefore ends on a source column, and each dummy has its gate on the body and both diffusions on that source, so it is off, adds no diffusion to a drain, and gives the outer fingers the same poly neighbours as the inner ones.

``Quad(device, deep_nwell).draw(name)`` draws the two pairs of a Gilbert cell on two rows. Pair 1 (1A, 1B) has source S1 and pair 2 (2A, 2B) has source S2. 1A and 2A take G1, 1B and 2B take G2, and the drains are cross-coupled: 1A and 2B on D1, 1B and 2A on D2. The upper row holds 1B 2A 2B 1A and the lower row the same units end for end, so all four devices have one centroid and both rows start and end on S1. Each device has ``device.fingers`` fingers, half in each row, and that half must be odd so that neighbouring units share a column. With ``deep_nwell=True`` the quad sits in a p-well over deep n-well, with the port NW on its n-well ring.

In both, each gate net has an li rail beside the diffusion, which ends in a met1 pad at the right. Every finger runs in poly past the outer rail and contacts its own, so A and B carry the same poly. Drain columns run in met1 to a met2 bus for each drain, and source columns run the other way to a met2 bus for each source. Every column runs to the outermost bus on its side, whichever bus it lands on, so the two sides carry the same metal. The upper row is drawn upside down, so the drain buses of the two rows face each other and each drain bus has the neighbours that its partner has in the other row. The buses and pads run right to met3 trunks, where the ports are labelled. The two drain trunks sit side by side between the gate trunks and run the same length, so each has a gate trunk on its outer side and the stubs of other nets cross both alike. The body is the guard ring.

The two drains therefore carry the same capacitance. ``tests/test_sample_drains.py`` builds and extracts ``sample_pair``, ``sample_pair_p`` and ``sample_quad_dnw`` and runs ``python -m segdblin.drains``, which adds each drain's junction capacitance (from ``ad``, ``as``, ``pd`` and ``ps`` of its device lines and the zero-bias cjs, cjsws and cjswgs of the kit's tt bin) and its wiring capacitance, and holds the two totals within 3 %. In a run of that test on 01de0fc the drains differed by 1.26 % (``sample_pair``, 6.15 and 6.23 fF), 1.12 % (``sample_pair_p``, 6.88 and 6.96 fF) and 1.10 % (``sample_quad_dnw``, 6.98 and 7.06 fF). In the same run the junction count of one device came within 0.14 % of ngspice's capbd and capbs at 27 °C (``tests/test_drains.py``, which holds 1 %). The difference is the temperature coefficients from the card's 30 °C, which the count leaves out.

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - devices in the netlist
   * - pair
     - DA DB GA GB S B
     - ``XMA_n``, ``XMB_n`` and the dummies ``XDUM_n``, one instance a finger
   * - quad
     - D1 D2 G1 G2 S1 S2 B, and NW over deep n-well
     - ``XM1A_n``, ``XM1B_n``, ``XM2A_n``, ``XM2B_n`` and ``XDUM_n``

``make`` prints the drawn centroid of every device of a pair or quad, the mean of its gate centres. For ``sample_pair`` (four 2 by 1 µm fingers a side) both A and B sit 3.985 µm right of the diffusions' left edge and midway between the rows, which ``tests/test_pair.py`` compares with a hand calculation of the finger positions.

Current mirrors
---------------

``Mirror(unit, ratio).draw(name)`` draws a ratioed mirror on one diffusion. ``unit`` is one unit device (finger width, length and finger count), and ``ratio`` lists whole numbers of units, the reference first and then each output. ``Mirror(unit, (1, 4))`` is a 1:4 mirror, and ``(2, 3, 3)`` gives two outputs of 1.5 times the reference. A ratio that can't be built from whole units (``(1, 2.5)``), a count below 1 or a lone reference is refused. A unit must have an even number of fingers, so that it starts and ends on a source column and any two units can sit side by side.

The reference (``REF``) is diode-connected, and every gate is on ``IN``. Half of each device's units are spread evenly over the left half of the row, the units that are left over sit in the middle with the reference at the centre, and the right half mirrors the left. Where at most one device has an odd count, every device has its centroid at the centre of the row. The title line of the netlist gives the order, for example ``OUT OUT REF OUT OUT`` for 1:4. A dummy sits at each end, and routing, trunks and the guard ring are those of the pair.

.. list-table::
   :header-rows: 1

   * - port
     - net
   * - IN
     - drain of the reference and every gate
   * - OUT, or OUT1 to OUTn with more than one output
     - drain of each output
   * - S
     - every source
   * - B
     - the guard ring: p tap for nfet_g5v0d10v5, n tap and its n-well for pfet_g5v0d10v5

The samples are ``sample_mirror``, a 1:4 nfet_g5v0d10v5 mirror, and ``sample_mirror_p``, a 2:3 pfet_g5v0d10v5 mirror, both in units of two 2 by 1 µm fingers. ``benches/mirror.sp`` and ``benches/mirror_p.sp`` feed 10 µA into the reference at tt and 27 °C, hold the output at the reference's voltage, and print the current ratio. ``tests/test_mirror.py`` runs both and compares the ratio with the finger ratio within 1 %. In the last run the ratios were 4 and 1.5, at 1.002 V and 2.111 V on IN.

Triode resistor stacks
----------------------

``TriodeStack(device, count).draw(name)`` draws ``count`` devices of ``device`` (one finger each) in series on one diffusion, every gate on ``G``, to be used in triode as a resistor from ``R1`` to ``R2``. Only the two ends are contacted. The nodes between the gates are plain diffusion, with the gates at the poly spacing (0.21 µm, poly.2), which both decks accept for thick-oxide gates. The gates meet in a poly bus above the diffusion, strapped in li to a met1 pad. R1's column runs down to a met2 bus and R2's up to one, the pad and buses run right to met3 trunks, and the stack sits in a guard ring on ``B``. A count below 1 or not a whole number, more than one finger, or a width that puts diffusion more than 15 µm from the ring (LU.2 and LU.3) is refused.

.. list-table::
   :header-rows: 1

   * - port
     - net
   * - R1, R2
     - the two ends, ``XM_0`` at R1 and the last device at R2, inner nodes ``N1`` onward
   * - G
     - every gate
   * - B
     - the guard ring: p tap for nfet_g5v0d10v5, and for pfet_g5v0d10v5 the n tap with the n-well that holds the stack

The n-well of a PMOS stack is tied to nothing else inside the cell, so a block can tie it to any net. The load stacks of the Gilbert cells must not sit in a well on VDD (design review, R10). The stack declares its gates for the ring check, like a pair.

The samples are ``sample_stack`` and ``sample_stack_p``, four devices of 1.5 by 6 µm each. That size lies inside one model bin of each device, away from its edges. ``benches/stack.sp`` holds 50 mV across ``sample_stack`` with 1.8 V on the gate at tt and 27 °C, and ``tests/test_stack.py`` compares the resistance with the triode equation R = count L_eff / (K W_eff (V_GS - V_th)). K is u0 ε_ox / t_ox, and u0 and V_th are taken from the device's bin of the model card with the bin's length and width terms applied (``segdblin.modelcard``). A bin's printed u0 alone can be far from the device's own. In the last run the bench gave 156.7 kΩ against 136.4 kΩ by hand (+14.8 %), with K 117.7 µA/V² and V_th 0.801 V from bin 37. The equation leaves out mobility degradation, the inversion charge centroid, the series resistance and the body effect on the upper devices, which all raise the simulated figure by about 13 % at this bias by an estimate from the card, so the test holds 20 %.

MiM arrays
----------

``MimArray(unit, columns, rows).draw(name)`` draws ``columns`` by ``rows`` cap_mim_m3_1 units of ``MimCap(w, l)``. The units sit at the capm spacing (0.84 µm, capm.2a) on one met3 plate, which is the bottom plate and runs 0.14 µm past every unit (capm.3). Each unit is contacted by one via3 column down its middle, and a met4 strap over each column runs up to a met4 bus 1 µm above the plate, so the bus adds no met4 over met3. No via2 is drawn, which keeps Magic's via2 to capm rule out of play. Each unit side is 1 to 20 µm, and a count below 1 or not a whole number is refused.

.. list-table::
   :header-rows: 1

   * - port
     - metal
   * - TOP
     - the met4 bus above the array, and every capm through its via3
   * - BOT
     - the met3 plate, labelled on a band along its lower edge

The netlist holds one ``sky130_fd_pr__cap_mim_m3_1`` instance a unit, top plate first. A MiM array holds no MOS, so it declares no ring. The sample, ``sample_mim``, is 2 by 2 units of 8 by 8 µm, about the size of the planned output load. By the kit's model each unit holds 2 fF/µm² times (w + 0.15 µm)(l + 0.15 µm), which for the sample is 512 fF of area and 19.4 fF of perimeter, 531.4 fF in all. ``benches/mim.sp`` drives TOP on the netlist that ``signoff extract`` writes and reads the current through the source that holds BOT, so capacitance to the substrate is left out. ``tests/test_mim.py`` runs it and holds the result within 2 % of the hand figure. In the last run it was 537.1 fF (+1.1 %), which is the 5.76 fF that the extraction puts between the met4 straps and the bottom plate.

Vertical PNP arrays
-------------------

``PnpArray(Pnp(), ratio).draw(name)`` draws a square of pnp_05v5_W3p40L3p40 units in common-centroid order, one unit on ``EA`` at the centre and ``ratio`` units on ``EB`` round it. The ratio must fill an odd square (8, 24, 48 and so on). With ``dummies=True``, the default, a ring of dummy units with their emitter on the base surrounds the core. Each unit is a 3.4 by 3.4 µm p+ emitter, contacted over its whole area, in an n-well base of its own that the PNP marker (82/44) covers, which is how Magic tells the device from a plain well. The base ring is a contacted n tap 0.28 µm from the emitter, because the emitter's met1 plate is wider than 3 µm (m1.3ab), and the well encloses it by 0.18 µm (diff/tap.10). The units sit at a 6.17 µm pitch, which keeps the wells 1.27 µm apart (nwell.2a), and they share one grid of p-tap strips between the wells, which is the collector on the substrate. Three met2 tracks (B, EA and EB) run up every column of units. Vias drop from a unit's own track to its emitter plate and from B to every base ring, and the tracks end on met3 buses above the array.

.. list-table::
   :header-rows: 1

   * - port
     - net
   * - C
     - the p-tap grid round every well, the collector, labelled on met1
   * - B
     - every base ring and every dummy's emitter, on a met3 bus
   * - EA
     - the centre unit's emitter, on a met3 bus
   * - EB
     - the emitters of the ``ratio`` units round it, on a met3 bus

The netlist holds one kit instance a unit, collector, base and emitter, in the order the units are drawn, and a dummy is ``C B B``. All units share one base, so the array serves a pair whose bases are tied together, as in a bandgap core on the substrate. Magic extracts a unit as pnp_05v5_W3p40L3p40 only when its emitter is 11.56 µm², the area in the kit's device line. The array holds no MOS, so it declares no ring.

Note that the kit's PNP is not free of process. The card divides its saturation current by the resistor corner's ``sw_func_rdp``, which is 1.157 at res high, and its current gain follows the MOS corner through ``sw_nw_rs_mult``, so BF is 18.7 at tt and 24.05 at ss (design review, R25). A reference built from it must be run at every corner with the corner's passives.

The sample, ``sample_pnp``, is the bandgap's 1:8 pair with 16 dummies, 31.39 by 35.17 µm.

Poly resistor strings
---------------------

``ResString(PolyRes(w, l), segments).draw(name)`` draws ``segments`` res_high_po segments side by side at w + 0.21 µm (poly.2), with ``dummies`` segments (one by default) at each end, all in one RPM, PSDM and NPC region. The body of every segment is marked with the poly resistor layer (66/13) over exactly ``l``, which is the model's length: Magic reads the body as the marker less 80 nm at each end and adds 0.16 µm back. A body shorter than 0.51 µm is refused, because Magic then holds the shortened body to P+ poly.1a (0.35 µm). Each head reaches 2.16 µm beyond the marker (licon.1c with li.5) and is contacted by 0.19 by 2.0 µm licon slots under li, mcons and met1. The met1 over two neighbouring heads joins them, at alternate ends, so the segments run in series from ``T0``. The dummies' heads run out in met1 to a p-tap ring on ``B``, which keeps 0.48 µm from the poly (poly.9). PSDM fills the whole opening of the ring, because PSDM drawn 0.11 µm round the poly alone would stand closer to the ring's implant than psdm.1 allows.

.. list-table::
   :header-rows: 1

   * - port
     - net
   * - T0 to TN
     - the taps in order, ``T0`` and ``TN`` the ends and the rest the joints, each on the met1 over its heads
   * - B
     - the p-tap ring, which is the body of every segment, and both ends of each dummy

The netlist holds one instance a segment of the kit's subcircuit for its width (``sky130_fd_pr__res_high_po_1p41 L=10``, for example), which is also the name Magic extracts. A dummy has both ends and its body on ``B``. Magic warns "device missing 1 terminal" once for each dummy during extraction, and LVS still matches.

The sample, ``sample_res``, is a string of eight 1.41 by 10 µm segments with a dummy at each end, 17.78 by 16.11 µm.

Checks against the model card
-----------------------------

``tests/test_reference_models.py`` runs both samples at tt and 27 °C, first on their schematic netlists and then on the netlists that ``signoff extract`` writes from their layouts. EA and EB each take 1 µA with C and B at 0 V, and the string takes 10 µA from T0 to T8 with B at 0 V. Each figure is compared with a hand calculation from the kit's card (``segdblin.modelcard`` reads the values, ``segdblin.handcalc`` computes). The hand V_EB takes IS to the temperature with XTI and EG and leaves out the reverse Early voltage (VAR = 4.3 V), the base leakage and the series resistances. The string's hand figure is the card's body sheet (l + 0.247 µm)/w_eff and its head term 345.8 Ω·µm/(w_eff + 0.1558 µm) for each segment.

.. list-table::
   :header-rows: 1

   * - figure
     - hand
     - schematic
     - extracted
     - tolerance
   * - V_EB of EA at 1 µA
     - 675.47 mV
     - 679.57 mV (+0.61 %)
     - 679.59 mV (+0.61 %)
     - 1 %, against 18 mV for IS off by 2
   * - ΔV_EB of EA and EB at 1 µA each, against (NF kT/q) ln 8
     - 53.83 mV
     - 54.42 mV (+1.10 %)
     - 54.43 mV (+1.12 %)
     - 3 %, against 18 mV for a ratio of 4 or 16
   * - T0 to T8
     - 20.677 kΩ
     - 20.648 kΩ (-0.14 %)
     - 20.661 kΩ (-0.08 %)
     - 1 %
   * - T3 to T4
     - 2584.6 Ω
     - 2581.0 Ω (-0.14 %)
     - 2582.6 Ω (-0.08 %)
     - 1 %

The layout's wiring adds 13 Ω to the string. A further run at ss with the resistors at high, as the specification pairs them, gives a V_EB 4.15 mV above tt, against 4.07 mV by hand from ``sw_func_rdp`` and the change of BF. The test also shows that the hand figure with IS doubled or halved, a pair ratio of 4 or 16, or the sheet doubled or halved is refused against the simulated figures. The figures are from a run of ``tests/test_reference_models.py`` on commit a6a982a.

Guard rings
-----------

``draw_guard_ring(cell, content, devices, net)`` draws a closed ring of tap around the box ``content``: p tap for n devices, and n tap in an n-well on ``net`` for p devices. The tap carries a row of licons under an li loop and a row of mcons under a met1 loop of the same width. With ``deep_nwell=True`` an n-device ring sits in a p-well isolated by deep n-well, inside an n-well ring on ``well_net`` that overlaps the deep n-well's edge by 0.4 µm outside and 1.03 µm inside (Magic's nwell.5a and nwell.7, and nwell.6 of the KLayout deck), with a contacted n tap of its own. HVI covers the whole ring, as it covers each row of devices. ``ring_inner`` gives the smallest content box that keeps every layer inside clear of the tap by its rule, which for thick-oxide n diffusion is 0.37 µm (diff/tap.15b). The n tap of a deep n-well ring keeps 0.76 µm from the p tap (diff/tap.20 with diff/tap.17 and 19).

``draw_tap_grid(cell, xs, ys, tap_type, net)`` draws strips of the same tap across the whole width at each of ``ys`` and up each of ``xs`` between them, cut as a ring is, so that cells in a grid can share the strips between them. A PNP array takes its collector from such a grid.

Each pair, quad and mirror declares that all of its devices need a ring. ``make`` writes the declaration to ``build/rings/CELL.rings``, one line for each gate: the device, its polarity and the gate's rectangle in µm. ``make rings`` then runs the library's ring check on every declared cell::

    python -m segdblin.ringcheck build/gds/sample_pair.gds build/rings/sample_pair.rings

The check reads the drawn GDS. For each declared gate it finds the poly over diffusion there, checks its implant against the polarity, and counts the closed loops of tap under li and met1 that hold the gate in their hole. A ring counts only if every point of it lies within 1 µm of a licon on its tap and of an mcon on it. Exactly one such loop of the right tap type must hold each gate, and all gates of one device must sit in the same loop. No gap is closed by any tolerance, so a cut just 5 nm wider than the tap spacing rule (0.27 µm) opens the ring. The check prints a line for each device and ends with ``ring check: PASS`` or ``ring check: FAIL``. A failing gate is named with its place and the reason (missing, open in tap, li or met1, does not enclose, uncontacted, or enclosed by two rings). A missing or garbled GDS or declaration fails as well, with exit status 2.

``make fault-checks`` plants the two ring faults of ``tests/faults/`` in copies of the project and runs the ring check, drc, lvs and pex on ``sample_pair`` in each. In its run on 01de0fc they were seen as follows.

.. list-table::
   :header-rows: 1

   * - fault
     - ring check
     - drc
     - lvs
     - pex
   * - ``ring_removed``, the ring not drawn
     - fails (``missing: no p-tap``)
     - fails (Magic's LU.2 at 14 points; the KLayout deck finds nothing)
     - fails (port B lacks three bodies, which land on an untied substrate net)
     - passes
   * - ``ring_opened``, a 1 µm gap through the top side
     - fails (``open: the p-tap around it``)
     - passes
     - passes
     - passes

A removed ring is seen by drc and lvs only in a cell as small as the sample, where no other tap lies within 15 µm and the substrate under the devices is a net of its own. Inside a block, where other taps lie within 15 µm and the substrate is one net, neither is expected to see it, but no block has been run with a ring removed yet. An opened ring passes every check but the ring check even in the sample, and extraction sees neither fault. The thick-oxide marker, HVNTM and a PMOS row's n-well are drawn with the devices, not with the ring, so the devices without their ring still extract as the thick-oxide devices of the netlist.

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

The sizes and the control window, 1.38 to 2.23 V, come from the corner probe in ``neg_probe.rst``, which sized the NEG together with its converter for an ideal V_bias at every corner and temperature. The probe on the library's rail at 3.0, 3.3 and 3.6 V kept them (``rail.rst``). With the bias in place V_bias misses the band at most points (``bias.rst``).

``make neg-bench`` runs ``benches/neg.sp`` at tt and 27 °C through ``python -m segdblin.benches.neg``, with VREG held at 2.380 V and V_bias at 1.24 V. Its log in ``build/bench/neg/neg.log`` holds V_yx against V_ctrl from 0.6 to 3.0 V in 5 mV steps, and it prints the figures of V_yx over the window: ``span_db = 13.3646``, ``error_db = 0.276299`` and ``slope_db_per_v = -16.3726``. The same deck runs at any corner, on the schematic or on the extracted cell, with ``signoff sim signoff/dblin_vga.toml neg --corner ss``. In sign-off it is judged at tt only, by the rows ``neg_vyx_span`` and ``neg_vyx_error``, because its rail and V_bias are the tt values. The layout stacks M1, M2 and M3 from the bottom, with each port on a met3 trunk at the right edge.

NEG and converter in one ring
-----------------------------

``NegConverterSizing(neg=NegSizing(), converter=ConverterSizing())`` in ``segdblin/blocks/neg_converter.py`` draws the cell ``neg_converter``. It holds the NEG's M1, M2 and M3, drawn and netlisted exactly as in ``neg``, and the converter's M4 to M7, all inside one p-tap guard ring on VSS. The cell ``neg`` stays as it is.

.. list-table::
   :header-rows: 1

   * - port
     - description
   * - VREG
     - internal rail, sources of M3, M4 and M5 and their n-well
   * - VSS
     - ground, sources of M1, M6 and M7 and the outer ring
   * - VCTRL
     - gain control voltage, on the gate of M2
   * - VBIAS
     - bias voltage, on the gate of M1
   * - VX
     - drain of M1, source of M2 and gate of M4
   * - VY
     - drain of M2, gate and drain of M3 and gate of M5
   * - VCN
     - drains of M4 and M6, gate of M6
   * - VCP
     - drains of M5 and M7, gate of M7

M4 and M5 are one common-centroid pair and M6 and M7 another. Each pair is drawn in the two rows of ``DiffPair``, with a dummy at each row end, but without the pair's own ring. ``ConverterSizing`` gives each of them four fingers, 0.875 by 20 µm for M4 and M5 and 1.5 by 12 µm for M6 and M7, which keeps the width over length of attempt a5 of ``neg_probe.rst`` at the area that the mismatch run of ``converter.rst`` chose. Both devices of a pair must be equal, with a finger count that is a multiple of 4. Anything else is refused with the field named, for example ``converter.diode_n: 6 fingers is not a multiple of 4``.

The rows of M6 and M7 are placed at the bottom. Above them an n-well on VREG holds the rows of M4 and M5 with M3 over their right end, inside an n-tap ring on VREG, and M1 and M2 are stacked above the well at its right edge. The rows of the two pairs are centred on one another. The p-tap ring keeps at least 0.43 µm from the n-well, so that the n tap and the PMOS diffusion inside it keep the 0.76 µm of diff/tap.20 from the p tap. Every port runs on met2 to a met3 trunk right of the ring, where it is labelled, and the trunks of VCN and VCP sit side by side between those of VX and VY and run the same length, as in a pair. With the design's sizes the cell is 131.625 by 34.65 µm (4561 µm²), and the rows of M4 and M5 set its width.

The netlist has one kit instance for each finger, with its ``ad``, ``as``, ``pd`` and ``ps``, and the dummies ``XDUM45_n`` on VREG and ``XDUM67_n`` on VSS. ``converter_subcircuit(ConverterSizing())`` in ``segdblin/blocks/converter.py`` gives the same converter lines, so a schematic bench that includes it beside ``neg`` has the converter as drawn. A pair of unequal devices, or of a finger count that is not a multiple of 4 such as the one-finger converters of the probe's earlier attempts, gets one line a finger for each device instead.

The cell declares M1 to M7 for the ring check, so ``make rings`` checks ``build/rings/neg_converter.rings``. M1, M2, M6 and M7 must sit in the p-tap ring and M3, M4 and M5 in the n-tap ring. ``tests/test_neg_converter_layout.py`` checks the port labels, the netlist against the sizing and the GDS, the wells on VREG, the pairs' centroids, the refusals and the ring check. It runs the ring check and compares the centroids for the design's sizes and again for four fingers of 0.42 by 9.6 µm (M4 and M5) and 0.5 by 4 µm (M6 and M7). It also removes the outer ring from a copy of the cell. The check then fails M6 and M7 as missing (no p tap within 15 µm) and M1 and M2 as open, because their own body taps lie within 15 µm but close no loop.

On commit be76b52, ``signoff run signoff/dblin_vga.toml --only drc,lvs,pex,lef -j 3 --out build/signoff/neg_converter_drawn`` passed drc, lvs, pex and lef on every listed cell. For ``neg_converter``, LVS matched 29 devices and 8 ports, and the R-C extraction holds every device under the kit's name at its drawn size, with 340.2 fF and 792 resistors of wiring. That run had the earlier sizes of 0.7 by 16 µm and 1 by 8 µm. With the design's sizes, drc, lvs, pex and lef passed on every listed cell in ``signoff run signoff/dblin_vga.toml -j 5`` on commit fb74cba, and ``make rings`` passed.

Regulated rail
--------------

``RailSizing`` in ``segdblin/blocks/rail.py`` draws the cell ``rail``, which holds VREG at a 1.206 V core voltage plus the V_SG of a replica of M3 (``rail.rst``). Its ports are VDD, VSS, VCORE (a gate only), IREF (1.5 µA in) and VREG. The port table of ``rail.rst`` gives what the bias must deliver on VCORE and IREF. Each part is one of the library's primitives, placed with its ports on the rail's nets, and the netlist is made of the primitives' own netlists with their nets renamed, dummies included.

``make rail-study`` runs the corner probe of the NEG and converter on the rail at 3.0, 3.3 and 3.6 V, the rail's loop gain at every corner with V_ctrl at 0 V, both window ends and VDD, its 40-seed mismatch run, the supply-rejection attempts and the needs of VCORE and IREF. ``python -m segdblin.benches.rail --corner sf --temp -40 --vdd 3.0`` runs the rail's bench on the library's netlists and prints its figures.

Each port is labelled on its met2 track. CL, CC, CG and CN sit side by side in the lower row, with the two NMOS pairs MA and MB beside them and level with their tops. The mirrors MN and MS and the single devices MR, MC, MF, MK, MJ, MD, MV, MW and MP sit in the upper row, and each single device is routed to met3 trunks at its right as in ``neg``. The tracks run between the two rows. Every trunk, a via stack on the side of each guard ring that faces the tracks, and each plate of the four arrays run in a met3 column to their track. A bottom-plate column rises straight from the plate. A top-plate column starts on a via3 on a met4 tab above the bus, so that it keeps the 1.34 µm from the capm that Magic requires of unrelated metal3 (capm.11). MR's n-well is on REP and the other n-wells are on VDD, and the layout refuses two n-wells closer than 2.0 µm (Magic's nwell.8) unless they overlap on one net. The cell is 353.345 by 58.09 µm (20526 µm²), and the upper row sets its width.

``tests/test_rail_layout.py`` checks that every port is labelled on metal of its own net, that the ring declarations of the pair and the mirrors are moved with them and pass the ring check, and that the GDS holds one gate for each MOS instance of the netlist (nfet and pfet apart) and one capm for each MiM instance.

Constant-gm bias
----------------

``BiasSizing`` in ``segdblin/blocks/bias.py`` draws the cell ``bias``, a beta multiplier whose resistor is the triode stack RS, with the core voltage branch over the stack RC and the temperature branch that sets V_bias (``bias.rst``). Its ports are VDD, VSS, VBIAS, VCORE and IREF. It is laid out by the same ``two_row_layout`` as the rail, without MiM arrays: the NMOS mirror MN and the stacks RS and RC sit in the lower row, and the PMOS mirror MP and the single devices MM, MC, MR, MQ, MB, MU and MK in the upper row. MR and MQ have their n-well on MRS and the other n-wells are on VDD. The cell is 363.805 by 23.945 µm (8711 µm²).

``tests/test_bias_layout.py`` checks that every port is labelled on metal of its own net, that the netlist holds each part's devices at their model, W and L, dummies included, that the GDS holds one gate for each of them, that the n-wells are on VDD and MRS and keep their distance, and that the rings of MP, MN, RS and RC are declared for each of their gates and pass the ring check. ``tests/test_bias_handcalc.py`` compares the core current with the square-law constant-gm current from K of one MN unit and the stack's resistance, and ``tests/test_bias_ports.py`` holds IREF and VCORE over the supply to the rail's port table, which they miss today (``bias.rst``).

Gilbert cells and the block
---------------------------

``GilbertSizing`` in ``segdblin/blocks/gilbert.py`` holds the sizes of one pseudo-folded Gilbert cell with its common-mode loop, and its defaults are cell 2. ``FIRST_CELL`` in ``segdblin/blocks/dblin_vga.py`` gives cell 1 fewer tail fingers, narrower loads and a narrower RL. ``gilbert_subcircuit(sizing, name)`` writes a cell's netlist from the primitives' own netlists with their nets renamed, dummies included. With ``load_gate`` set to a net other than GL, only the gates of the loads move to that net, which opens the common-mode loop there and adds GL and that net as ports. ``VgaSizing`` holds the bias, the rail, the NEG with its converter and both cells, and ``vga_netlist()`` writes the top ``dblin_vga`` and every part cell into one file, which ``make`` writes to ``build/spice/dblin_vga.spice``. The cells and the top are not laid out yet, so they have no GDS or LEF. The circuit, the sizes and the figures are in *Gilbert cells and the block*.

.. list-table::
   :header-rows: 1

   * - port of a cell
     - description
   * - VDD
     - supply
   * - VSS
     - ground, on the sources of the tails and the body of every NMOS
   * - VREG
     - the rail, on the n-wells of the stacks RL, RP and RN and on the gate of MF, the amplifier's reference input
   * - VBIAS
     - bias voltage, on the gate of the amplifier's tail MS only
   * - VCN, VCP
     - gates of tails A and B only, from M6 and M7 of the converter
   * - INP, INN
     - inputs, on the gates of the quad
   * - OUTP, OUTN
     - outputs, whose common mode sits at V_reg

.. list-table::
   :header-rows: 1

   * - port of the block
     - description
   * - VDD
     - supply, 3.0 to 3.6 V
   * - VSS
     - ground
   * - INP, INN
     - inputs, common mode 2.1 to 2.4 V at every supply
   * - OUTP, OUTN
     - outputs, common mode at V_reg
   * - VCTRL
     - gain control voltage, window 1.38 to 2.23 V

The block instantiates ``bias``, ``rail``, ``neg_converter``, ``gilbert_1`` (INP and INN to MIDP and MIDN) and ``gilbert_2`` (MIDP and MIDN to OUTP and OUTN). The control window is 1.38 to 2.23 V (``WINDOW`` of the NEG), and the gain falls as V_ctrl rises across it. The input common mode may lie anywhere from 2.1 to 2.4 V at every supply (``INPUT_RANGE``), and the gain bench runs both ends of that range. ``tests/test_gilbert.py`` checks the cell's ports, that every line is a kit device without ``m=``, the cross-coupling of the quad, the nets of the tails, that every stack is a pfet with its gate on VSS and its body on VREG, CG within 3 to 5 pF by area, the opened loop, the ports and instances of the top, the cascade of the two cells, and that the block holds no ideal element.

``make gilbert-study`` runs the cells' sizing attempts and ``python -m segdblin.study.block_currents``, which reads the largest current of each part over the window. The table sets the plan's budget at the worst corner beside the currents in µA from that study's run on commit 5270b4a. The cells' figures leave out their amplifiers. Each part has its own largest value over the window, so the parts add up to more than the total.

.. list-table::
   :header-rows: 1

   * - part
     - budget (µA)
     - ff, -40 °C, 3.6 V
     - ff, 125 °C, 3.6 V
     - ss, -40 °C, 3.0 V
     - tt, 27 °C, 3.3 V
   * - cell 1
     - 200
     - 145.3
     - 67.3
     - 129.8
     - 97.2
   * - cell 2
     - 350
     - 233.1
     - 107.3
     - 208.9
     - 155.7
   * - CMFB amplifiers
     - 120
     - 3.1
     - 1.8
     - 2.9
     - 2.4
   * - NEG
     - 40
     - 16.1
     - 8.9
     - 14.6
     - 11.8
   * - converter
     - 60
     - 6.6
     - 3.1
     - 6.3
     - 4.6
   * - bias
     - 100
     - 18.7
     - 12.8
     - 15.8
     - 14.5
   * - reference
     - 40
     - not built
     - not built
     - not built
     - not built
   * - replicas and servo
     - 80
     - not built
     - not built
     - not built
     - not built
   * - rail, less what it hands on at VREG
     - 50
     - 42.8
     - 30.0
     - 39.5
     - 35.5
   * - total
     - 1040
     - 460.2
     - 229.6
     - 411.8
     - 318.1

The budget adds up to 1040 µA against the 2 mA of the row ``supply_current``, and on the schematic the gain bench gives at most 0.459 mA (ff, -40 °C, 3.6 V).

Sizing study
------------

``make study`` runs the three steps of the sizing study in ``study.rst``. The triode fit gives θ and α of the thesis's equation 3.17 for nfet_g5v0d10v5 and pfet_g5v0d10v5, with K fixed from the model card, twice: once with the threshold that ngspice reports, which the NEG's design uses, and once with V_TH fitted as a third parameter. The dual-Taylor step recomputes the x ranges of the thesis's Table III and finds the same ranges on the V_yx curve of ``benches/neg.sp``. The tracking step compares V_cpn with sqrt(K4,5/K6,7) V_yx over the window at every corner and temperature.

Corners of the kit
------------------

In this kit's thick-oxide models the section named fs gives the weaker nfet_g5v0d10v5 and the stronger pfet_g5v0d10v5, and sf the reverse. At 27 °C and W/L 10/1 µm, the nfet's V_th is 0.890 V at fs, 0.815 V at tt and 0.740 V at sf, and the pfet's \|V_th\| is 0.903, 0.990 and 1.078 V (``tests/test_kit_corners.py``, which fails if this changes). Find the worst corner of a part by simulation, not from the corner's name.

Benches
-------

A bench is a plain ngspice deck with a title line. It instantiates cells by name and prints its figures as ``name = number``. ``signoff`` supplies the models, the corner, the temperature and the cells, so you can run any listed bench at a corner with ``signoff sim signoff/dblin_vga.toml BENCH --corner ss``, on the extracted netlist or, with ``--schematic``, on the schematic.

The decks kept as files are in ``benches/``. The Python that writes a deck, runs it and reads its figures is beside them in the package ``segdblin.benches``: ``rail`` is the rail's bench, with V_ctrl at 0 V, both window ends and VDD, ``biased`` puts the bias in front of the rail and the NEG, ``neg`` runs ``benches/neg.sp``, and ``generator`` holds the NEG and converter as a load, with the ideal sources that stand in for the bias in the rail's bench. The studies of ``segdblin.study`` take their test circuits from there.

``segdblin.benches.biased`` runs the NEG and converter on the rail with the cell ``bias`` giving the rail's VCORE and IREF and the NEG's V_bias, so that VDD and V_ctrl are its only ideal sources. A 0 V source, VBIASSUPPLY, sits between VDD and the bias's supply and reads its current. ``python -m segdblin.benches.biased --corner ss --temp -40 --vdd 3.0`` runs it on the library's netlists, and ``--analyses sweep`` or ``--analyses ramp`` runs one of its two analyses. The sweep gives ``span_db`` and ``error_db`` of V_cpn over the window in 10 mV steps, and ``bias_ua``, ``vbias_v`` and ``core_v`` at the operating point at V_ctrl,lo. It steps V_ctrl as a staircase in a transient, each level held 2 µs and read at the end of its hold, because under signoff's HSPICE-compatible mode a dc sweep of this circuit ran about four times longer. On the schematic at tt, 27 °C and 3.3 V the staircase gave 13.4628 dB and 0.3712 dB against 13.4647 dB and 0.3704 dB from a dc sweep of the same deck (``tests/test_biased_bench.py``, on commit 9d230a9). The ramp gives ``startup_us``, the longest time after a 100 µs VDD ramp until V_bias, VCORE or V_reg stays within 1 % of its operating point, at V_ctrl 0 V and V_ctrl,lo. A node that is still outside its band at the end of the record fails the bench, which then prints no figure. Sign-off runs the two analyses as the benches ``biased`` and ``biasstep`` on the extracted ``bias``, ``rail`` and ``neg_converter`` (before commit d155b0f on ``neg`` with the probe's converter as a schematic). On commit 9d230a9, ``signoff run signoff/dblin_vga.toml --only drc,lvs,pex,lef,spec,faults`` took 504 s on this machine's eight cores for every row and fault of the configuration and gave these figures for the bias's rows:

============  =======================  ==============  ========  =================  ===============================================
row           figure                   limit           worst     at                 points outside the limit
============  =======================  ==============  ========  =================  ===============================================
bias_span     ``biased.span_db``       at least 12 dB  12.13 dB  sf, 125 °C, 3.6 V  none
bias_error    ``biased.error_db``      at most 0.4 dB  0.900 dB  fs, -40 °C, 3.0 V  34 of 45, all but tt and ff at 27 °C, ss at 125 °C and sf at -40 °C, 3.3 and 3.6 V
bias_current  ``biased.bias_ua``       at most 100 µA  19.17 µA  sf, -40 °C, 3.6 V  none
bias_startup  ``biasstep.startup_us``  at most 20 µs   0 µs      every point        none
============  =======================  ==============  ========  =================  ===============================================

A start-up of 0 µs means that V_bias, VCORE and V_reg were already within 1 % of their operating points when the ramp ended, because the bias and the rail follow a 100 µs ramp. The error row now holds 0.35 dB, and its figures on the drawn converter are in ``converter.rst``.

``segdblin.benches.negmismatch`` runs the drawn ``neg_converter`` at tt, 27 °C and 3.3 V on the corner probe's rail follower (a replica of M3 on a 1.2 V core and an ideal source), with V_bias at 1.24 V from an ideal source, and sweeps V_ctrl over the window in 10 mV steps with a dc sweep. It prints ``gain_error_db``, twice the dB error of V_cpn, which is the error of the gain law of two Gilbert cells, ``error_db``, ``span_db``, ``cpn_low_mv`` and ``cpn_high_mv`` at the window ends, and ``yx_gain_error_db``, the same gain-law error from V_yx alone. ``python -m segdblin.benches.negmismatch --seed 7`` runs it on the library's netlists with the kit's mismatch section and seed 7, and without ``--seed`` on the tt section. Sign-off runs it as the bench ``negmismatch`` with 40 seeds for the row ``neg_mismatch_error`` (``converter.rst``). ``tests/test_negmismatch.py`` compares the window ends with two operating points of the same deck within 0.05 mV, and holds the gain-law error at twice the V_cpn error of a bent curve fitted again with numpy.

Every deck that the project writes or keeps runs through ``segdblin.ngspice.run_deck``. It writes the deck into its run folder, runs ngspice in batch on one thread with the kit found under ``PDK_ROOT``, and keeps the log beside the deck. A run fails with ``RunError`` when ngspice exits with a non-zero status, when a line of the log reports an error, or when the log lacks the line that the deck prints last. ``run_kept`` does the same for a deck of ``benches/`` with its include lines pointed at other netlists. No run has a time limit. The deck's own counts (time steps, points and ngspice's iteration limits) bound it, and a run that stops early fails because its last line is missing. ``tests/test_ngspice.py`` fails when any other Python file of the package or the tests, a test script, the Makefile or the CI script starts ngspice.

``signoff`` runs ngspice with its own ``.spiceinit``, which sets one thread and the HSPICE-compatible mode (``ngbehavior=hsa``) that the kit's models expect. In that mode a dc sweep of the rail with the NEG needed about 40 times as many Newton iterations as in the default mode, while transient runs took the same time, so the rail's bench sweeps its supply as a slow transient (``rail.rst``).

``benches/gain.sp`` is the gain bench of the block. It drives INP and INN at both ends of the stated input common-mode range, 2.1 and 2.4 V at every supply, sweeps the control window at each in 11 points, and prints the worse value of every figure. Each point is one AC run from 1 MHz to 1 GHz with 0.5 pF on each output, and the operating point of that run gives the output common mode, the supply current, V_cpn and the least saturation margin. The figures are ``span_db``, ``error_db``, ``bw_mhz``, ``cm_shift_mv``, ``idd_ma``, ``error_within_1p5db``, ``slope_db_per_v``, ``gain_lo_db``, ``gain_hi_db``, ``margin_mv``, ``cell1_added_db`` and ``cell2_added_db``. The deck also prints a ``gain.level`` line for each input level and a ``gain.point`` line for each point. ``python -m segdblin.benches.gain --corner ss --temp -40 --vdd 3.0`` runs it on ``build/spice/dblin_vga.spice`` through ``run_kept``, ``make gain-bench`` runs it at tt, 27 °C and 3.3 V, and signoff runs it as the bench ``gain``.

``segdblin.benches.cmloop`` opens the common-mode loop of each cell at the gates of its loads and injects a voltage in series and a current in shunt there, at V_ctrl 1.38 V, 2.23 V, 0 V and VDD. ``segdblin.loopgain`` combines the two injections into the loop gain by Middlebrook's method and gives its DC gain, its highest crossing and its least phase margin. The bench prints ``phase_margin_deg``, ``dc_gain_db``, ``crossing_mhz`` and the margin of each of its 8 loops. ``python -m segdblin.benches.cmloop --corner fs --temp 125 --vdd 3.6`` runs it on the library's netlist, ``make cmloop-bench`` runs it at tt, 27 °C and 3.3 V, and signoff runs it with ``--signoff`` as the bench ``cmloop``. The definitions, checks and results of both benches are in *Gilbert cells and the block*, sections Gain bench and Common-mode loop bench.

The noise and step benches of the specification are not built yet. These rules hold for the step bench when it is.

* ``step.overshoot_pct`` is the largest excursion past the final value, on the side opposite the first peak, as a percentage of the first peak's distance from the final value. The record starts at the step's edge, and the first peak is the first turning point that reaches a tenth of the largest distance from the final value. The level before the edge is no peak, however far it sits from the final value, so the line change of V_reg after a supply step does not read as a first peak. A node that is pushed away and returns without ringing reads 0 %, whatever its operating value. ``segdblin.settle.overshoot_pct`` computes it, and the rail's bench uses it for V_reg after each supply step, together with ``segdblin.settle.peak_excursion``, V_reg's largest distance from its final value.
* The step bench injects the common-mode current step at the outputs of both Gilbert cells, at V_ctrl,lo and at V_ctrl,hi, and reports the largest overshoot of every loop together with that of V_reg after the supply step.

Package layers
--------------

Imports run one way, from the top of this table down. A module imports from its own layer and the layers below it, and no module imports a module that imports it back. ``tests/test_imports.py`` walks every import of the package, those inside functions too, and fails on one that runs upward or in a circle.

=======  ========================================================================================
layer    modules
=======  ========================================================================================
study    ``segdblin.study``: the corner probe, the converter's mismatch study, the rail's and the bias's studies, the sizing study, the Gilbert cells' sizing attempts and the block's currents
benches  ``segdblin.benches``: the Python of the benches
blocks   ``segdblin.blocks`` (the NEG, the converter, the cell that holds both, the rail, the bias, the Gilbert cell and the block ``dblin_vga``, with their design sizes), ``build``
layout   ``segdblin.layout``, ``views``, ``ringcheck``
kit      ``segdblin.tech``, ``devices``, ``modelcard``, ``ngspice``, ``drains``
units    ``units``, ``netlist``, ``measure``, ``settle``, ``handcalc``, ``loopgain``
=======  ========================================================================================

The design's sizes live in ``segdblin.blocks``, and the studies import them from there. The corner probe's last attempt, a6, is built from ``NegSizing``, ``ConverterSizing``, the control window ``WINDOW`` and the rail's ``FOLLOWER_CORE`` and ``REFERENCE_CURRENT``. ``FOLLOWER_CORE`` (1.2 V) is the core of the probe's ideal follower, and ``CORE_VOLTAGE`` (1.206 V) the rail's VCORE, re-centred for the same V_reg.

Sign-off
--------

``signoff/dblin_vga.toml`` lists every cell with its three views: one sample of each primitive (``sample_nfet_g5v0d10v5``, ``sample_pfet_g5v0d10v5``, ``sample_pair``, ``sample_pair_p``, ``sample_quad_dnw``, ``sample_mirror``, ``sample_mirror_p``, ``sample_stack``, ``sample_stack_p``, ``sample_mim``, ``sample_pnp`` and ``sample_res``), each part cell of the block (``neg``, ``neg_converter``, ``rail`` and ``bias`` so far), and the top cell ``dblin_vga``, which has a schematic (``build/spice/dblin_vga.spice``) and no layout yet. It includes the locked specification ``signoff/dblin_vga.limits.toml`` and runs every simulation with ``rshunt = 1e12``, so a gate that is left open settles at VSS instead of voiding the run. Besides the locked rows, the configuration holds rows of the project's own for the NEG (``neg_probe_error``, ``neg_probe_span``, ``neg_probe_missed`` and ``neg_probe_cpn_high``), which run the corner probe of ``neg_probe.rst`` on the extracted ``neg_converter`` at every corner, ``neg_mismatch_error``, which runs ``negmismatch`` on the extracted ``neg_converter`` with 40 seeds (``converter.rst``), and for the rail (``rail_level``, ``rail_quiescent``, ``rail_dropout``, ``rail_line``, ``rail_startup``, ``rail_overshoot``, ``rail_excursion`` and ``rail_rejection``), which run the rail's bench as the three benches ``rail``, ``railsweep`` and ``railstep`` on the extracted ``rail`` and ``neg``, with V_ctrl at 0 V, both window ends and VDD (``rail.rst``). The extracted netlists that the benches run on hold wire and contact resistance as well as capacitance (``parasitics = "rc"``, set by the locked specification). Every listed bench is used by at least one row. The fault ``ring_removed`` applies ``tests/faults/ring_removed.patch`` to a copy of the project, which draws the pairs without their ring, and expects the ring check on ``sample_pair`` to fail with ``missing: no p-tap``. The fault ``ring_opened`` applies ``tests/faults/ring_opened.patch``, which cuts a 1 µm gap through the top side of the ring, and expects ``open: the p-tap around it``. The rows ``bias_span``, ``bias_error``, ``bias_current`` and ``bias_startup`` run the benches ``biased`` and ``biasstep`` (see Benches). The fault ``bias_startup_removed`` applies ``tests/faults/bias_startup_removed.patch``, which draws the bias without its start-up MU and MK, and runs the start-up row's bench at ss on the extracted copy with ``signoff sim``. The bench exits with 1 on a node that never settles, and signoff takes such a run for one that it could not judge, not for a failed row, so the fault gives the command and expects the bench's words ``never settles`` instead of naming the row with ``fails``. In the run on commit 9d230a9 the fault was caught. On the bias of an earlier commit, which had the same start-up, V_bias and V_reg stayed off after the ramp at -40 °C without MU and MK, while at 125 °C the core started on the devices' leakage alone, so the fault is caught by the cold points. Everything that is not met yet is a row of ``signoff/pending``, which CI prints.

Because ``dblin_vga`` has a schematic, each row on it runs as its item ROW/schematic on that schematic, while the item ROW, which needs the layout, stays open on the pending list until the block is laid out. The gain bench's rows are ``span``, ``error``, ``bandwidth``, ``cm_shift`` and ``supply_current`` at every corner, temperature and supply, ``mismatch_error`` over 40 seeds at tt, and the stretch row ``span_stretch``. On the schematic ``error`` misses at 6 of 45 points of the bench, where the bias lands V_bias outside its band. The bench reads the error at 11 points of V_ctrl, which understates it near the window's ends, and read in 5 mV steps the row also misses at ff and fs at 125 °C and at fs and sf at 27 °C (*Gilbert cells and the block*, section Results at 45 points). The miss is listed as ``dblin_vga:spec:error/schematic``. The row ``cm_phase_margin`` is the project's own. It runs the bench ``cmloop`` at every corner at -40 and 125 °C and at 3.0 and 3.6 V, and holds the least phase margin of both cells' loops at 45° or more. The rows ``startup`` and ``stability`` wait for the step bench. The results on the schematic are in *Gilbert cells and the block*.
