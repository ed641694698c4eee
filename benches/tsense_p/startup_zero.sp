* tsense_p startup_zero bench
* ==============================================================================
*  startup_zero.sp    settling from the powered zero state
* ==============================================================================

Vdd vdd 0 {vdd}
Xdut vdd 0 out tsense_p
Cload out 0 1p
.nodeset v(out)={vdd-1.15}

* The initial operating point holds these nodes in the zero state, and without
* uic the same lines also reach every extracted piece of each net.
.ic v(xdut.vo3p)=0 v(xdut.vbn)=0 v(xdut.x4)=0 v(xdut.x5)=0 v(xdut.vo2p)={vdd} v(out)={vdd}

.control
set reading = "v(vdd)-v(out)"
set held_node = "v(xdut.vo3p)"
set transient = "0.1u 300u 0 0.5u"
set ramp_end = 0
.endc
.include $ROOT/benches/common/settle.sp
