* tsense_n search feasibility bench
* ==============================================================================
*  search_feasible.sp    on state to 125 C and headroom at -20 C
* ==============================================================================

Vdd vdd 0 {vdd}
Xdut vdd 0 out tsense_n
Cload out 0 1p
* loop nodes seeded as in tempsweep.sp
.param seed_out=1.3 seed_vo2=2.3 drop_vo3=1.15 drop_vbp=1.35 drop_x4=0.17 drop_x5=0.17
.nodeset v(out)={seed_out} v(xdut.vo2)={seed_vo2} v(xdut.vo3)={vdd-drop_vo3}
.nodeset v(xdut.vbp)={vdd-drop_vbp} v(xdut.x4)={vdd-drop_x4} v(xdut.x5)={vdd-drop_x5}

.control
set reading = "v(out)"
set held_node = "v(out)"
set seed_names = ( seed_out seed_vo2 drop_vo3 drop_vbp drop_x4 drop_x5 )
set seed_readings = ( "v(out)" "v(xdut.vo2)" "v(vdd)-v(xdut.vo3)" "v(vdd)-v(xdut.vbp)" "v(vdd)-v(xdut.x4)" "v(vdd)-v(xdut.x5)" )
.endc
.include $ROOT/benches/common/seed.sp

.control
* on state and start-up share over the search range; the device currents
* are saved after the reset of seed.sp, which clears the list
save all @m.xdut.xmsi.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[id]
dc temp -20 125 5
let idd = -i(vdd)
let idd_min_na = vecmin(idd) * 1e9
let out_min_v = vecmin(v(out))
echo "idd_min_na = $&idd_min_na"
echo "out_min_v = $&out_min_v"
let share = vecmax(abs(@m.xdut.xmsi.msky130_fd_pr__nfet_g5v0d10v5[id]) / abs(@m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[id]))
echo "startup_share = $&share"
* points of the sweep in the share, 30 unless the save above is lost
let share_points = length(@m.xdut.xmsi.msky130_fd_pr__nfet_g5v0d10v5[id])
echo "share_points = $&share_points"

* headroom at -20 C; xm1_1 is M1's unit on VSS at two units, and the
* search puts in the last unit of the table's chain
option temp = -20
save all @m.xdut.xm1_1.msky130_fd_pr__nfet_g5v0d10v5[vth] @m.xdut.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xm4_0.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xm4_0.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xm4c_0.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xm4c_0.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xm5_0.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xm5_0.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xm5c_0.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xm5c_0.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
op
let m1 = v(xdut.vo3) - (v(xdut.vo2) - @m.xdut.xm1_1.msky130_fd_pr__nfet_g5v0d10v5[vth]) - 0.2
let m2 = v(xdut.vo2) - v(out) - @m.xdut.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let m3 = v(out) - @m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let m4 = abs(@m.xdut.xm4_0.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xm4_0.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let m4c = abs(@m.xdut.xm4c_0.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xm4c_0.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let m5 = abs(@m.xdut.xm5_0.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xm5_0.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let m5c = abs(@m.xdut.xm5c_0.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xm5c_0.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "room_m1 = $&m1"
echo "room_m2 = $&m2"
echo "room_m3 = $&m3"
echo "room_m4 = $&m4"
echo "room_m4c = $&m4c"
echo "room_m5 = $&m5"
echo "room_m5c = $&m5c"
.endc
