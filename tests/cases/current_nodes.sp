* current_nodes: supply current and node voltages of block A
* ==============================================================================
*  current_nodes.sp    second simulation for the op report test
* ==============================================================================
Vdd vdd 0 {vdd}
Xdut vdd 0 out tsense_n
Cload out 0 1p
.nodeset v(out)=0.9
.control
op
let idd = -i(vdd)
echo "idd = $&idd"
echo "out = $&v(out)"
echo "vo2 = $&v(xdut.vo2)"
echo "x4 = $&v(xdut.x4)"
.endc
