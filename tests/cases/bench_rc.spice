* ==============================================================================
*  bench_rc.spice    RC stand-in for the tsense_n start-up benches
* ==============================================================================

* OUT follows a source proportional to VDD through one resistor into the 1 pF
* load. Between dip_start and dip_end the source level and the supply current
* take their dip values.
.param level=0.9 resistance=10meg idd=1u
.param dip_start=1 dip_end=1 level_dip=0.9 idd_dip=1u

.subckt tsense_n VDD VSS OUT
Bsource SOURCE VSS V = V(VDD)/{vdd} * (time >= {dip_start} && time < {dip_end} ? {level_dip} : {level})
Rout SOURCE OUT {resistance}
Bidd VDD VSS I = V(VDD)/{vdd} * (time >= {dip_start} && time < {dip_end} ? {idd_dip} : {idd})

* inner nets held by startup_zero
Rvo2 VO2 VSS 1meg
Rvo3 VO3 VSS 1meg
Rvbp VBP VSS 1meg
Rx4 X4 VSS 1meg
Rx5 X5 VSS 1meg
.ends
