* tsense_n session op bench
* ==============================================================================
*  session_op.sp    operating point of block A, printed to ten digits
* ==============================================================================

Vdd vdd 0 {vdd}
Xdut vdd 0 out tsense_n
Cload out 0 1p
* loop nodes seeded as in benches/tsense_n/tempsweep.sp
.nodeset v(out)=1.1 v(xdut.vo2)=2.2 v(xdut.vo3)={vdd-1.25}

.control
op
let vout = v(out)
let vo2 = v(xdut.vo2)
let idd_ua = -i(vdd) * 1e6
* print keeps the numdgt digits, where echo keeps six
print vout
print vo2
print idd_ua
.endc
.end
