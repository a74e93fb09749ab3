NEG schematic bench, tt, 27 C, fixed rail and ideal bias
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/spice/neg.spice
.option rshunt=1e12
.temp 27

* hold the rail and the bias with ideal sources
VREG vreg 0 2.380
VBIAS vbias 0 1.24
VCTRL vctrl 0 1.38
XNEG vreg 0 vctrl vbias vx vy neg

.control
* one thread a run
set num_threads=1
set height=1000
set width=120

* print the table from 0.6 to 3.0 V in 5 mV steps
dc VCTRL 0.6 3.0 0.005
let vyx = v(vy) - v(vx)
print v(vx) v(vy) vyx

* measure over the window only
dc VCTRL 1.38 2.23 0.01
let control = v(vctrl)
let vyx = v(vy) - v(vx)
let level = 20 * log10(vyx)
let last = length(level) - 1
let span = level[0] - level[last]
let dx = control - mean(control)
let dy = level - mean(level)
let slope = mean(dx * dy) / mean(dx * dx)
let error = vecmax(abs(dy - slope * dx))
print control vyx
echo "span_db = $&span"
echo "error_db = $&error"
echo "slope_db_per_v = $&slope"
.endc
.end
