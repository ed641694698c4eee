* tsense_n current bench
* ==============================================================================
*  current.sp    supply current at the corner
* ==============================================================================

Vdd vdd 0 {vdd}
Xdut vdd 0 out tsense_n
Cload out 0 1p
* loop nodes seeded as in tempsweep.sp
.nodeset v(out)=1.2 v(xdut.vo2)=2.3 v(xdut.vo3)={vdd-1.2}

.control
set reading = "v(out)"
set held_node = "v(out)"
.endc
.include $ROOT/benches/common/current.sp
