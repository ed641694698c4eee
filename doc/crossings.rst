==================================
tsense_n crossings, block A
==================================

1. Cases
========

Sign-off holds block A at each process corner over -20 to 100 C and 3.0 to 3.6 V, bench by
bench. The crossings below combine the ends of the process, temperature and supply ranges where a
self-biased loop is most likely to lose its on state or its headroom. Each case ran once, outside
CI, on the netlist that sign-off extracts with parasitics = "rc" from the start point of
blocks/tsense_n/start.toml at main 5a244a1. The bench is the shortest one, current (one operating
point with the loop nodes seeded), which prints idd_ua only when the supply current is 20 nA or more
and OUT is 0.3 V or more. Each case is one run of

``signoff sim signoff/tsense_n.toml current --corner C --at temp=T --at vdd=V --samples 0 -j 1``

on 2026-12-24.

2. Results
==========

The supply current of each case is listed below. The 4 uA row of the specification is stated at
tt and 27 C only, and is shown here as a reference.

=====  ========  =======  ==========  ============  ==========================
case   corner    T (C)    VDD (V)     idd (uA)      on state, supply row
=====  ========  =======  ==========  ============  ==========================
1      ss        -20      3.0         2.313         on, below 4 uA
2      ff        100      3.0         1.004         on, below 4 uA
3      sf        -20      3.0         2.239         on, below 4 uA
4      sf        -20      3.6         2.273         on, below 4 uA
5      sf        100      3.0         0.779         on, below 4 uA
6      sf        100      3.6         0.841         on, below 4 uA
7      fs        -20      3.0         2.965         on, below 4 uA
8      fs        -20      3.6         2.984         on, below 4 uA
9      fs        100      3.0         1.119         on, below 4 uA
10     fs        100      3.6         1.168         on, below 4 uA
=====  ========  =======  ==========  ============  ==========================

The block holds its on state in every case. The lowest current, 0.779 uA at sf, 100 C, 3.0 V, is
39 times the 20 nA floor. The current falls with temperature at every corner. Block A holds no resistor or capacitor device, so there is no case of
passive corners against transistor corners. Its extracted wiring is simulated at the kit's nominal
resistance and capacitance.

3. What the crossings do not cover
==================================

The current bench shows that the loop is on, not how well it senses. INL and the supply shift at
the same crossings come from the tempsweep and supply benches of the sign-off run, which sweep the
full temperature range at every corner and VDD from 3.0 to 3.6 V at each 10 C step. The headroom of
M4, M4C and M1 at ss and fs, -20 C, 3.0 V is given by the op report in section 3 of
doc/tsense_n_start.rst, on the schematic. No crossing case failed, so none was added as a bench row
or to signoff/pending.
