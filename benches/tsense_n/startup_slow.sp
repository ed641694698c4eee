* tsense_n startup_slow bench
* ==============================================================================
*  startup_slow.sp    settling after a 10 ms supply ramp
* ==============================================================================

* The dc value serves the reference, and the ramp serves the transient.
Vdd vdd 0 dc {vdd} pwl(0 0 10m {vdd})
Xdut vdd 0 out tsense_n
Cload out 0 1p
.nodeset v(out)=0.9

* Under uic ngspice starts a node from its nodeset, so OUT is put back to 0 V.
.ic v(out)=0

.control
* settling reference, carried in variables past the plot of the transient
op
let reference = v(out)
let idd = -i(vdd)
let onstate = (idd ge 20e-9) and (reference ge 0.3)
set reference = "$&reference"
set onstate = "$&onstate"

* ramp from every node at 0 V
tran 1u 10.3m 0 2u uic
let vout = v(out)
let idd = -i(vdd)
let last = length(vout) - 1

* on-state check, last 100 us
let late = time ge (time[last] - 100e-6)
let late_idd = idd * late + (1 - late)
let late_out = vout * late + (1 - late)
if $onstate and (vecmin(late_idd) ge 20e-9) and (vecmin(late_out) ge 0.3)
  echo "on_state = 1"

  * last exit from the 0.5 mV band
  let error = abs(vout - $reference)
  let index = vector(length(vout))
  let final = vecmax(index * (error gt 0.5e-3))
  if final lt last
    let fraction = (error[final] - 0.5e-3) / (error[final] - error[final + 1])
    let after = time[final] + fraction * (time[final + 1] - time[final]) - 10e-3

    * A block that settles before the ramp ends needs no time after it, so
    * the figure stops at 0 rather than going negative.
    let settle = (after + abs(after)) / 2 * 1e6
    echo "settle_us = $&settle"
  end
else
  echo "on_state = 0"
end
.endc
