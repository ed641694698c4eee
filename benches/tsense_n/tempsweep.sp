* tsense_n tempsweep bench
* ==============================================================================
*  tempsweep.sp    output against temperature, -20 to 100 C
* ==============================================================================

Vdd vdd 0 {vdd}
Xdut vdd 0 out tsense_n
Cload out 0 1p
* Under ngbehavior=hsa, which the kit asserts, ngspice solves every point of a
* dc sweep as a fresh operating point, and its direct Newton fails unless the
* loop nodes start near the on state. The control block first moves these
* seeds to the block's own operating point at the corner.
.param seed_out=1.3 seed_vo2=2.3 drop_vo3=1.15 drop_vbp=1.35 drop_x4=0.17 drop_x5=0.17
.nodeset v(out)={seed_out} v(xdut.vo2)={seed_vo2} v(xdut.vo3)={vdd-drop_vo3}
.nodeset v(xdut.vbp)={vdd-drop_vbp} v(xdut.x4)={vdd-drop_x4} v(xdut.x5)={vdd-drop_x5}

.control
set reading = "v(out)"
set held_node = "v(out)"
set seed_names = ( seed_out seed_vo2 drop_vo3 drop_vbp drop_x4 drop_x5 )
set seed_readings = ( "v(out)" "v(xdut.vo2)" "v(vdd)-v(xdut.vo3)" "v(vdd)-v(xdut.vbp)" "v(vdd)-v(xdut.x4)" "v(vdd)-v(xdut.x5)" )
set sweep = "-20 100 1"
set floors
.endc
.include $ROOT/benches/common/seed.sp
.include $ROOT/benches/common/tempsweep.sp
