Triode stack resistance at one bias, tt, 27 C
.lib LIBRARY tt
.include NETLIST
.option rshunt=1e12
.temp 27

* low end and body at 0 V, the high end and the gate held
VHIGH high 0 HIGH_END
VGATE gate 0 GATE_BIAS
XDUT 0 high gate 0 sample_stack

.control
op
let resistance = v(high) / (-i(VHIGH))
let bottom = @m.xdut.xm_0.msky130_fd_pr__nfet_g5v0d10v5[vth]
let top = @m.xdut.xm_3.msky130_fd_pr__nfet_g5v0d10v5[vth]
echo "stack_resistance = $&resistance"
echo "vth_bottom = $&bottom"
echo "vth_top = $&top"
.endc
.end
