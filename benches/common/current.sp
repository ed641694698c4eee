* ==============================================================================
*  current.sp    supply current at the corner
* ==============================================================================

.control
op
let idd = -i(vdd)
let held = $held_node

* on-state check
if (idd ge 20e-9) and (held ge 0.3)
  let idd_ua = idd * 1e6
  echo "on_state = 1"
  echo "idd_ua = $&idd_ua"
else
  echo "on_state = 0"
end
.endc
