* current bench try
Vdd vdd 0 {vdd}
Xdut vdd 0 out tsense_n
Cload out 0 1p
.control
op
let idd = -i(vdd)
echo "idd_ua = $&idd"
.endc
