* ==============================================================================
*  supply.sp    output shift over VDD 3.0 to 3.6 V
* ==============================================================================

.control
* Every analysis opens a new plot that hides the vectors of the last one, so
* results that cross analyses are carried in variables.
set onstate = 1
set shift = 0
set swing = 0

* Nodesets of nodes near VDD follow the vdd parameter, and a point of the
* VDD sweep whose nodesets lie above its nodes falls to gmin stepping. A
* deck that sets seed_vdd moves them to that supply, and the source back.
if $?seed_vdd
  let corner = @vdd[dc]
  alterparam vdd = $seed_vdd
  reset
  alter vdd dc = $&corner
end

foreach celsius -20 -10 0 10 20 30 40 50 60 70 80 90 100
  * local slope at the corner supply
  let below = $celsius - 1
  let above = $celsius + 1
  dc temp $&below $&above 2
  let vout = $reading
  let held = $held_node
  let idd = -i(vdd)
  if (vecmin(idd) lt 20e-9) or (vecmin(held) lt 0.3)
    set onstate = 0
  end
  let slope = (vout[1] - vout[0]) / 2
  set slope = "$&slope"

  * supply sweep
  option temp=$celsius
  dc vdd 3.0 3.6 0.05
  let vout = $reading
  let held = $held_node
  let idd = -i(vdd)
  if (vecmin(idd) lt 20e-9) or (vecmin(held) lt 0.3)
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
