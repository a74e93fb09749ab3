Ratioed nfet mirror sample, tt, 27 C, output held at the input's voltage
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/spice/sample_mirror.spice
.option rshunt=1e12
.temp 27

* reference current in, output drain copied from the input so both see one V_DS
VDD vdd 0 3.3
IREF vdd in 10u
EOUT copy 0 in 0 1
VOUT copy out 0
XMIRROR in out 0 0 sample_mirror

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
