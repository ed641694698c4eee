* ==============================================================================
*  settle.sp    settling of the output after start-up
* ==============================================================================

.control
* settling reference, carried in variables past the plot of the transient
op
let reference = $reading
let held = $held_node
let idd = -i(vdd)
let onstate = (idd ge 20e-9) and (held ge 0.3)
set reference = "$&reference"
set onstate = "$&onstate"

* transient from the deck's initial state; the options line's reltol of 1e-6
* holds the dc reference above, and 3e-6 held every start-up figure within
* the bounds of benchmarks/startup_study.py (doc/runtime.rst, section 5)
option reltol=3e-6
tran $transient
let vout = $reading
let held = $held_node
let idd = -i(vdd)
let last = length(vout) - 1

* on-state check, last 100 us
let late = time ge (time[last] - 100e-6)
let late_idd = idd * late + (1 - late)
let late_held = held * late + (1 - late)
if $onstate and (vecmin(late_idd) ge 20e-9) and (vecmin(late_held) ge 0.3)
  echo "on_state = 1"

  * last exit from the 0.5 mV band, counted from the end of the ramp
  let error = abs(vout - $reference)
  let index = vector(length(vout))
  let final = vecmax(index * (error gt 0.5e-3))
  if final lt last
    let fraction = (error[final] - 0.5e-3) / (error[final] - error[final + 1])
    let after = time[final] + fraction * (time[final + 1] - time[final]) - $ramp_end

    * A block that settles before the ramp ends needs no time after it, so
    * the figure stops at 0 rather than going negative.
    let settle = (after + abs(after)) / 2 * 1e6
    echo "settle_us = $&settle"
  end
else
  echo "on_state = 0"
end
.endc
