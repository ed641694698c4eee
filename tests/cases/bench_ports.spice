* ==============================================================================
*  bench_ports.spice    tsense_n stand-in with a port missing
* ==============================================================================

.subckt tsense_n VDD OUT
Bout OUT 0 V = 0.9
Bidd VDD 0 I = 1u
.ends
