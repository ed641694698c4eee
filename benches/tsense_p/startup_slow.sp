* tsense_p startup_slow bench
* ==============================================================================
*  startup_slow.sp    settling after a 10 ms supply ramp
* ==============================================================================

* The dc value serves the reference, and the ramp serves the transient.
Vdd vdd 0 dc {vdd} pwl(0 0 10m {vdd})
Xdut vdd 0 out tsense_p
Cload out 0 1p
.nodeset v(out)={vdd-1.15}

* Under uic ngspice starts a node from its nodeset, so OUT is put back to 0 V.
.ic v(out)=0

.control
set reading = "v(vdd)-v(out)"
set held_node = "v(xdut.vo3p)"
set transient = "1u 10.3m 0 2u uic"
set ramp_end = 10e-3
.endc
.include $ROOT/benches/common/settle.sp
