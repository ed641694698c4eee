* ==============================================================================
*  bench_ports_p.spice    tsense_p stand-in with a port missing
* ==============================================================================

.subckt tsense_p VDD OUT
Bout OUT 0 V = V(VDD) - 0.9
Bidd VDD 0 I = 1u
Bvo3p VO3P 0 V = 0.8
.ends
