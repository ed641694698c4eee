* tsense_n search feasibility bench
* ==============================================================================
*  search_feasible.sp    on state to 125 C and headroom at -20 C
* ==============================================================================

Vdd vdd 0 {vdd}
Xdut vdd 0 out tsense_n
Cload out 0 1p
.nodeset v(out)=1.2 v(xdut.vo2)=2.3 v(xdut.vo3)={vdd-1.2}

.control
save all @m.xdut.xm1_1.msky130_fd_pr__nfet_g5v0d10v5[vth] @m.xdut.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xm4_0.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xm4_0.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xm4c_0.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xm4c_0.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xm5_0.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xm5_0.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xm5c_0.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xm5c_0.msky130_fd_pr__pfet_g5v0d10v5[vdsat]

* on state over the search range
dc temp -20 125 5
let idd = -i(vdd)
let idd_min_na = vecmin(idd) * 1e9
let out_min_v = vecmin(v(out))
echo "idd_min_na = $&idd_min_na"
echo "out_min_v = $&out_min_v"

* headroom at -20 C; xm1_1 is M1's unit on VSS at two units, and the
* search puts in the last unit of the table's chain
option temp = -20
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
