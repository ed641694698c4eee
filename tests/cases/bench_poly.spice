* ==============================================================================
*  bench_poly.spice    polynomial stand-in for the tsense_n benches
* ==============================================================================

* OUT is a cubic in temperature about 40 C plus a ripple that alternates at
* every 1 C step, and both OUT and the supply current move with VDD.
.param base=0.9 slope=-2m curve=0 cubic=0 ripple=0
.param supply=0 supply_tilt=0
.param idd=1u idd_tilt=0 idd_supply=0

* The supply terms count from 3.3 V, not from the vdd parameter, which a
* supply bench may move to place its nodesets.
.param vnom=3.3

.subckt tsense_n VDD VSS OUT
Bout OUT VSS V = {base} + {slope}*(temper-40) + {curve}*(temper-40)*(temper-40)
+ + {cubic}*(temper-40)*(temper-40)*(temper-40) + {ripple}*cos(3.14159265358979*temper)
+ + ({supply} + {supply_tilt}*(temper-40))*(V(VDD)-{vnom})
Bidd VDD VSS I = {idd} + {idd_tilt}*(temper-40) + {idd_supply}*(V(VDD)-{vnom})

* inner nets seeded by the dc decks
Rvo2 VO2 VSS 1meg
Rvo3 VO3 VSS 1meg
Rvbp VBP VSS 1meg
Rx4 X4 VSS 1meg
Rx5 X5 VSS 1meg
.ends
