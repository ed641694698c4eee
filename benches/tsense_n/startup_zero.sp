* tsense_n startup_zero bench
* ==============================================================================
*  startup_zero.sp    settling from the powered zero state
* ==============================================================================

Vdd vdd 0 {vdd}
Xdut vdd 0 out tsense_n
Cload out 0 1p
.nodeset v(out)=0.9

* The initial operating point holds these nodes in the zero state, and without
* uic the same lines also reach every extracted piece of each net.
.ic v(xdut.vo3)={vdd} v(xdut.vbp)={vdd} v(xdut.x4)={vdd} v(xdut.x5)={vdd} v(xdut.vo2)=0 v(out)=0

.control
set reading = "v(out)"
set held_node = "v(out)"
set transient = "0.1u 300u 0 0.5u"
set ramp_end = 0
.endc
.include $ROOT/benches/common/settle.sp
