* tsense_n supply bench
* ==============================================================================
*  supply.sp    output shift over VDD 3.0 to 3.6 V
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

* Every analysis opens a new plot that hides the vectors of the last one, so
* results that cross analyses are carried in variables.
set onstate = 1
set shift = 0
set swing = 0

foreach celsius -20 -10 0 10 20 30 40 50 60 70 80 90 100
  * local slope at the corner supply
  let below = $celsius - 1
  let above = $celsius + 1
  dc temp $&below $&above 2
  let vout = v(out)
  let idd = -i(vdd)
  if (vecmin(idd) lt 20e-9) or (vecmin(vout) lt 0.3)
    set onstate = 0
  end
  let slope = (vout[1] - vout[0]) / 2
  set slope = "$&slope"

  * supply sweep
  option temp=$celsius
  dc vdd 3.0 3.6 0.05
  let vout = v(out)
  let idd = -i(vdd)
  if (vecmin(idd) lt 20e-9) or (vecmin(vout) lt 0.3)
    set onstate = 0
  end
  let swing = vecmax(vout) - vecmin(vout)
  let ratio = swing / abs($slope)
  if ratio gt $shift
    set shift = "$&ratio"
  end
  if swing gt $swing
    set swing = "$&swing"
  end
end

* worst over temperature
if $onstate
  let swing_mv = $swing * 1e3
  echo "on_state = 1"
  echo "shift_c = $shift"
  echo "shift_mv = $&swing_mv"
else
  echo "on_state = 0"
end
.endc
