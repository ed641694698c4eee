* tsense_n startup_zero bench
* ==============================================================================
*  startup_zero.sp    settling from the powered zero state
* ==============================================================================

Vdd vdd 0 {vdd}
Xdut vdd 0 out tsense_n
Cload out 0 1p
.nodeset v(out)=0.9

* The initial operating point holds these nodes in the zero state, and without
* uic the same lines also reach every extracted piece of each net.
.ic v(xdut.vo3)={vdd} v(xdut.vbp)={vdd} v(xdut.x4)={vdd} v(xdut.x5)={vdd} v(xdut.vo2)=0 v(out)=0

.control
* settling reference, carried in variables past the plot of the transient
op
let reference = v(out)
let idd = -i(vdd)
let onstate = (idd ge 20e-9) and (reference ge 0.3)
set reference = "$&reference"
set onstate = "$&onstate"

* release from the zero state
tran 0.1u 300u 0 0.5u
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
    let settle = (time[final] + fraction * (time[final + 1] - time[final])) * 1e6
    echo "settle_us = $&settle"
  end
else
  echo "on_state = 0"
end
.endc
