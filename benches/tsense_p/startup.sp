* tsense_p startup bench
* ==============================================================================
*  startup.sp    settling after a 10 us supply ramp from 0 V
* ==============================================================================

* The dc value serves the reference, and the ramp serves the transient.
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Xdut vdd 0 out tsense_p
Cload out 0 1p
.nodeset v(out)={vdd-1.15}

* Under uic ngspice starts a node from its nodeset, so OUT is put back to 0 V.
.ic v(out)=0

.control
set reading = "v(vdd)-v(out)"
set held_node = "v(xdut.vo3p)"
set transient = "0.1u 300u 0 0.5u uic"
set ramp_end = 0
.endc
.include $ROOT/benches/common/settle.sp
