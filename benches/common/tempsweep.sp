* ==============================================================================
*  tempsweep.sp    linearity and slope over a temperature sweep
* ==============================================================================

.control
dc temp $sweep
let temperature = "temp-sweep"
let vout = $reading
let held = $held_node
let idd = -i(vdd)
let last = length(vout) - 1

* on-state check
let onstate = (vecmin(idd) ge 20e-9) and (vecmin(held) ge 0.3)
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

  * floors reached
  if $?floors
    let idd_min = vecmin(idd) * 1e6
    let out_min = vecmin(held)
    echo "idd_min_ua = $&idd_min"
    echo "out_min_v = $&out_min"
  end
else
  echo "on_state = 0"
end
.endc
