* tsense_p supply bench
* ==============================================================================
*  supply.sp    output shift over VDD 3.0 to 3.6 V
* ==============================================================================

Vdd vdd 0 {vdd}
Xdut vdd 0 out tsense_p
Cload out 0 1p
* Under ngbehavior=hsa, which the kit asserts, ngspice solves every point of a
* dc sweep as a fresh operating point, and its direct Newton fails unless the
* loop nodes start near the on state. The control block first moves these
* seeds to the block's own operating point at the corner.
.param drop_out=1.15 drop_vo2p=2.3 seed_vo3p=0.85 seed_vbn=1.15 seed_x4=0.21 seed_x5=0.21
.nodeset v(out)={vdd-drop_out} v(xdut.vo2p)={vdd-drop_vo2p} v(xdut.vo3p)={seed_vo3p}
.nodeset v(xdut.vbn)={seed_vbn} v(xdut.x4)={seed_x4} v(xdut.x5)={seed_x5}

.control
set reading = "v(vdd)-v(out)"
set held_node = "v(xdut.vo3p)"
set seed_names = ( drop_out drop_vo2p seed_vo3p seed_vbn seed_x4 seed_x5 )
set seed_readings = ( "v(vdd)-v(out)" "v(vdd)-v(xdut.vo2p)" "v(xdut.vo3p)" "v(xdut.vbn)" "v(xdut.x4)" "v(xdut.x5)" )
* OUT and VO2P hang from VDD
set seed_vdd = 3.0
.endc
.include $ROOT/benches/common/seed.sp
.include $ROOT/benches/common/supply.sp
