* tsense_p search feasibility bench
* ==============================================================================
*  search_feasible.sp    on state to 125 C, headroom at -20 C
* ==============================================================================

Vdd vdd 0 {vdd}
Xdut vdd 0 out tsense_p
Cload out 0 1p
* loop nodes seeded as in tempsweep.sp
.param drop_out=1.15 drop_vo2p=2.3 seed_vo3p=0.85 seed_vbn=1.15 seed_x4=0.21 seed_x5=0.21
.nodeset v(out)={vdd-drop_out} v(xdut.vo2p)={vdd-drop_vo2p} v(xdut.vo3p)={seed_vo3p}
.nodeset v(xdut.vbn)={seed_vbn} v(xdut.x4)={seed_x4} v(xdut.x5)={seed_x5}

.control
set reading = "v(vdd)-v(out)"
set held_node = "v(xdut.vo3p)"
set seed_names = ( drop_out drop_vo2p seed_vo3p seed_vbn seed_x4 seed_x5 )
set seed_readings = ( "v(vdd)-v(out)" "v(vdd)-v(xdut.vo2p)" "v(xdut.vo3p)" "v(xdut.vbn)" "v(xdut.x4)" "v(xdut.x5)" )
.endc
.include $ROOT/benches/common/seed.sp

.control
* on state and start-up share over the search range; the device currents
* are saved after the reset of seed.sp, which clears the list
save all @m.xdut.xmsi.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xm3p.msky130_fd_pr__pfet_g5v0d10v5[id]
dc temp -20 125 5
let idd = -i(vdd)
let onstate = (vecmin(idd) ge 20e-9) and (vecmin(v(xdut.vo3p)) ge 0.3)
echo "on_state = $&onstate"
let share = vecmax(abs(@m.xdut.xmsi.msky130_fd_pr__pfet_g5v0d10v5[id]) / abs(@m.xdut.xm3p.msky130_fd_pr__pfet_g5v0d10v5[id]))
echo "startup_share = $&share"
* points of the sweep in the share, 30 unless the save above is lost
let share_points = length(@m.xdut.xmsi.msky130_fd_pr__pfet_g5v0d10v5[id])
echo "share_points = $&share_points"

* headroom at -20 C; xm1p_1 stands for M1P's unit on VDD, which the
* search puts in as the last unit of the table's chain
option temp = -20
save all @m.xdut.xm1p_1.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xm2p.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xm3p.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xm4n_0.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xm4n_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xm4nc_0.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xm4nc_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xm5n_0.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xm5n_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xm5nc_0.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xm5nc_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
op
let vsg1 = v(vdd) - v(xdut.vo2p)
let m1 = v(vdd) - v(xdut.vo3p) - (vsg1 - abs(@m.xdut.xm1p_1.msky130_fd_pr__pfet_g5v0d10v5[vth])) - 0.2
let m2 = v(out) - v(xdut.vo2p) - abs(@m.xdut.xm2p.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let m3 = v(vdd) - v(out) - abs(@m.xdut.xm3p.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let m4 = abs(@m.xdut.xm4n_0.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xm4n_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let m4c = abs(@m.xdut.xm4nc_0.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xm4nc_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let m5 = abs(@m.xdut.xm5n_0.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xm5n_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let m5c = abs(@m.xdut.xm5nc_0.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xm5nc_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
* the plan's VO2P budget: both NMOS saturation voltages and 0.1 V
let vo2p = v(xdut.vo2p) - abs(@m.xdut.xm4n_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]) - abs(@m.xdut.xm4nc_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]) - 0.1
echo "room_m1 = $&m1"
echo "room_m2 = $&m2"
echo "room_m3 = $&m3"
echo "room_m4 = $&m4"
echo "room_m4c = $&m4c"
echo "room_m5 = $&m5"
echo "room_m5c = $&m5c"
echo "room_vo2p = $&vo2p"
.endc
