* tsense_p current bench
* ==============================================================================
*  current.sp    supply current at the corner
* ==============================================================================

Vdd vdd 0 {vdd}
Xdut vdd 0 out tsense_p
Cload out 0 1p
* loop nodes seeded as in tempsweep.sp
.nodeset v(out)={vdd-1.15} v(xdut.vo2p)={vdd-2.3} v(xdut.vo3p)=0.85

.control
set reading = "v(vdd)-v(out)"
set held_node = "v(xdut.vo3p)"
.endc
.include $ROOT/benches/common/current.sp
