Ratioed pfet mirror sample, tt, 27 C, output held at the input's voltage
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/spice/sample_mirror_p.spice
.option rshunt=1e12
.temp 27

* reference current out of the input, output drain copied from the input so both see one V_DS
VDD vdd 0 3.3
IREF in 0 10u
EOUT copy 0 in 0 1
VOUT out copy 0
XMIRROR in out vdd vdd sample_mirror_p

.control
* one thread a run
set num_threads=1
op
let iout = i(vout)
let ratio = iout / 10u
echo "vin = $&v(in)"
echo "iout = $&iout"
echo "ratio = $&ratio"
.endc
.end
