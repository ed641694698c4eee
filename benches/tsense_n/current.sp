* tsense_n current bench
* ==============================================================================
*  current.sp    supply current at the corner
* ==============================================================================

Vdd vdd 0 {vdd}
Xdut vdd 0 out tsense_n
Cload out 0 1p
* loop nodes seeded as in tempsweep.sp
.nodeset v(out)=1.2 v(xdut.vo2)=2.3 v(xdut.vo3)={vdd-1.2}

.control
op
let idd = -i(vdd)
let vout = v(out)

* on-state check
if (idd ge 20e-9) and (vout ge 0.3)
  let idd_ua = idd * 1e6
  echo "on_state = 1"
  echo "idd_ua = $&idd_ua"
else
  echo "on_state = 0"
end
.endc
