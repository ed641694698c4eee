* ==============================================================================
*  bench_rc_p.spice    RC stand-in for the tsense_p start-up benches
* ==============================================================================

* OUT follows a source that stands below VDD by a drop proportional to VDD,
* through one resistor into the 1 pF load. VO3P and the supply current are
* proportional to VDD too. Between dip_start and dip_end the drop, VO3P and
* the current take their dip values.
.param level=0.9 resistance=10meg idd=1u held=0.8
.param dip_start=1 dip_end=1 level_dip=0.9 idd_dip=1u held_dip=0.8

.subckt tsense_p VDD VSS OUT
Bsource SOURCE VSS V = V(VDD) - V(VDD)/{vdd} * (time >= {dip_start} && time < {dip_end} ? {level_dip} : {level})
Rout SOURCE OUT {resistance}
Bidd VDD VSS I = V(VDD)/{vdd} * (time >= {dip_start} && time < {dip_end} ? {idd_dip} : {idd})

* The 1 kohm lets the zero-state .ic of startup_zero pull VO3P at the initial
* operating point without meeting an ideal source.
Bheld HELD VSS V = V(VDD)/{vdd} * (time >= {dip_start} && time < {dip_end} ? {held_dip} : {held})
Rheld HELD VO3P 1k

* inner nets held by startup_zero
Rvo2p VO2P VSS 1meg
Rvbn VBN VSS 1meg
Rx4 X4 VSS 1meg
Rx5 X5 VSS 1meg
.ends
