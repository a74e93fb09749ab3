MiM array sample, plate-to-plate capacitance on its extracted netlist, tt, 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/sample_mim.spice
.option rshunt=1e12
.temp 27

* drive the top plate and hold the bottom plate through its own source
* Capacitance from either plate to the substrate goes to node 0, so it doesn't pass through VBOT.
VTOP top 0 dc 0 ac 1
VBOT bot 0 dc 0
XMIM top bot sample_mim

.control
* one thread a run
set num_threads=1
ac lin 1 1meg 1meg
let plate = imag(i(vbot)) / (2 * pi * 1e6)
echo "plate_cap_f = $&plate"
.endc
.end
