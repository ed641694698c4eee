* tsense_n tempsweep_wide bench
* ==============================================================================
*  tempsweep_wide.sp    output against temperature, -40 to 125 C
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
* Loop nodes seeded from the operating point at 0 C. A sweep point converges
* by direct Newton over a wider span from a seed taken colder than itself.
option temp=0
op
if (-i(vdd) ge 20e-9) and (v(out) ge 0.3)
  let seed_out = v(out)
  let seed_vo2 = v(xdut.vo2)
  let drop_vo3 = v(vdd) - v(xdut.vo3)
  let drop_vbp = v(vdd) - v(xdut.vbp)
  let drop_x4 = v(vdd) - v(xdut.x4)
  let drop_x5 = v(vdd) - v(xdut.x5)
  alterparam seed_out = $&seed_out
  alterparam seed_vo2 = $&seed_vo2
  alterparam drop_vo3 = $&drop_vo3
  alterparam drop_vbp = $&drop_vbp
  alterparam drop_x4 = $&drop_x4
  alterparam drop_x5 = $&drop_x5
end
reset

dc temp -40 125 1
let temperature = "temp-sweep"
let vout = v(out)
let idd = -i(vdd)
let last = length(vout) - 1

* on-state check
let onstate = (vecmin(idd) ge 20e-9) and (vecmin(vout) ge 0.3)
if onstate
  echo "on_state = 1"

  * end-point line
  let slope = (vout[last] - vout[0]) / (temperature[last] - temperature[0])
  let chord = vout[0] + slope * (temperature - temperature[0])
  let inl = vecmax(abs(vout - chord)) / abs(slope)
  let slope_mv = slope * 1e3
  echo "slope_mv_c = $&slope_mv"

  * The fourth difference is zero for any cubic, and independent noise of rms a
  * gives it an rms of a * sqrt(70), so the quotient estimates a alone.
  let fourth = vout[0,last-4] - 4 * vout[1,last-3] + 6 * vout[2,last-2] - 4 * vout[3,last-1] + vout[4,last]
  let noise = sqrt(mean(fourth * fourth) / 70) * 1e6
  echo "noise_uv = $&noise"
  if noise le 0.1
    echo "inl_c = $&inl"
  end
else
  echo "on_state = 0"
end
.endc
