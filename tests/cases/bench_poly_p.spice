* ==============================================================================
*  bench_poly_p.spice    polynomial stand-in for the tsense_p benches
* ==============================================================================

* OUT stands below VDD by a cubic in temperature about 40 C plus a ripple that
* alternates at every 1 C step, and that drop and the supply current move with
* VDD. VO3P, the node the benches hold above 0.3 V, moves with temperature and
* VDD on its own.
.param base=0.9 slope=-2m curve=0 cubic=0 ripple=0
.param supply=0 supply_tilt=0
.param idd=1u idd_tilt=0 idd_supply=0
.param held=0.8 held_tilt=0 held_supply=0

* The supply terms count from 3.3 V, not from the vdd parameter, which a
* supply bench may move to place its nodesets.
.param vnom=3.3

.subckt tsense_p VDD VSS OUT
Bout OUT VSS V = V(VDD) - {base} - {slope}*(temper-40) - {curve}*(temper-40)*(temper-40)
+ - {cubic}*(temper-40)*(temper-40)*(temper-40) - {ripple}*cos(3.14159265358979*temper)
+ - ({supply} + {supply_tilt}*(temper-40))*(V(VDD)-{vnom})
Bidd VDD VSS I = {idd} + {idd_tilt}*(temper-40) + {idd_supply}*(V(VDD)-{vnom})
Bvo3p VO3P VSS V = {held} + {held_tilt}*(temper-40) + {held_supply}*(V(VDD)-{vnom})

* inner nets seeded by the dc decks; KLU takes a nodeset only on a net with a
* diagonal entry, which a net driven by a B source alone lacks
Rvo3p VO3P VSS 1meg
Rvo2p VO2P VSS 1meg
Rvbn VBN VSS 1meg
Rx4 X4 VSS 1meg
Rx5 X5 VSS 1meg
.ends
