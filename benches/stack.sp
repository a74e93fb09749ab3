Triode stack sample, resistance at one bias, tt, 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/spice/sample_stack.spice
.option rshunt=1e12
.temp 27

* low end and body at 0 V, 50 mV on the high end and 1.8 V on the gate
VHIGH high 0 0.05
VGATE gate 0 1.8
XSTACK 0 high gate 0 sample_stack

.control
* one thread a run
set num_threads=1
op
let resistance = v(high) / (-i(vhigh))
let bottom = @m.xstack.xm_0.msky130_fd_pr__nfet_g5v0d10v5[vth]
let top = @m.xstack.xm_3.msky130_fd_pr__nfet_g5v0d10v5[vth]
echo "stack_resistance = $&resistance"
echo "vth_bottom = $&bottom"
echo "vth_top = $&top"
.endc
.end
