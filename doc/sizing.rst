=================================
lirtas sizing, stages 1, 2 and 3
=================================

1. Scope
========

Stage 1 of the sizing tool solves the square-law model of the paper "Highly Linear Very Compact
Untrimmed On-Chip Temperature Sensor with Second and Third Order Temperature Compensation" by He,
Zhao, Lee, Peterson, Geiger and Chen. In the circuit of this project M1 sets I1 from VO2, the stack
of M2 over M3 carries I2, and the PMOS mirror of M5 and M4 gives I2 = M I1. This document lists
where the derivation in lirtas/closedform.py and the printed equations of Sections II and III of the
paper agree, where they disagree, and the corrected form of each disagreement. It then gives stage
1 against ngspice, the seeds of the tool's operating points, stage 2 (the engine of temperature
derivatives) with its check, the ngspice sessions, the stage-3 search, both blocks as the tool
sized them, their start points beside the sized points after extraction, what the engine point
buys, the INL that the engine predicts, and the first runs of the engine point solved within the
budgets.

2. Closed forms and second-order terms
======================================

The module solves equations (1) to (4) with sympy on the branch where every device is saturated. It
writes VO1 and VO2 as a linear form in the thresholds over a denominator whose term free of W2/L2
is 1, as the printed forms (6) to (9) are written, and compares the denominator and the coefficient
of each threshold with the printed ones. It then differentiates the currents of (11) to (15) twice
in temperature, with the node voltages, the thresholds and the mobilities as functions of T, and
collects the forcing terms of each row of (16) and (17). The thresholds are taken linear in T as in
(10), so their second derivatives are zero. Each row of the table is decided twice, by sympy and by
numeric evaluation at three points drawn from a fixed seed. A row where the two checks differ stops
the run.

In the table q1 stands for sqrt((W2/L2)/(M W1/L1)) and q3 for sqrt((W2/L2)/(W3/L3)). WLk is Wk/Lk
of device Mk, VEBk is its excess bias, Idk is its drain current, and gmk and gok are its
transconductance and output conductance. A leading d marks a derivative in T and d2 a second
derivative, so dVO1 is dVO1/dT. Vp is the magnitude of the PMOS threshold, mun and mup are the
mobilities, and lamn and lamp are the channel-length parameters. The rows of (16) and (17) are the
current differences (12) minus (11), (13) minus (14) and (15) minus (14), the signs for which the
derived K1, K2 and K3 equal the printed ones. The squared term of each device is split into its part
free of lambda and its lambda part. A printed form of 0 marks a term that the paper does not print.

The rows marked "at the numeric point" use W1/L1 = 0.02, W2/L2 = W3/L3 = 0.4 and W4/L4 = W5/L5 = 1,
mun Cox = 100 uA/V2 and mup Cox = 40 uA/V2 at 300 K scaled as T^-1.5 and T^-1.2, NMOS thresholds
of 0.8 V falling by 1.0 mV/K, a PMOS threshold of 0.9 V falling by 1.2 mV/K, lamn = lamp = 0.05 1/V
and VDD = 3.3 V. These numbers serve the check and are not the sizes of block A. At that point (17)
gives d2VO1/dT2 = -2.315233e-7 V/K2, and the second difference of three Newton solutions of (11) to
(15), as corrected in 2.2 and 2.3, at 300 K and 1 mK to either side gives the same value to ten
significant digits.

The table below lists every compared term as printed by ``python -m lirtas.closedform`` on
2026-12-24. The checks of tests/test_closedform.py ran on the same day and passed.

.. list-table::
   :header-rows: 1
   :widths: 9 17 30 28 7 9

   * - equation
     - term
     - derived form
     - printed form
     - verdict
     - decided by
   * - \(6)
     - denominator
     - ``-q1 + q3 + 1``
     - ``-q1 + q3 + 1``
     - agrees
     - sympy and numeric evaluation, numeric solve of (1) to (4)
   * - \(6)
     - Vm1 coefficient
     - ``q3``
     - ``q3``
     - agrees
     - sympy and numeric evaluation, numeric solve of (1) to (4)
   * - \(6)
     - Vm2 coefficient
     - ``-q3``
     - ``-q3``
     - agrees
     - sympy and numeric evaluation, numeric solve of (1) to (4)
   * - \(6)
     - Vm3 coefficient
     - ``1 - q1``
     - ``1 - q3/sqrt(M)``
     - disagrees
     - sympy and numeric evaluation, numeric solve of (1) to (4)
   * - \(7)
     - denominator
     - ``-q1 + q3 + 1``
     - ``-q1 + q3 + 1``
     - agrees
     - sympy and numeric evaluation, numeric solve of (1) to (4)
   * - \(7)
     - Vm1 coefficient
     - ``q3 + 1``
     - ``q3 + 1``
     - agrees
     - sympy and numeric evaluation, numeric solve of (1) to (4)
   * - \(7)
     - Vm2 coefficient
     - ``-q1``
     - ``-q1``
     - agrees
     - sympy and numeric evaluation, numeric solve of (1) to (4)
   * - \(7)
     - Vm3 coefficient
     - ``-q1``
     - ``-q1``
     - agrees
     - sympy and numeric evaluation, numeric solve of (1) to (4)
   * - \(8)
     - denominator
     - ``-q1 + q3 + 1``
     - ``-q1 + q3 + 1``
     - agrees
     - sympy and numeric evaluation
   * - \(8)
     - Vm coefficient
     - ``1 - q1``
     - ``1 - q1``
     - agrees
     - sympy and numeric evaluation
   * - \(9)
     - denominator
     - ``-q1 + q3 + 1``
     - ``-q1 + q3 + 1``
     - agrees
     - sympy and numeric evaluation
   * - \(9)
     - Vm coefficient
     - ``-2*q1 + q3 + 1``
     - ``-2*q1 + q3 + 1``
     - agrees
     - sympy and numeric evaluation
   * - \(11)
     - lambda factor
     - ``lamp*(VDD - VO3) + 1``
     - ``lamp*(VDD - VO3) + 1``
     - agrees
     - sympy and numeric evaluation
   * - \(12)
     - lambda factor
     - ``VO3*lamn + 1``
     - ``VO3*lamn + 1``
     - agrees
     - sympy and numeric evaluation
   * - \(13)
     - lambda factor
     - ``lamp*(VDD - VO2) + 1``
     - ``lamn*(VDD - VO2) + 1``
     - disagrees
     - sympy and numeric evaluation, derivation from the printed equation
   * - \(14)
     - lambda factor
     - ``lamn*(-VO1 + VO2) + 1``
     - ``lamn*(-VO1 + VO2) + 1``
     - agrees
     - sympy and numeric evaluation
   * - \(15)
     - lambda factor
     - ``VO1*lamn + 1``
     - ``VO2*lamn + 1``
     - disagrees
     - sympy and numeric evaluation, derivation from the printed equation
   * - \(16)
     - row 1, VO1 column
     - ``0``
     - ``0``
     - agrees
     - sympy and numeric evaluation
   * - \(16)
     - row 1, VO2 column
     - ``gm1``
     - ``gm1``
     - agrees
     - sympy and numeric evaluation
   * - \(16)
     - row 1, VO3 column
     - ``gm5 + go1 + go5``
     - ``gm5``
     - disagrees
     - sympy and numeric evaluation
   * - \(16)
     - row 2, VO1 column
     - ``gm2 + go2``
     - ``gm2 + go2``
     - agrees
     - sympy and numeric evaluation
   * - \(16)
     - row 2, VO2 column
     - ``-gm2 - go2 - go4``
     - ``-gm2 - go2 - go4``
     - agrees
     - sympy and numeric evaluation
   * - \(16)
     - row 2, VO3 column
     - ``-gm4``
     - ``-gm4``
     - agrees
     - sympy and numeric evaluation
   * - \(16)
     - row 3, VO1 column
     - ``gm2 + gm3 + go2 + go3``
     - ``gm2 + gm3 + go2 + go3``
     - agrees
     - sympy and numeric evaluation
   * - \(16)
     - row 3, VO2 column
     - ``-gm2 - go2``
     - ``-gm2 - go2``
     - agrees
     - sympy and numeric evaluation
   * - \(16)
     - row 3, VO3 column
     - ``0``
     - ``0``
     - agrees
     - sympy and numeric evaluation
   * - \(16)
     - K1 threshold terms
     - ``dVm1*gm1 - dVp*gm5``
     - ``dVm1*gm1 - dVp*gm5``
     - agrees
     - sympy and numeric evaluation
   * - \(16)
     - K1 mobility terms
     - ``-Id1*dmun/mun + Id5*dmup/mup``
     - ``0``
     - disagrees
     - sympy and numeric evaluation
   * - \(16)
     - K2 threshold terms
     - ``-dVm2*gm2 + dVp*gm4``
     - ``-dVm2*gm2 + dVp*gm4``
     - agrees
     - sympy and numeric evaluation
   * - \(16)
     - K2 mobility terms
     - ``Id2*dmun/mun - Id4*dmup/mup``
     - ``0``
     - disagrees
     - sympy and numeric evaluation
   * - \(16)
     - K3 threshold terms
     - ``-dVm2*gm2 + dVm3*gm3``
     - ``-dVm2*gm2 + dVm3*gm3``
     - agrees
     - sympy and numeric evaluation
   * - \(16)
     - K3 mobility terms
     - ``Id2*dmun/mun - Id3*dmun/mun``
     - ``0``
     - disagrees
     - sympy and numeric evaluation
   * - \(13) as printed
     - K22, M4 channel length, \|dVO2\| read as dVO2
     - ``-2*Cox*VEB4*WL4*dVO2*lamn*mup*(dVO3 + dVp)``
     - ``-2*Cox*VEB4*WL4*dVO2*lamp*mup*(dVO3 + dVp)``
     - disagrees
     - derivation from the printed equation
   * - \(15) as printed
     - \(16) row 3, VO1 column
     - ``gm2 + gm3 + go2``
     - ``gm2 + gm3 + go2 + go3``
     - disagrees
     - derivation from the printed equation
   * - \(15) as printed
     - \(16) row 3, VO2 column
     - ``-gm2 - go2 + go3``
     - ``-gm2 - go2``
     - disagrees
     - derivation from the printed equation
   * - \(17) K21
     - M5 channel length
     - ``2*Cox*VEB5*WL5*dVO3*lamp*mup*(dVO3 + dVp)``
     - ``2*Cox*VEB5*WL5*lamp*mup*(dVO3 + dVp)*Abs(dVO3)``
     - disagrees
     - sympy and numeric evaluation
   * - \(17) K21
     - M5 squared
     - ``Cox*WL5*mup*(dVO3 + dVp)**2``
     - ``Cox*WL3*mup*(dVO3 + dVp)**2``
     - disagrees
     - sympy and numeric evaluation
   * - \(17) K21
     - M5 squared, lambda part
     - ``Cox*WL5*lamp*mup*(VDD - VO3)*(dVO3 + dVp)**2``
     - ``0``
     - disagrees
     - sympy and numeric evaluation
   * - \(17) K21
     - M1 channel length
     - ``-2*Cox*VEB1*WL1*dVO3*lamn*mun*(dVO2 - dVm1)``
     - ``-2*Cox*VEB1*WL1*dVO3*lamn*mun*(dVO2 - dVm1)``
     - agrees
     - sympy and numeric evaluation
   * - \(17) K21
     - M1 squared
     - ``-Cox*WL1*mun*(dVO2 - dVm1)**2``
     - ``0``
     - disagrees
     - sympy and numeric evaluation
   * - \(17) K21
     - M1 squared, lambda part
     - ``-Cox*VO3*WL1*lamn*mun*(dVO2 - dVm1)**2``
     - ``0``
     - disagrees
     - sympy and numeric evaluation
   * - \(17) K21
     - mobility
     - ``-Id1*d2mun/mun + Id5*d2mup/mup - 2*dmun*(dVO3*go1 + gm1*(dVO2 - dVm1))/mun + 2*dmup*(-dVO3*go5 + gm5*(-dVO3 - dVp))/mup``
     - ``0``
     - disagrees
     - sympy and numeric evaluation
   * - \(17) K22
     - M4 channel length
     - ``-2*Cox*VEB4*WL4*dVO2*lamp*mup*(dVO3 + dVp)``
     - ``-2*Cox*VEB4*WL4*lamp*mup*(dVO3 + dVp)*Abs(dVO2)``
     - disagrees
     - sympy and numeric evaluation
   * - \(17) K22
     - M4 squared
     - ``-Cox*WL4*mup*(dVO3 + dVp)**2``
     - ``-Cox*WL4*mup*(dVO3 + dVp)**2``
     - agrees
     - sympy and numeric evaluation
   * - \(17) K22
     - M4 squared, lambda part
     - ``-Cox*WL4*lamp*mup*(VDD - VO2)*(dVO3 + dVp)**2``
     - ``0``
     - disagrees
     - sympy and numeric evaluation
   * - \(17) K22
     - M2 channel length
     - ``2*Cox*VEB2*WL2*lamn*mun*(dVO1 - dVO2)*(dVO1 - dVO2 + dVm2)``
     - ``-2*Cox*VEB2*WL2*lamn*mun*(dVO1 - dVO2)*(dVO1 - dVO2 + dVm2)``
     - disagrees
     - sympy and numeric evaluation
   * - \(17) K22
     - M2 squared
     - ``Cox*WL2*mun*(dVO1 - dVO2 + dVm2)**2``
     - ``0``
     - disagrees
     - sympy and numeric evaluation
   * - \(17) K22
     - M2 squared, lambda part
     - ``-Cox*WL2*lamn*mun*(VO1 - VO2)*(dVO1 - dVO2 + dVm2)**2``
     - ``0``
     - disagrees
     - sympy and numeric evaluation
   * - \(17) K22
     - mobility
     - ``Id2*d2mun/mun - Id4*d2mup/mup + 2*dmun*(gm2*(-dVO1 + dVO2 - dVm2) + go2*(-dVO1 + dVO2))/mun - 2*dmup*(-dVO2*go4 + gm4*(-dVO3 - dVp))/mup``
     - ``0``
     - disagrees
     - sympy and numeric evaluation
   * - \(17) K23
     - M2 channel length
     - ``2*Cox*VEB2*WL2*lamn*mun*(dVO1 - dVO2)*(dVO1 - dVO2 + dVm2)``
     - ``-2*Cox*VEB2*WL2*lamn*mun*(dVO1 - dVO2)*(dVO1 - dVO2 + dVm2)``
     - disagrees
     - sympy and numeric evaluation
   * - \(17) K23
     - M2 squared
     - ``Cox*WL2*mun*(dVO1 - dVO2 + dVm2)**2``
     - ``-Cox*WL2*mun*(dVO1 - dVO2 + dVm2)**2``
     - disagrees
     - sympy and numeric evaluation
   * - \(17) K23
     - M2 squared, lambda part
     - ``-Cox*WL2*lamn*mun*(VO1 - VO2)*(dVO1 - dVO2 + dVm2)**2``
     - ``Cox*WL2*lamn*mun*(VO1 - VO2)*(dVO1 - dVO2 + dVm2)**2``
     - disagrees
     - sympy and numeric evaluation
   * - \(17) K23
     - M3 channel length
     - ``-2*Cox*VEB3*WL3*dVO1*lamn*mun*(dVO1 - dVm3)``
     - ``2*Cox*VEB3*WL3*dVO1*lamn*mun*(dVO1 - dVm3)``
     - disagrees
     - sympy and numeric evaluation
   * - \(17) K23
     - M3 squared
     - ``-Cox*WL3*mun*(dVO1 - dVm3)**2``
     - ``Cox*WL2*mun*(dVO1 - dVm3)**2``
     - disagrees
     - sympy and numeric evaluation
   * - \(17) K23
     - M3 squared, lambda part
     - ``-Cox*VO1*WL3*lamn*mun*(dVO1 - dVm3)**2``
     - ``Cox*VO1*WL2*lamn*mun*(dVO1 - dVm3)**2``
     - disagrees
     - sympy and numeric evaluation
   * - \(17) K23
     - mobility
     - ``Id2*d2mun/mun - Id3*d2mun/mun - 2*dmun*(dVO1*go3 + gm3*(dVO1 - dVm3))/mun + 2*dmun*(gm2*(-dVO1 + dVO2 - dVm2) + go2*(-dVO1 + dVO2))/mun``
     - ``0``
     - disagrees
     - sympy and numeric evaluation
   * - \(18)
     - d2VO1/dT2, output conductances left out
     - ``(K21*gm2*gm4 + K22*gm2*gm5 + K23*gm1*gm4 - K23*gm2*gm5)/(gm1*gm2*gm4 + gm1*gm3*gm4 - gm2*gm3*gm5)``
     - ``(K21 + K22)/gm2``
     - disagrees
     - sympy and numeric evaluation
   * - \(18)
     - d2VO1/dT2 at the numeric point, V/K2
     - ``-2.3152e-07``
     - ``-4.6905e-07``
     - disagrees
     - Newton solve and finite differences
   * - \(18)
     - the same, derived K21 and K22 in (18)
     - ``-2.3152e-07``
     - ``1.1035e-07``
     - disagrees
     - Newton solve and finite differences
   * - \(19)
     - condition
     - ``-WL4 + WL5``
     - ``WL3 - WL4``
     - disagrees
     - sympy and numeric evaluation of the ratio
   * - \(20)
     - condition
     - ``-VEB4*dVO2 + VEB5*dVO3``
     - ``VEB4*Abs(dVO3) - VEB5*Abs(dVO2)``
     - disagrees
     - sympy and numeric evaluation of the ratio
   * - \(21)
     - condition
     - ``-VEB1*WL1*dVO3*(dVO2 - dVm1) + VEB2*WL2*(dVO1 - dVO2)*(dVO1 - dVO2 + dVm2)``
     - ``VEB1*WL1*dVO3*(dVO2 - dVm1) - VEB2*WL2*(dVO1 - dVO2)*(-dVO1 + dVO2 - dVm2)``
     - disagrees
     - sympy and numeric evaluation of the ratio

The sections below take the disagreements one by one. The first four are the candidates found by
reading the paper, and the rest came out of the derivation.

2.1 Coefficient of Vm3 in (6)
-----------------------------

The derived coefficient of Vm3 in (6) is ``1 - q1``, with W1/L1 under the root, and the printed one
is ``1 - sqrt((W2/L2)/(M W3/L3))``, which is ``1 - q3/sqrt(M)``. The derivation gives
``VO1 = Vm3 + VEB3`` with ``VEB3 = q3 (Vm1 - Vm2 - Vm3)/(1 + q3 - q1)``, and collecting Vm3 leaves
``(1 + q3 - q1) - q3 = 1 - q1`` over the denominator. The printed (8) carries ``1 - q1`` and so agrees
with the derived (6) at equal thresholds, which the printed (6) does not. The corrected form is
``VO1 = ((Vm1 - Vm2) q3 + Vm3 (1 - q1))/(1 + q3 - q1)``.

A Newton solve of (1) to (4) at k1 = 1 uA/V2, k2 = k3 = 20 uA/V2, M = 1 and thresholds of 0.8 V
gives VO1 = 1.123607 V and VO2 = 2.247214 V, where k is mun Cox W/(2L). The derived forms meet both
within 1e-9 V, and the printed (6) gives 0 V. A second case with thresholds of 0.80, 0.83 and
0.78 V, k3 = 30 uA/V2 and M = 2 gives VO1 = 1.271434 V against -0.227 V from the printed (6). The
printed (7) meets both cases within 1e-9 V. A factor of 2 planted on the Vm3 term, or a sign
swapped on q3 in the denominator or on the Vm2 term of (7), moves the result by more than 1 mV in
both cases, so the test catches such an error.

2.2 Channel-length factor of (13)
---------------------------------

The printed (13) writes the current of the PMOS device M4 with ``1 + lamn (VDD - VO2)``, and the
derivation uses ``1 + lamp (VDD - VO2)``. The printed K22 itself carries lamp in its M4 term.
Differentiating (13) as printed puts lamn into that term, as the row "(13) as printed" shows, so
the printed K22 follows only from lamp. In block A the drain of M4 is the node X4 under the cascode
M4C, so the factor of (13) stands for the cascoded branch as seen from VO2, whose lambda is much
smaller than that of the bare PMOS device. The same holds for M5 under M5C in the factor of (11).
The derivation decides that the factor belongs to the PMOS branch and multiplies VDD - VO2, and it
does not give its value.

2.3 Drain voltage in (15)
-------------------------

The printed (15) writes the channel-length factor of M3 as ``1 + lamn VO2``, and the derivation uses
``1 + lamn VO1``, since the drain of the diode M3 is VO1. The printed (16) places go3 in the VO1
column of row 3, and the printed K23 carries ``1 + lamn VO1`` in its last term, and both follow from
VO1. Differentiating (15) as printed moves go3 into the VO2 column and gives ``gm2 + gm3 + go2`` and
``-gm2 - go2 + go3`` for the first two entries of row 3, against the printed ``gm2 + gm3 + go2 + go3``
and ``-gm2 - go2``.

2.4 Squared PMOS terms and condition (19)
-----------------------------------------

The derived squared term of M5 in K21 is ``mup Cox (W5/L5) (dVO3 + dVp)**2``, and the printed one
carries W3/L3. The squared term of M4 in K22 is ``-mup Cox (W4/L4) (dVO3 + dVp)**2`` in both. The
pair cancels when W5/L5 = W4/L4, which is what the text states when it makes the PMOS mirror
devices equal, while the printed (19) reads W3/L3 = W4/L4. The derived squared terms also carry the
factors ``1 + lamp (VDD - VO3)`` and ``1 + lamp (VDD - VO2)``, which the printed K21 and K22 drop.
With W4/L4 = W5/L5 these leave ``mup Cox (W4/L4) lamp (VO2 - VO3) (dVO3 + dVp)**2`` in K21 + K22. In
block A this remainder scales with the lambda of the cascoded mirror branches.

2.5 Output conductances in row 1 of (16)
----------------------------------------

The derived entry of row 1 in the VO3 column is ``gm5 + go1 + go5``, and the printed one is ``gm5``.
The term go1 comes from the factor ``1 + lamn VO3`` of (12), and go5 from the factor of (11). The
same matrix stands in (17). In block A go5 belongs to the cascoded input branch of the mirror.

2.6 Mobility terms
------------------

The derived forcing terms carry the temperature derivatives of mun and mup, which the printed (16)
and (17) leave out. The first-order terms are ``-Id1 dmun/mun + Id5 dmup/mup`` in K1,
``Id2 dmun/mun - Id4 dmup/mup`` in K2 and ``(Id2 - Id3) dmun/mun`` in K3, and the table lists the
second-order terms. The paper thus holds the mobilities fixed. In K3 and K23 both devices are NMOS,
and the terms vanish on the solution of (14) and (15) and its first derivative, where Id2 = Id3. At
the numeric point the mobility part of K23
evaluates to zero within 1e-20 of that of K21. The mobility part of K21 is -2.04e-11 A/K2 there,
against -1.32e-11 A/K2 for the whole of K21, so the printed K21 and K22 leave out terms as large as
those they keep when mun and mup follow different powers of T.

2.7 Absolute values in K21 and K22
----------------------------------

The printed channel-length terms of M5 and M4 carry the magnitudes of dVO3/dT and dVO2/dT, and the
derivation gives the signed derivatives. Each derived term equals the printed one only where its
derivative is not negative. At the numeric point dVO3/dT is +1.711 mV/K and dVO2/dT is -2.623 mV/K.

2.8 Squared NMOS terms of K21 and K22
-------------------------------------

The derivation gives a squared term of M1 in K21, ``-mun Cox (W1/L1) (1 + lamn VO3) (dVO2 - dVm1)**2``,
and one of M2 in K22, ``mun Cox (W2/L2) (1 + lamn (VO2 - VO1)) (dVO2 - dVO1 - dVm2)**2``. The printed
K21 and K22 hold neither, and the conditions (19) to (21) do not address them.

2.9 Sign of the M2 channel-length term of K22 and condition (21)
----------------------------------------------------------------

The derived channel-length term of M2 in K22 is
``2 lamn mun Cox (W2/L2) VEB2 (dVO2 - dVO1 - dVm2) (dVO2 - dVO1)``, and the printed one ends in
``(dVO1 - dVO2)``. Row 2 of (16) is (13) minus (14), so M2 enters K22 with the sign of the forcing
of its own current, as the printed ``K2 = gm4 dVp - gm2 dVm2`` shows at first order. The condition
drawn from the channel-length terms of M1 and M2 is then
``(W1/L1) VEB1 (dVO2 - dVm1) dVO3 = (W2/L2) VEB2 (dVO2 - dVO1 - dVm2) (dVO2 - dVO1)``, and the printed
(21) has ``(dVO1 - dVO2)`` as its last factor.

2.10 Sign of K23 and W/L of its M3 squared term
-----------------------------------------------

Every term of the printed K23 has the opposite sign of the derived one. The printed K23 is the
forcing of (14) minus (15), while row 3 of the printed (16) is (15) minus (14), as its
``K3 = -gm2 dVm2 + gm3 dVm3`` confirms. The printed squared term of M3 also carries W2/L2 where the
derivation gives W3/L3. The table lists the derived K23 term by term. At the numeric point, where
M2 and M3 have equal size, threshold and current, the derived K23 is zero.

2.11 Quadratic term (18)
------------------------

With the output conductances left out of the matrix, (17) gives
``d2VO1 = (gm2 (gm4 K21 + gm5 K22) + (gm1 gm4 - gm2 gm5) K23)/(gm1 gm4 (gm2 + gm3) - gm2 gm3 gm5)``,
and the printed (18) reads ``(K21 + K22)/gm2``. The two forms are equal only when gm1 = gm2 and
gm4 = gm5. At the numeric point (17) gives -2.315e-7 V/K2, the printed (18) with the printed K21
and K22 gives -4.691e-7 V/K2, and the printed (18) with the derived K21 and K22 gives
+1.104e-7 V/K2, of the opposite sign. K23 is zero there, so ``gm4 K21 + gm5 K22`` is the quantity to
null at that point, with the weight ``gm2/(gm1 gm4 (gm2 + gm3) - gm2 gm3 gm5)`` in place of
``1/gm2``.

2.12 Condition (20)
-------------------

With W4/L4 = W5/L5 as corrected in 2.4, the channel-length terms of M5 and M4 cancel when
``VEB5 dVO3 = VEB4 dVO2``, and the printed (20) reads ``VEB4 |dVO3| = VEB5 |dVO2|``. M4 and M5 share the gate VO3 and the source VDD,
so VEB4 = VEB5 by (11) and (13), the swap of subscripts has no effect, and the derived condition
becomes dVO3/dT = dVO2/dT. The printed condition asks only for equal magnitudes. At the numeric
point the two derivatives have opposite signs, a case in which the printed condition can hold and
the derived one cannot. Both terms of the condition are proportional to the lambda of the PMOS
branches, which in block A is that of the cascoded mirror and much smaller than that of the bare
device.

3. Stage 1 against ngspice
==========================

Stage 1 (lirtas/squarelaw.py) solves the lambda set (11) to (15), with the corrections of section 2,
for VO1, VO2, VO3, I1 and I2 with scipy.optimize.root. Its square-law parameters come from ngspice
sweeps of the kit's 5 V devices at each device's own size, process corner and temperature: M1 as its
chain of two 0.42/15 units in series, M2 and M3 with bulk on source, and one finger of the mirror at
VSD of 0.4 to 0.8 V. Each device is fitted in saturation over the currents from a third to three
times its working current, which a first pass over 0.1 to 10 uA gives. The cascodes hold VSD of M4
and M5 near 0.4 V whatever VDD and VO3 do, so the lambda terms of (11) and (13) are taken at that
VSD and cancel in I2/I1, which is the finger ratio a/b. The solver starts from the zero-lambda
solution, sqrt(I1) (s1 - m s2 - m s3) = Vm2 + Vm3 - Vm1, and reports no on state where the
left-hand factor or the threshold sum is not positive.

The fits at tt are listed below, from ``lirtas squarelaw tsense_n --temp T`` (2026-12-24). The fit
error is the largest relative error of the square law over the points fitted. M2 and M3 have one
size and their bulk on source, so their fits agree.

=======  =========  ========  ==========  =============  ============  ==========
device   T (C)      W/L       Vth (V)     muCox (uA/V2)  lambda (1/V)  fit error
=======  =========  ========  ==========  =============  ============  ==========
M1       -20        0.0140    0.8363      96.20          0.0012        1.10 %
M2, M3   -20        0.4000    0.8335      99.21          0.0243        2.25 %
M4       -20        0.5000    1.0391      36.85          0.0399        1.34 %
M1       27         0.0140    0.7708      74.61          0.0011        0.81 %
M2, M3   27         0.4000    0.7621      72.42          0.0235        4.23 %
M4       27         0.5000    0.9539      29.81          0.0472        3.54 %
M1       100        0.0140    0.6654      53.29          0.0013        0.58 %
M2, M3   100        0.4000    0.6392      43.48          0.0223        7.37 %
M4       100        0.5000    0.8104      19.82          0.0518        8.09 %
=======  =========  ========  ==========  =============  ============  ==========

Stage 1 and an ngspice operating point of the committed netlist at the start point are compared
below at 3.3 V, from ``lirtas squarelaw tsense_n --compare tt,ss,ff,sf,fs`` (2026-12-24). The
ngspice side is the op report of ``lirtas op``, seeded with the stage-1 solution, and I1 is the
drain current of M1. Each error is stage 1 less ngspice.

======  =====  ==================  ==================  ==================  ====================
corner  T (C)  VO1 (V), err (mV)   VO2 (V), err (mV)   VO3 (V), err (mV)   I1 (nA), err (%)
======  =====  ==================  ==================  ==================  ====================
tt      -20    1.0723, -0.9        2.1447, -1.8        2.0119, +0.9        1158.6, -0.54
tt      27     0.9915, -2.5        1.9830, -5.0        2.1193, +2.6        771.0, -1.03
tt      100    0.8589, -5.8        1.7177, -11.7       2.2829, +6.6        415.3, -2.44
ss      -20    1.0935, +1.9        2.1870, +3.8        1.9832, +0.1        1022.8, +0.27
ss      27     1.0149, -0.1        2.0298, -0.1        2.0882, +1.8        690.5, -0.26
ss      100    0.8855, -3.9        1.7710, -7.7        2.2486, +5.6        381.3, -1.66
ff      -20    1.0488, -3.7        2.0976, -7.3        2.0432, +2.0        1280.9, -1.36
ff      27     0.9659, -4.8        1.9317, -9.6        2.1529, +3.4        841.0, -1.80
ff      100    0.8300, -7.7        1.6601, -15.4       2.3193, +7.0        442.1, -3.21
sf      -20    0.9870, -1.2        1.9739, -2.5        1.9464, +1.4        999.7, -0.55
sf      27     0.9050, -3.0        1.8099, -6.1        2.0541, +3.4        654.6, -1.23
sf      100    0.7690, -6.9        1.5379, -13.8       2.2196, +8.0        338.9, -3.09
fs      -20    1.1572, -0.5        2.3144, -1.1        2.0783, +0.4        1323.5, -0.49
fs      27     1.0774, -2.0        2.1549, -3.9        2.1856, +1.9        892.8, -0.91
fs      100    0.9475, -5.0        1.8950, -10.0       2.3478, +4.9        495.8, -1.98
======  =====  ==================  ==================  ==================  ====================

The errors stay within 7.7 mV on VO1, 15.4 mV on VO2, 8.0 mV on VO3 and 3.2 % on I1, and grow with
temperature as the fit error does, because at 100 C M2 and M3 run closer to moderate inversion
(VGS - Vth of 0.146 V at tt). Stage 1 places VO3 high at every point, and VO2 low at every point
but ss at -20 C. This is close enough to seed an operating point into the on state, which is its
use, and too coarse to replace ngspice for INL, which needs microvolts.

4. Seeds of the tool's operating points
=======================================

Every operating point that the tool runs is seeded with the stage-1 solution of its corner,
temperature and supply, as nodesets of OUT, VO2 and VO3. A point whose supply current is below
20 nA or whose OUT is below 0.3 V is reported as the zero state, with no figure. On the first
start point, without the injector MSI and without nodesets, the op of the core at tt, 100 C and
3.0 V landed in the zero state (0.023 nA, OUT 0.087 V), and so it did at ss, ff and sf. The
redrawn start point's bare core lands in the on state with no nodeset at tt, ss and ff, at -20,
27 and 100 C and at 3.0, 3.3 and 3.6 V, and also from a nodeset at the zero state at tt, 100 C,
3.0 V; the seed is kept, since a core that can land in either state is the case it guards. At
1.0 V the bare core carries 13 nA and is reported as the zero state. tests/test_squarelaw.py
holds the 1.0 V report and the seeded on state at tt, 100 C, 3.0 V.

5. Stage 2, the engine
======================

The engine (lirtas/engine.py) differentiates the core's three current balances, rows (12) - (11),
(13) - (14) and (15) - (14), twice in temperature. Each device current is a function of its gate
and drain voltages and of T, taken numerically from ngspice runs of the device alone at the
operating point of the block: central differences with steps of 1 mV and 1 C, 19 operating points
per device, so the partials hold in moderate inversion and carry the mobility terms that the
printed forms leave out. M1 is its chain of units. M4 with M4C, and M5 with M5C, are each one device,
the pair with its cascode gate held at the VBP of the operating point. The operating point itself
comes from ``lirtas op``, seeded by stage 1. The engine builds the 3x3 matrix of (16) from the
first partials and solves (16) and (17) for the first and second derivatives of VO1, VO2 and VO3.
Its matrix is the derived one of section 2, with go1 and go5 in row 1.

The engine is held against central differences of OUT over temperature, with a step of 2 C, from
one seeded dc sweep of the block at the options line. The check fails outright when the noise
estimate of the tempsweep bench on the same netlist is above its 0.1 uV bound. The results at the
start point and tt are listed below, from ``lirtas engine tsense_n --temp T`` (2026-12-24). The
tempsweep noise estimate was 0.0028 uV.

=========  ==========  =============  =============  =========  ==============
T (C)      quantity    engine         ngspice        error      absolute error
=========  ==========  =============  =============  =========  ==============
27         dVO1/dT     -1.7502 mV/C   -1.7497 mV/C   +0.03 %    -0.0005 mV/C
27         d2VO1/dT2   -1.4807 uV/C2  -1.4764 uV/C2  +0.29 %    -0.0043 uV/C2
80         dVO1/dT     -1.8499 mV/C   -1.8491 mV/C   +0.04 %    -0.0008 mV/C
80         d2VO1/dT2   -2.3403 uV/C2  -2.3601 uV/C2  -0.84 %    +0.0198 uV/C2
=========  ==========  =============  =============  =========  ==============

Every figure is within the 10 % of the check. These runs were made on the first start point (1:1
mirror) and before the engine moved VBP with temperature (section 8.2). Ten percent of its second derivative
is 0.148 uV/C2 at 27 C and 0.236 uV/C2 at 80 C. The sizing drives the second derivative towards
zero, where a relative error means little, so at the engine and searched points the engine prints
its absolute error, as in the last column, to be held to those two values.

The second-order forcing of the engine is compared below with the square-law forms of K21, K22
and K23 as printed in the paper, each term evaluated with the stage-1 fit of the device it names,
the overdrive of the operating point, the threshold slopes of the device runs and the engine's own
first derivatives (same runs, 27 C).

=======  ==============  =====================  =======================================
term     engine (A/C2)   printed form (A/C2)    largest printed terms
=======  ==============  =====================  =======================================
K21      -1.398e-11      +2.276e-12             M5 squared, M5 channel length
K22      +2.042e-11      -5.395e-12             M4 squared, M4 channel length
K23      -1.302e-15      +9.006e-16             M2 and M3 squared, which cancel
=======  ==============  =====================  =======================================

The printed forms of K21 and K22 have the wrong sign and a sixth to a quarter of the size. They hold the
mobilities fixed, and the mobility terms of section 2.6 outweigh the terms that they keep, so the
square-law forms cannot steer the search, while the engine's numeric terms can. K21 + K22 is
+6.45e-12 A/C2 at 27 C and +6.61e-12 A/C2 at 80 C. The conditions (19) to (21), evaluated on the
same point, are listed below as left side less right side.

=========  ==================  ==================  ===========================================
condition  printed form        derived form        note
=========  ==================  ==================  ===========================================
(19)       -0.60               0                   W3/L3 = 0.4 against W4/L4 = 1.0; M4 = M5
(20)       -2.77e-4 V2/C       +1.31e-3 V2/C       dVO3/dT and dVO2/dT have opposite signs
(21)       -4.25e-9 V3/C2      +1.64e-7 V3/C2      the printed sign of the M2 term is flipped
=========  ==================  ==================  ===========================================

6. Sessions
===========

The search evaluates many sizes of one circuit, so the tool keeps one ngspice process alive per
process corner (lirtas/session.py), which loads the models once. The block netlist goes in with the
W and L of each device as parameters, and each evaluation sends the sizes with ``alterparam``,
snapped to the 5 nm grid, then ``reset``, the temperature and supply, and the deck's control
commands. A session whose process has died, or whose answer lacks its end marker, an asked-for
figure or is an ngspice error, is restarted once with the same sizes, and then fails the evaluation
with its reason. A change of finger count changes the netlist, not a parameter, and needs a new
session.

The cost of the tempsweep bench at tt in a session and in fresh batch runs is listed below, from
``taskset -c 4 .venv/bin/python benchmarks/session_cost.py`` (2026-12-24, five runs at the searched
point, with a search running on other cores). Both gave the same slope_mv_c to the digits printed.
The first column is from the same benchmark on the same day, before the tool wrote out the
kit's model section in place of its ``.lib`` line (section 6.1), at the start point.

==========================  ================  ================
measure                     with .lib line    section written
==========================  ================  ================
model load of the session   4.47 s            0.42 s
session, per evaluation     0.23 s (median)   0.36 s (median)
fresh batch run             5.23 s (median)   0.57 s (median)
==========================  ================  ================

6.1 Model sections
------------------

ngspice reads a ``.lib FILE tt`` line of the kit's combined library in about 4 s, and the lines of
that one section, written out with their includes, in about 0.2 s (one op of one nfet_g5v0d10v5,
2026-12-24: 3.93 s against 0.17 s). The tool's header (lirtas/spice.py) therefore writes the
section's own lines, its ``.param`` switches and its includes with absolute paths, read from the
kit's library at each run; nothing of the kit is copied into the project. Sign-off writes its decks
the same way. tests/test_spice.py runs the tempsweep at fs through both, with and without a mismatch
seed, and asks for the same figures; the op, the tempsweep at fs and at tt with seed 7, and K21 +
K22 of the engine at the start point agreed to every digit printed in a run of the same day.

7. Stage 3, the search
======================

7.1 Start point
---------------

The start point of blocks/tsense_n/start.toml was redrawn for the search on 2026-12-24. The first
start point (a 1:1 mirror, M1 of two 0.42/15 units, doc/tsense_n_start.rst) read 1.72 C of INL at
tt, and its search (run of 2026-12-24, 87 evaluations) ended at objective 3.59 against the headroom
of M4C, because the search moves neither the length of M1 nor the count b of M5. INL follows M1
against M2 and M3 in strength times the root of I2/I1, so the new start point takes a 4:1 mirror
(M4 of 8 fingers, M5 of 2) on M1 of four 0.42/15 units, with MBN at sixteen units to keep the bias
branch at a quarter of I1 and MSN at two units to keep its twice I1. The PMOS units are 8/4 um,
near weak inversion; at 10 um the row breaks LU.3 (P-diffusion within 15 um of an N-tap), so the
search holds them at 8 um or less. M3 is 0.6 um against 1.0 um of M2: from M2 and M3 alike the
search met the headroom of M1 and M4C both ways (objective 1.61 after 24 evaluations when that run
was stopped). MBP is 1.2 um, since at 0.9 um M4C had no headroom at fs, -20 C, 3.0 V while M4 had
0.13 V.

7.2 Method
----------

``lirtas size tsense_n`` (lirtas/sizer.py) first moves W2 and W3 to the engine point. It takes
K21 + K22 of the engine at tt, 27 C, 3.3 V, its gradient in log W2 and log W3 from steps of 10 %,
and moves along the gradient by the least step that zeroes the linear model, at most a factor of
e in either width. Along that line it runs regula falsi with the Illinois halving once the zero is
bracketed, because the sum is not monotonic there, and keeps the point of least absolute K21 + K22
within 5 % of the start's value or after six steps. An infeasible engine point is then moved to
the nearest feasible point, with the headroom missing as the objective, and the coordinate search
(lirtas/search.py) runs from there: W2, W3, the finger count a, the mirror unit, the cascode unit,
MBP, then L2 and L3, with first steps of 20 % tried both ways, at most two halvings, a floor of 1 %
of the size, and a stop when a pass gains less than 1 % or after 200 evaluations.

The objective and the feasibility rules are those of lirtas/objective.py: the largest ratio of
INL at tt to 0.5 C, of the worst INL of the five corners and of the four threshold-shift cases to
1.0 C, and of the worst supply shift to 0.5 C; the on state at every corner from -20 to 125 C at
3.0 and 3.6 V, with and without M1 and M3 shifted by 3 sigma in the four sign combinations, and
VDSAT + 50 mV on M2, M3, M4, M4C, M5, M5C and Vov1 + 0.2 V on M1 at -20 C. The same runs
also hold the start-up current, the drain current of MSI over that of M3,
to 0.1 % of I2 over the whole sweep (review B-R3), and block B's runs hold VO2P to VDSAT4N +
VDSAT4NC + 0.1 V (section 9.2). A run in the zero state is run once more with VO3 seeded 0.3 V
further from the mirror's rail. The search deck probes the unit of M1 on its rail, the last of
its chain. An evaluation in the search runs its 64 bench runs in stages and stops once the
objective cannot fall below the best found or a run is infeasible. The stages are listed below in
their order.

=====  =========================================================  ====
stage  runs                                                       runs
=====  =========================================================  ====
1      tempsweep at tt                                            1
2      feasibility under the shift that last made a point         10
       infeasible (none at first): five corners, 3.0 and 3.6 V
3      tempsweeps at the other four corners and under the four    13
       shifts at tt; supply runs at the five corners
4      feasibility under each other shift, one shift a stage      40
=====  =========================================================  ====

A candidate cut short at stage 1 or 3 is logged with the lower bound it reached, one cut at stage 2
or 4 with the first failing run by name and the count of other failures seen. Since the search
takes or rejects a candidate on the objective and feasibility alone, the order changes its cost,
not its path: the run below ended on the same point, with the same log but for the failures
counted, as a run that took the stages in the order tt, figures, feasibility (1185 s on 2 cores
in the CI run of 6ea7161, against 670 s for the same search with these stages, both on 2 cores
beside other jobs on the machine, and 406 s once the model section was written out, section
6.1). The
evaluations of the start and engine points, and of the restoring search, run every run, since
the restoring search needs the whole violation. A point measured in full is not run again.

7.3 Run
-------

The run of ``lirtas size tsense_n --workers 2`` on 2026-12-24 (pinned to 2 cores, 406 s) is
summarised below. It ran with the options line and the dc decks of 26b9fa4; the run that wrote
today's blocks/tsense_n/search.txt, with the KLU solver and the seeded decks, is in section 7.5.

=================================  ================================================================
part                               result
=================================  ================================================================
engine point                       W2 1.0 to 0.675 um, W3 0.6 to 0.53 um after 9 engine runs;
                                   K21 + K22 from -1.26e-11 to -6.47e-12 A/C2, the least reached,
                                   with the zero between W2 of 0.675 and 0.645 um
engine point measured              infeasible: M1 headroom -0.411 V at -20 C, ff, 3.0 V, M1 and M3
                                   low, and 103 more
feasibility restored               W2 to 4.36 um after 6 evaluations, objective 1.087
search                             two passes of 48 and 23 evaluations, the second gaining 0.00 %
evaluations                        79 run, 1284 bench runs, 12 more points measured before
objective at the end               0.878, set by INL at tt (0.439 C)
point at the end                   W2 3.605, W3 0.53, M4 8 fingers, mirror unit 7.6, cascode unit
                                   7.41, MBP 1.2, L2 2.5, L3 2.5 (um)
binding constraint                 M1 headroom at fs and ss, -20 C, 3.0 V, M1 low and M3 high
candidates not taken               37 with no gain, each after the tempsweep at tt; 28 infeasible,
                                   each after the feasibility stage of its failing shift
time                               406 s on 2 cores: start point 30 s, engine point and its
                                   evaluation 49 s, restoring 112 s, search 214 s
=================================  ================================================================

The engine point lowers W2 and W3 and is far from feasible: the 4:1 mirror needs M2 and M3 wide
enough that VO2 leaves M1 and the cascodes their headroom at ff and fs, -20 C, 3.0 V. The
restoring steps widen M2, and the search then settles where the headroom of M1 at fs, -20 C,
3.0 V with M1 low and M3 high bounds W2 and W3 from below. At the searched point the objective is
set by INL at tt. Two earlier runs of the same day, before the engine moved VBP with temperature and
before the engine point bracketed its zero, ended at 0.823 and 0.795 on other points of the same
ridge; the search's end depends on where it starts, and the engine point is not near the optimum
of INL on this block, because K21 + K22 at 27 C does not see the headroom of M1.

7.4 Cost
--------

The cost of the whole search is listed below, from ``taskset -c 6 .venv/bin/python
benchmarks/search_cost.py`` (2026-12-24, one session worker on one core, with CI on two other
cores). The fresh side runs the 64 bench runs of one full evaluation at the searched point as
batch runs of the same decks.

================================  ==========  ================
measure                           CPU s       per evaluation s
================================  ==========  ================
whole search, sessions            692.6       8.77 (79)
one full evaluation, fresh runs   54.2        54.2 (64 runs)
================================  ==========  ================

The search sizes the block in 79 evaluations, under the 200 of the aim, and in 693 s of one core,
more than eleven times the 60 s of the aim; that part of the aim is missed. Most evaluations are
cut short, but each point that is taken and each restoring step runs all 64 runs, 14 to 20 s each
on 2 cores in the run of section 7.3; those twelve points took 216 s of its 406 s, and the 65
candidates cut short 110 s.

7.5 Run with the KLU solver and the seeded dc decks
---------------------------------------------------

The options line took ``klu`` and the dc decks seed six loop nodes from the block's own operating
point at 0 C (the study of the sign-off solver and dc seeds). Both leave the figures of every
bench within the bounds of that study, but the engine's second partials are central differences
of 1 mV and 1 C, and KLU rounds differently: K21 + K22 at the start point moved from -1.2592e-11
to -1.2557e-11 A/C2, its gradient in W3 by 10 %, and the engine point from W2 0.675, W3 0.53 to
W2 0.69, W3 0.525 um. The search then took another path and ended on another point of the same
ridge of M1 headroom. The run is summarised below, from the search of the CI run of f032f2d
(2026-12-24, 2 cores); blocks/tsense_n/search.txt is its log, rebuilt by ``make`` and compared by
sign-off.

=================================  ================================================================
part                               result
=================================  ================================================================
engine point                       W2 1.0 to 0.69 um, W3 0.6 to 0.525 um after 9 engine runs;
                                   K21 + K22 from -1.26e-11 to -4.20e-12 A/C2
engine point measured              infeasible: M1 headroom -0.409 V at -20 C, ff, 3.0 V, M1 and M3
                                   low, and 101 more
feasibility restored               W2 to 4.46 um after 6 evaluations, objective 1.090
search                             two passes of 45 and 18 evaluations, the second gaining 0.00 %
evaluations                        71 run, 1617 bench runs, 8 more points measured before
objective at the end               0.858, set by INL at tt
point at the end                   W2 3.685, W3 0.525, M4 8 fingers, mirror unit 8.0, cascode unit
                                   5.27, MBP 1.335, L2 2.5, L3 2.5 (um)
binding constraint                 M1 headroom at fs and ss, -20 C, 3.0 V under a shift, and M4
                                   headroom at sf, -20 C, 3.0 V for a wider MBP
time                               418 s on 2 cores: start point 27 s, engine point and its
                                   evaluation 44 s, restoring 82 s, search 265 s
=================================  ================================================================

The new point reaches a lower objective (0.858 against 0.878) with a wider mirror unit, a narrower
cascode unit and a wider bias diode: the mirror, cascode and bias sizes that the search of
k22_sign_flip had reached before (section 8.4). The search took as long as before on the
schematic. KLU gains nothing on a circuit of 50 devices, and each seeded run pays a second
``reset``, about 0.1 s for 50 kit devices in a probe of the same day, which the gmin steppings it
saves at fs only balance. The bench cache served 6 of the
1617 runs, points measured in part earlier in the same search.

8. Block A sized
================

8.1 Start, engine and searched points
-------------------------------------

The three points are listed below from ``lirtas report tsense_n`` (2026-12-24, 3 workers, the
points of section 7.5), each as fresh batch runs of the sign-off benches on the schematic at 27 C
and 3.3 V, with the engine's second derivative against central differences of OUT at tt, 27 C.

========================================  ==========  ==========  ==========
figure                                    start       engine      searched
========================================  ==========  ==========  ==========
INL at tt (C)                             0.2936      3.5551      0.4291
INL at ss (C)                             0.1339      4.9765      0.6574
INL at ff (C)                             0.6454      1.8939      0.2647
INL at sf (C)                             0.3729      0.8991      0.5902
INL at fs (C)                             0.6521      27.3945     0.3575
supply shift, worst corner (C)            33.3955     613.5860    0.2805
slope at tt (mV/C)                        -2.3132     -2.4989     -2.2237
supply current at tt, 27 C (uA)           4.3188      5.8501      2.7531
noise on OUT at tt (uV)                   0.0073      0.0433      0.0051
d2VO1/dT2, engine (uV/C2)                 0.4214      -0.5339     -0.3366
d2VO1/dT2, ngspice (uV/C2)                0.4549      -0.5300     -0.3227
d2VO1/dT2, engine less ngspice (uV/C2)    -0.0336     -0.0039     -0.0139
========================================  ==========  ==========  ==========

The start and engine points read less INL at tt than the searched point, but draw more current
and lose M1's saturation as VDD falls, which the supply shift shows; they are infeasible. The
search gives up INL at tt for headroom at every corner and under the threshold shifts.

8.2 Engine error at the engine and searched points
--------------------------------------------------

Review R1 holds the engine's absolute error at the engine and searched points to 10 % of the start
point's second derivative at 27 C. The bias branch sets VBP outside the three rows of the engine,
and VBP rises by about 2.6 mV/C; until the engine moved VBP with temperature along the operating
point's path, its d2VO1/dT2 missed ngspice by 0.16 to 0.21 uV/C2 at all three points (35 % at the
start point). With that path the results are below, from the same report run.

=========  ===================  ============================  ======
point      engine less ngspice  10 % of the start point's     result
=========  ===================  ============================  ======
engine     -0.0039 uV/C2        0.0455 uV/C2                  met
searched   -0.0139 uV/C2        0.0455 uV/C2                  met
=========  ===================  ============================  ======

At the start point the relative check is within 10 % at 27 C (-7.4 %). At 80 C the start point's
second derivative is 0.0105 uV/C2, and the engine's -0.0088 uV/C2 misses it by 0.019 uV/C2; that
relative check is ill-posed there, as R1 says, and stands as the listed miss
lirtas:misses:engine_check_start_80c.

8.3 Sign-off after extraction
-----------------------------

The rows of the specification of block A at the searched point are listed below, from ``signoff
run signoff/tsense_n.toml`` in the CI run of ee10ff3 (2026-12-24, 2 cores, verdict SIGNOFF OPEN
with k22_sign_flip the only open item, spec check 11 of 11 items passed in 321 s), on the
extracted netlist at the five corners, with 40 mismatch samples a corner for cal_error_mc and 10
for startup_mc.

================  ============  =====================================================
row               limit         result
================  ============  =====================================================
inl_tt            0.5 C         0.421 C at tt
cal_error         1.0 C         0.649 C at ss, worst of the five corners
cal_error_mc      1.0 C         0.718 C at sf, sample 36, worst of 200 runs
supply_current    4.0 uA        2.739 uA at tt, 27 C
supply_shift      0.5 C         0.279 C at ss, worst of the five corners
slope             -0.4 mV/C     -2.140 mV/C at ss, the least of the five corners
startup           100 us        68.2 us at ss, -20 C, 3.0 V, worst of 30 runs
startup_mc        100 us        69.2 us at ss, -20 C, 3.0 V, sample 9, worst of 200 runs
startup_zero      100 us        59.3 us at ss, -20 C, 3.0 V
startup_slow      100 us        settled before the ramp ends (0 us in all 20 runs)
================  ============  =====================================================

The two project rows at the ends of the supply came with block B's plan and were first measured
in the CI run of 8b6a123 (2026-12-25, 2 cores, spec check 13 of 13 items passed in 339 s). Every row
above read the same there, to the digits shown.

================  ============  =====================================================
row               limit         result
================  ============  =====================================================
inl_tt_supply     0.5 C         0.432 C at tt, 3.0 V (0.417 C at 3.6 V)
cal_error_supply  1.0 C         0.661 C at ss, 3.0 V, worst of ten runs
================  ============  =====================================================

Every binding row is met. The stretch rows inl_tt_stretch (0.421 C), supply_current_stretch
(2.739 uA), inl_wide_stretch (0.904 C), cal_error_wide_stretch (1.316 C at ss) and area_stretch
(3240 um2) are missed, as sign-off notes. In the same run the faults check caught six of its seven
faults: m2_bulk_ground by inl_tt (19.04 C), startup_open by the startup row, the two one-sided
bulk faults and vo1_vo2_short by LVS, and guard_ring_removed by rules/guard_ring.py. The CI run of
f032f2d gave the same figures to every printed digit.

8.4 The planted fault k22_sign_flip
-----------------------------------

The patch tests/faults/k22_sign_flip.patch flips the sign of K22 in the engine. Its build in the
sign-off configuration clears build/size, re-runs the search with two workers, copies the new
sizes.toml to blocks/tsense_n/ and re-runs the netlist and layout; sign-off then measures inl_tt on
the extraction. The results are listed below, from the faults check of the CI run of ee10ff3
(2026-12-24, 2 cores).

=============================  ==================================================================
part                           result
=============================  ==================================================================
engine point                   W2 0.65, W3 0.535 um after 4 engine runs (the sum with K22
                               flipped at -2.02e-13 A/C2), against 0.69 and 0.525 um with the
                               true sign
engine point measured          infeasible: M1 headroom -0.415 V at -20 C, ff, 3.0 V, and 108 more
search                         69 evaluations, 1605 bench runs, objective 0.8476, in 371 s of the
                               fault's build in CI; the bench cache served 70 of the 1605 runs
point at the end               W2 3.505, W3 0.535, mirror unit 8.0, cascode unit 5.27, MBP 1.335
                               (um), L2 and L3 2.5 um, other sizes as the searched point
inl_tt after extraction        0.408 C against the 0.5 C limit, so no item of spec:inl_tt went
                               from pass to fail
verdict                        not caught; stands on signoff/pending as
                               tsense_n:faults:k22_sign_flip
=============================  ==================================================================

The engine point is infeasible under either sign, and the restoring search widens M2 until M1
keeps its headroom, so both searches end on the same ridge of M1 headroom at ss and fs, -20 C,
3.0 V: W2 3.505 um against the searched 3.685 um, 0.011 apart in objective. On this block the
engine point sets where the search starts, not where it ends, and a wrong K22 does not show in the
sized block. The search is not changed to catch the fault.

An earlier build of this fault drew M2 of 3.505 um, off the 10 nm grid, with three met1.2 spacing
errors in Magic's own count: the kit's generator draws such a device 5 nm wider, and the gate strap
missed its contact strip by 5 nm. The layout now takes the generator's drawn half width
(layout/magic.py, tests/test_layout.py). The generator still draws the searched M2 of 3.685 um as
3.69 um, which LVS passes and the extracted netlist carries; that stands as the listed miss
lirtas:misses:drawn_width_m2.

8.5 Start-up share and MSN
--------------------------

The search's feasibility gained the start-up share of review B-R3 (section 7.2). On block A's
searched point it failed: at sf, 3.6 V, with M3 3 sigma strong, MSI fed 4.3 % (M1 weak) and
6.2 % (M1 strong) of I2 into VO2, and the restoring search, which moves no device of the start-up
branch, traded that share against M1's headroom at fs, -20 C, 3.0 V through W2. The cause was
measured with ``op`` at sf, 125 C, 3.6 V on the searched point: MSP carries 357 nA there, and MSN,
two units of 0.42/15 at twice I1, can sink about 360 nA. Unshifted, SN sat at 0.71 V; a 16 mV fall
of VO2 with M3 strong took MSN out of saturation and SN to 2.6 V.

MSN was widened to two units of 0.6/15 in block A's start table, a third more than the holder
carries. The candidates are listed below from schematic runs of the searched point (2026-12-25):
the worst share over sf, ff and fs at 3.6 V, unshifted and under the four shifts of the search,
and settling of startup.sp and startup_zero.sp at ss, -20 C, 3.0 V.

==========================  ===============  ============  =================
holder and detector         worst share      startup (us)  startup_zero (us)
==========================  ===============  ============  =================
MSN 0.42/15 x 2, MSP x 5    6.7e-2           34.9          27.6
MSN 0.5/15 x 2, MSP x 5     9.3e-20          37.6          30.5
MSN 0.55/15 x 2, MSP x 5    6.8e-23          39.2          32.2
MSN 0.6/15 x 2, MSP x 5     5.1e-24          40.7          33.9
MSN 0.42/15 x 2, MSP x 7    4.4e-24          39.2          32.2
==========================  ===============  ============  =================

Seven units of MSP did as well, but add two inner nodes to a chain whose eight-unit form cost
the seeded sweeps gmin steppings (section 12 of the design review, S2). With MSN of 0.6 um the
search, re-run from the new start table, took the same 71 evaluations to the same point and wrote
the same search.txt (``lirtas size tsense_n --workers 2 --no-cache`` in a copy of the work tree,
797 s on 2 cores beside other runs).

The rows that the start-up branch moves are listed below after extraction, from ``signoff run
signoff/tsense_n.toml`` in a copy of the work tree with MSN of 0.6 um (2026-12-25, 2 cores, spec
check 13 of 13 items passed in 647 s), beside the work-tree sign-off of issue 25 with MSN of 0.42
um. inl_tt (0.421 C), supply_current (2.751 uA), cal_error (0.649 C at ss) and supply_shift
(0.279 C at ss) read the same to the digits shown; cal_error_mc is 0.751 C at sf, sample 23.

================  ============  =====================  =====================
row               limit         MSN 0.6 um             MSN 0.42 um
================  ============  =====================  =====================
startup           100 us        41.9 us                35.9 us
startup_zero      100 us        37.1 us                30.1 us
startup_mc        100 us        42.4 us, sample 4      36.3 us
================  ============  =====================  =====================

Each is at ss, -20 C, 3.0 V. The faults check of the same run caught seven of its eight faults;
k22_sign_flip survives as before, its search ending at objective 0.8476 with inl_tt 0.408 C.

9. Block B sized
================

9.1 Engine of block B
---------------------

Block B's engine differentiates the three current balances of block A with every node measured
from the rail of the sensing devices: VO1 = V(VDD) - V(OUT), VO2 = V(VDD) - V(VO2P) and VO3 =
V(VDD) - V(VO3P). The biases, rows and system are block A's. In the device runs the PMOS core has
its source and bulk at 0 with gate and drain below it, and the NMOS pair has its source at 0 and
the cascode gate at VBN from VSS, moved with temperature along the operating point's path as
block A's VBP. The check against central differences of V(VDD) - V(OUT), step 2 C, is listed
below from ``lirtas engine tsense_p`` on the start, engine and searched tables (2026-12-25); the
tempsweep noise was 0.008 uV.

========  ======  ==========  ===============  ===============  =========  ===============
point     T (C)   quantity    engine           ngspice          error      engine less
                                                                           ngspice
========  ======  ==========  ===============  ===============  =========  ===============
start     27      dVO1/dT     -2.1598 mV/C     -2.1548 mV/C     +0.23 %    -0.0050 mV/C
start     27      d2VO1/dT2   +0.2108 uV/C2    +0.2163 uV/C2    -2.56 %    -0.0055 uV/C2
start     80      dVO1/dT     -2.1828 mV/C     -2.1791 mV/C     +0.17 %    -0.0037 mV/C
start     80      d2VO1/dT2   -1.2223 uV/C2    -1.2044 uV/C2    +1.48 %    -0.0178 uV/C2
engine    27      d2VO1/dT2   +0.8896 uV/C2    +0.8795 uV/C2    +1.16 %    +0.0102 uV/C2
engine    80      d2VO1/dT2   -0.5361 uV/C2    -0.5289 uV/C2    +1.35 %    -0.0071 uV/C2
searched  27      d2VO1/dT2   +0.5128 uV/C2    +0.5120 uV/C2    +0.16 %    +0.0008 uV/C2
searched  80      d2VO1/dT2   -0.9401 uV/C2    -0.9256 uV/C2    +1.56 %    -0.0144 uV/C2
========  ======  ==========  ===============  ===============  =========  ===============

At the start point each figure is within 10 %. Ten percent of the start point's second
derivative is 0.0216 uV/C2 at 27 C and 0.120 uV/C2 at 80 C, and the engine and searched points
are within both. tests/test_engine.py holds all of these, and reads the engine against the
central differences of V(OUT), block A's figure: the first derivative then misses by -200 %, and
the check fails.

9.2 Feasibility of block B
--------------------------

Block B's search deck, benches/tsense_p/search_feasible.sp, holds the on state by the 20 nA floor
and VO3P at 0.3 V from -20 to 125 C, the start-up share, and at -20 C VSD1 - (VSG1 - Vth1) - 0.2 V
on M1P, VDSAT + 50 mV on M2P, M3P, M4N, M4NC, M5N and M5NC, and VO2P - VDSAT4N - VDSAT4NC - 0.1
V, the plan's budget, at or above 0. The 3 sigma shifts move the gates of M1P and M3P down, which
lowers the magnitude of a PMOS threshold; the four sign combinations cover both senses. The PMOS
Pelgrom coefficient is 13.1 mV um, from 100 instances of 0.42/5 and of 5/2.5 in the kit's tt_mm
section at 27 C (13.07 mV um each; the nfet gives 8.91 mV um by the same runs). The search takes
its sigmas from the start table, as on block A, so 3 sigma is 7.8 mV on M1P and 11.1 mV on M3P
throughout; at the searched M3P of 2.81 by 2.5 um it would be 14.8 mV, and the searched point is
not measured under that shift.

9.3 Search
----------

The search of block B is listed below from ``lirtas size tsense_p --workers 5`` (2026-12-25, on 6
cores beside other runs, 537 s, with 183 of its 1798 bench runs served by the cache of an
interrupted run of the same code).

=================================  ================================================================
part                               result
=================================  ================================================================
start point measured               feasible, objective 0.5853
engine point                       W2P 10 to 20 um, the bound, and W3P 5 to 2.09 um after 4 engine
                                   runs; K21 + K22 from -1.68e-11 to -1.30e-11 A/C2, no zero
                                   within the largest move
engine point measured              feasible, objective 0.8909
search                             two passes of 47 and 18 evaluations, the second gaining 0.00 %
evaluations                        67, 1798 bench runs
objective at the end               0.4114
point at the end                   W2P 20, W3P 2.81, M4N 4 fingers, mirror unit 2.63, cascode unit
                                   5.755, MBN 0.6, L2P 2.405, L3P 2.5 (um)
=================================  ================================================================

The three points are listed below from ``lirtas report tsense_p`` (2026-12-25), each as fresh batch
runs of the sign-off benches on the schematic at 27 C and 3.3 V.

========================================  ==========  ==========  ==========
figure                                    start       engine      searched
========================================  ==========  ==========  ==========
INL at tt (C)                             0.2517      0.4455      0.2008
INL at ss (C)                             0.1964      0.5158      0.2633
INL at ff (C)                             0.3312      0.3572      0.1689
INL at sf (C)                             0.2269      0.6586      0.4114
INL at fs (C)                             0.5853      0.1772      0.4099
supply shift, worst corner (C)            0.0669      0.1039      0.0864
slope at tt (mV/C)                        -2.1685     -2.3060     -2.2651
supply current at tt, 27 C (uA)           0.8539      0.8707      0.8341
noise on OUT at tt (uV)                   0.0082      0.0098      0.0091
========================================  ==========  ==========  ==========

The engine point widens M2P to its bound and narrows M3P, and the sum of K21 and K22 falls by 22 %
without a zero. The search then widens M3P to 2.81 um, keeps M2P at the bound, and lowers the
objective, set by the worst corner's INL, from 0.5853 (fs) at the start point to 0.4114 (sf). On this block the start point is already feasible, and the search ends well
inside the specification rather than on a headroom ridge.

9.4 Sign-off after extraction
-----------------------------

The rows of block B's specification at the searched point are listed below, from ``signoff run
signoff/tsense_p.toml`` in a copy of the work tree (2026-12-25, 4 cores, spec check 13 of 13 items
passed in 383 s), on the extracted netlist at the five corners. DRC and LVS are clean; the layout
is 36.58 by 75.75 um.

================  ============  =====================================================
row               limit         result
================  ============  =====================================================
inl_tt            0.5 C         0.212 C at tt
cal_error         1.0 C         0.425 C at sf, worst of the five corners
cal_error_mc      1.0 C         0.630 C at fs, sample 21, worst of 200 runs
supply_current    4.0 uA        0.836 uA at tt, 27 C
supply_shift      0.5 C         0.087 C at sf, worst of the five corners
slope             -0.4 mV/C     -2.240 mV/C at sf, the least of the five corners
startup           100 us        82.5 us at ss, -20 C, 3.0 V, worst of 30 runs
startup_mc        100 us        85.4 us at ss, -20 C, 3.0 V, sample 3, worst of 200 runs
startup_zero      100 us        97.1 us at ss, -20 C, 3.0 V, worst of 20 runs
startup_slow      100 us        settled before the ramp ends (0 us in all 20 runs)
inl_tt_supply     0.5 C         0.214 C at tt, 3.6 V
cal_error_supply  1.0 C         0.427 C at sf, 3.6 V, worst of ten runs
================  ============  =====================================================

Every binding row is met. startup_zero has the least margin, 2.9 us at ss, -20 C, 3.0 V; the
search does not see settling. The stretch rows inl_tt_stretch (0.212 C), cal_error_wide_stretch
(1.161 C at fs) and area_stretch (2771 um2) are missed, and supply_current_stretch (0.836 uA) and
inl_wide_stretch (0.430 C) are met, as sign-off notes.

9.5 The planted fault k22_sign_flip
-----------------------------------

Block B carries the patch of block A's fault, built the same way. The results are listed below,
from the faults check of the same sign-off run, which caught the other seven faults.

=============================  ==================================================================
part                           result
=============================  ==================================================================
engine point                   W2P 19.735, W3P 1.84 um after 4 engine runs (the sum with K22
                               flipped from +2.97e-11 to +2.82e-11 A/C2), against 20 and 2.09 um
                               with the true sign
engine point measured          feasible, objective 1.1518
search                         81 evaluations, 2008 bench runs, objective 0.4056, in 1354 s of
                               the fault's build
point at the end               W2P 20, W3P 2.845, mirror unit 2.63, cascode unit 5.755, MBN
                               0.455, L2P and L3P 2.5 (um)
inl_tt after extraction        0.207 C against the 0.5 C limit
verdict                        not caught; stands on signoff/pending as
                               tsense_p:faults:k22_sign_flip
=============================  ==================================================================

With either sign the sum has no zero within the engine's largest move, and the line along the
gradient runs to the bound of W2P, so both engine points lie together and both searches end
beside each other. As on block A, a wrong K22 does not show in the sized block, and the search is
not changed to catch it.

10. Start and sized points after extraction
===========================================

Each block's start table is netlisted and drawn by the same code as its sized table (``make
start``, into build/start/NAME/), and measured after extraction with parasitics = "rc" by the
block's own sign-off benches: ``signoff run signoff/start.toml -D block=NAME``. That configuration
includes the block's limits and project rows and rebuilds nothing; it has no fault, so its verdict
judges the rows, DRC and LVS only. Both start runs ran on 2026-12-25 in a copy of the work tree on
top of main 930901f, each pinned to 2 cores beside other runs: block A's spec check took 726 s,
block B's 612 s. DRC and LVS were clean on both start layouts. The sized figures are those of the
sign-off runs in the CI run of 930901f (2026-12-25, 2 cores).

10.1 Block A
------------

The rows of block A are listed below, each at its worst corner, condition or sample.

========================  ==========  ================================  ================================
row                       limit       start (start-tsense_n)            sized (CI run of 930901f)
========================  ==========  ================================  ================================
inl_tt                    0.5 C       0.335 C                           0.421 C
cal_error                 1.0 C       0.686 C at ff                     0.649 C at ss
cal_error_mc              1.0 C       3.458 C at fs, sample 35;         0.751 C at sf, sample 23
                                      missed, 14 of 200 outside
supply_current            4.0 uA      4.324 uA, missed                  2.751 uA
supply_shift              0.5 C       33.796 C at fs; missed, 4 of 5    0.279 C at ss
                                      outside
slope                     -0.4 mV/C   -2.192 mV/C at ss                 -2.140 mV/C at ss
startup                   100 us      50.9 us at ss, -20 C, 3.0 V       41.9 us at ss, -20 C, 3.0 V
inl_tt_supply             0.5 C       1.482 C at 3.0 V, missed          0.432 C at 3.0 V
cal_error_supply          1.0 C       19.723 C at fs, 3.0 V; missed,    0.661 C at ss, 3.0 V
                                      3 of 10 outside
startup_zero              100 us      47.7 us at ss, -20 C, 3.0 V       37.1 us at ss, -20 C, 3.0 V
startup_slow              100 us      0 us (settled before the ramp     0 us
                                      ends, all 20 runs)
startup_mc                100 us      51.4 us at ss, sample 4           42.4 us at ss, sample 4
inl_tt_stretch            0.1 C       0.335 C, missed                   0.421 C, missed
supply_current_stretch    1.0 uA      4.324 uA, missed                  2.751 uA, missed
inl_wide_stretch          0.5 C       0.652 C, missed                   0.904 C, missed
cal_error_wide_stretch    1.0 C       3.034 C at fs, missed             1.316 C at ss, missed
area_stretch              2500 um2    3487 um2, missed                  3327 um2, missed
========================  ==========  ================================  ================================

The start point misses four binding and project rows of twelve after extraction: supply_current,
supply_shift, cal_error_mc, and inl  _tt_supply and cal_error_supply at 3.0 V. The op report of the start table
finds M1, M4C and the room of VO2 out of their budgets at -20 C and 3.0 V (doc/tsense_n_start.rst,
section 3), M4C and the room of VO2 furthest at fs, the corner of the largest misses (a supply
shift of 33.8 C, and 19.7 C of error at 3.0 V). The sized point meets all twelve. It
gives up INL at tt (0.421 against 0.335 C) and over -40 to 125 C for the headroom that the supply
rows need, and draws 36 % less current. The start point settles 9 us later.

10.2 Block B
------------

The rows of block B are listed below in the same way.

========================  ==========  ================================  ================================
row                       limit       start (start-tsense_p)            sized (CI run of 930901f)
========================  ==========  ================================  ================================
inl_tt                    0.5 C       0.244 C                           0.212 C
cal_error                 1.0 C       0.577 C at fs                     0.425 C at sf
cal_error_mc              1.0 C       0.768 C at fs, sample 1           0.630 C at fs, sample 21
supply_current            4.0 uA      0.855 uA                          0.836 uA
supply_shift              0.5 C       0.067 C at sf                     0.087 C at sf
slope                     -0.4 mV/C   -2.139 mV/C at sf                 -2.240 mV/C at sf
startup                   100 us      69.6 us at ss, -20 C, 3.0 V       82.5 us at ss, -20 C, 3.0 V
inl_tt_supply             0.5 C       0.245 C at 3.0 V                  0.214 C at 3.6 V
cal_error_supply          1.0 C       0.578 C at fs, 3.0 V              0.427 C at sf, 3.6 V
startup_zero              100 us      79.5 us at ss, -20 C, 3.0 V       97.1 us at ss, -20 C, 3.0 V
startup_slow              100 us      0 us (all 20 runs)                0 us
startup_mc                100 us      73.3 us at ss, sample 6           85.4 us at ss, sample 3
inl_tt_stretch            0.1 C       0.244 C, missed                   0.212 C, missed
supply_current_stretch    1.0 uA      0.855 uA, met                     0.836 uA, met
inl_wide_stretch          0.5 C       0.722 C, missed                   0.430 C, met
cal_error_wide_stretch    1.0 C       1.424 C at fs, missed             1.161 C at fs, missed
area_stretch              2500 um2    2391 um2, met                     2771 um2, missed
========================  ==========  ================================  ================================

Block B's start point meets every binding and project row after extraction, so its start table
reads SIGNOFF PASS on signoff/start.toml; that verdict covers the rows, DRC and LVS, with no fault,
no rebuilt view and no LEF. The sized point lowers the INL rows (0.212 against 0.244 C at tt, 0.430
against 0.722 C over -40 to 125 C, which meets inl_wide_stretch) and the error after calibration
at every corner and over the mismatch samples. It pays in the rows that the search does not see:
settling is 12 to 18 us slower in each start-up row, and startup_zero keeps 2.9 us of margin
against 20.5 us; the supply shift rises from 0.067 to 0.087 C, still within its row by a factor of
5.7; and the wider M2P (20 against 10 um) takes the layout from 2391 to 2771 um2, past the 2500
um2 stretch row.

11. What the engine point buys
==============================

Each block was searched twice from its start table on 2026-12-25, in copies of the work tree on
top of main 930901f: once as CI does, through the engine point (``lirtas size NAME --workers 2
--no-cache``), and once from the start point itself (the same with ``--no-engine``). The four
searches ran at once, each pinned to 2 of the machine's 8 cores. The two runs with the engine
point wrote the committed search.txt of their block again, line for line. Each end point was then
netlisted, drawn and measured after extraction by ``signoff run signoff/NAME.toml --only
spec,drc,lvs,pex`` in its copy (2 cores); for the points with the engine these are the points of
blocks/NAME/sizes.toml, and the figures after extraction are those of the CI run of 930901f. INL at
tt on the schematic is the tempsweep at tt, the figure that the search's objective divides by
0.5 C: ``signoff sim ... --schematic`` for the points without the engine, and the report runs of
section 12 for the searched points.

11.1 Block A
------------

The two searches of block A are listed below.

=============================  ==================================  ==================================
figure                         with the engine point               without
=============================  ==================================  ==================================
evaluations                    71, and 9 engine runs               73
bench runs                     1617                                1463
time on 2 cores                552 s                               485 s
objective at the end           0.8583                              0.7946
set by                         INL at tt                           INL at tt
inl_tt, schematic              0.429 C                             0.397 C
inl_tt after extraction        0.421 C                             0.373 C
point reached (um)             W2 3.685, W3 0.525                  W2 2.645, W3 0.6
                               mirror unit 8.0, cascode 5.27,      mirror unit 8.0, cascode 5.27,
                               MBP 1.335, L2 2.5, L3 2.5, 8:2      MBP 1.335, L2 2.5, L3 2.5, 8:2
=============================  ==================================  ==================================

Both searches start infeasible, on M1's headroom at ff and fs, -20 C, 3.0 V, and restore it by
widening M2. From the start point, W2 of 1.0 um reaches feasibility at 3.29 um in four steps; from
the engine point (W2 0.69, W3 0.525 um) it takes six, to 4.46 um. The search then narrows M2 until
the same headroom binds again. Without the engine point W3 stays at the start's 0.6 um, and M2
narrows to 2.645 um before M1's headroom at fs, -20 C, 3.0 V stops it (2.545 um misses by
10 mV under a shift); with the engine's M3 of 0.525 um it stops at 3.685 um (3.63 um misses by
1 mV at ss). The point with the wider M2 reads more INL at tt. After extraction the point without the engine
meets every binding and project row (cal_error 0.605 C at ss, cal_error_mc 0.665 C, supply_shift
0.271 C, supply_current 2.816 uA, startup 41.7 us, startup_zero 36.9 us), with the same area of
3327 um2.

11.2 Block B
------------

The two searches of block B are listed below.

=============================  ==================================  ==================================
figure                         with the engine point               without
=============================  ==================================  ==================================
evaluations                    67, and 4 engine runs               107
bench runs                     1798                                2413
time on 2 cores                898 s                               1289 s
objective at the end           0.4114                              0.2808
set by                         INL at sf                           INL at fs
inl_tt, schematic              0.201 C                             0.130 C
inl_tt after extraction        0.212 C                             0.141 C
point reached (um)             W2P 20, W3P 2.81, L2P 2.405,        W2P 2.955, W3P 5.0, L2P 2.5,
                               L3P 2.5, mirror unit 2.63,          L3P 2.0, mirror unit 5.755,
                               cascode 5.755, MBN 0.6, 4:1         cascode 2.63, MBN 0.6, 4:1
=============================  ==================================  ==================================

Block B's start point is feasible. The engine point widens M2P from 10 um to its 20 um bound and
narrows M3P to 2.09 um, and the search stays beside it. Without the engine point the search's first
moves go the other way: M2P narrows from 10 to 4.61 um in its first pass (objective 0.5853 to
0.3571) and to 2.955 um in its second. After extraction the point without the engine lowers every
error row: cal_error 0.292 C at sf against 0.425 C, cal_error_mc 0.388 C against 0.630 C,
inl_wide_stretch 0.317 C against 0.430 C. It meets cal_error_wide_stretch (0.811 C against 1.161 C)
and area_stretch (2166 um2), and settles faster (startup 63.3 us, startup_zero 71.0 us against
82.5 and 97.1 us). It draws more current (0.929 against 0.836 uA) and shifts more over the supply
(0.107 against 0.087 C at sf).

11.3 Finding
------------

On neither block does the engine point buy anything. On both, the search from the start point
ends at a lower objective, with less INL at tt after extraction (0.373 against 0.421 C on block A,
0.141 against 0.212 C on block B), and meets every binding and project row. On block A the engine
point costs bench runs and time (1617 against 1463 runs, 552 against 485 s), for two more
restoring steps of all 64 runs each. On block B it moves M2P the other way from the one in which
the objective falls, and saves 40 evaluations only because the search then ends sooner, on a worse
point. K21 + K22 = 0 at tt, 27 C is a condition on the curvature at one temperature, not on INL
over -20 to 100 C under the budgets: on block A the engine point lies outside the budgets, and on
block B inside them at an objective of 0.8909 against the start point's 0.5853. The engine stays,
since its derivatives are the tool's own proof (section 9.1). The sized points of
blocks/NAME/sizes.toml are still those of the search through the engine point, which CI rebuilds
and sign-off holds; the points without it are not adopted here, since the plan's next step makes
the engine point a solve within the budgets and sizes both blocks from it.

12. INL predicted by the engine
===============================

The engine predicts INL at tt from its own derivatives, with no temperature sweep
(lirtas/engine.py, ``predicted_inl``). It is run at tt, 3.3 V at -20, 40 and 100 C; the quadratic
through the three values of d2VO1/dT2, about 40 C, integrated twice with dVO1/dT at 40 C as the
linear term, gives VO1 over the range less a constant. The prediction is that curve's largest
distance from its end-point line over -20 to 100 C, divided by the end-point slope, which is how
the tempsweep bench measures inl_c. For block B every derivative is of V(VDD) - V(OUT), which turns
the curve over and leaves the INL as it is.

tests/test_engine.py holds the prediction against two hand calculations. A constant d2VO1/dT2 of
1 uV/C2 bows VO1 by 1.8 mV at the middle of 120 C, 0.9 C at 2 mV/C. Block A's sized point, with
+0.359, -0.501 and -1.528 uV/C2, bows by 1003.1 uV near 55 C, 0.451 C at -2.2237 mV/C. The same
file runs the prediction and the tempsweep bench on block A's sized schematic, a second
simulation, and holds them within 20 % or 0.05 C, whichever is larger.

``lirtas report NAME`` prints the prediction beside the tempsweep at tt and holds it at the engine
and searched points to the same bound; it exits with 1 where either misses. The runs of 2026-12-25
on the committed tables, at 3 workers each beside the CI run of d106409, are listed below with the
end points of the searches without the engine point (section 11), predicted by the same code and
measured by ``signoff sim ... --schematic``.

========  ==================  ===================================  ============  ============  ==========
block     point               d2VO1/dT2 at -20, 40, 100 C (uV/C2)  predicted     measured      bound
                                                                   (C)           (C)           (C)
========  ==================  ===================================  ============  ============  ==========
A         start               +1.070, +0.325, -0.197               0.290         0.294         0.059
A         engine              -38.52, +0.656, +0.421               3.760         3.555         0.711
A         searched            +0.359, -0.501, -1.528               0.452         0.429         0.086
A         without engine      +0.311, -0.439, -1.238               0.404         0.397         0.079
B         start               +0.889, -0.101, -1.890               0.259         0.252         0.050
B         engine              +1.141, +0.631, -1.310               0.443         0.446         0.089
B         searched            +0.880, +0.239, -1.716               0.191         0.201         0.050
B         without engine      +0.383, +0.183, -1.222               0.117         0.130         0.050
========  ==================  ===================================  ============  ============  ==========

Every prediction lies within its bound; the largest miss is 0.205 C at block A's engine point,
5.8 % of the 3.555 C measured. There, at tt, -20 C, 3.3 V, the op report finds M1 0.338 V and M4C
0.240 V short of their budgets, and d2VO1/dT2 is -38.5 uV/C2. Away from that point the
prediction is within 0.025 C. This is the objective with which the engine point is to be solved
within the budgets; the solve is section 13.

13. The engine point within the budgets, first runs
===================================================

13.1 What is built
------------------

lirtas/solve.py solves one pair of mirror ratio and M1 count: SLSQP (scipy.optimize) minimises the
INL that the engine predicts (section 12) over W2, W3, L2 and L3 in log-size, subject to every
budget at 0 or more. Sizes are snapped to the 5 nm grid before they are simulated, and each
snapped point is evaluated once. The gradients are central differences of at least two grid
steps and 1 % a side, so that no step lands on the same netlist; SLSQP's own step of 1.5e-8 gives
a zero gradient on snapped sizes and stays at its start (tests/test_solve.py). SLSQP runs in a box
of a factor 1.5 each way about its last point, box after box, at most eight: in a first run
without the box, its first step took block A's start from W3 0.6 to 12.4 um on the linearised
budgets, and the engine found no operating point a few steps later. A pair's result is accepted
only when SLSQP ends with success inside its box and the snapped point passes the search's full
feasibility test; a pair stopped by its count of evaluations, or without an operating point, is
dropped and printed, and with no pair accepted the search restores from the start point.

lirtas/sizer.py poses the problem for a block. Each evaluation is the engine at -20, 40 and 100 C
at tt, 3.3 V for the prediction, the 50 runs of search_feasible.sp (five corners, 3.0 and 3.6 V,
unshifted and under the four shifts) and the current bench at tt, 27 C, 3.3 V. The margins are the
least over the runs of each room figure less its need in V, of OUT and the floor current over
their floors (block A's deck prints them; block B's holds them in the deck), of the start-up
share in tenths of a decade under 0.1 %, and the supply current under 3.0 uA. tests/test_sizer.py
holds each margin just inside and just past its limit, the least of two runs in both orders, a
zero-state run, and a missing figure, which fails.

The other pairs of mirror ratio and M1 count, the wiring into ``lirtas size``, the search's
supply-current condition and its objective against inl_tt_tool, and a cheaper evaluation came
after these runs (section 14).

13.2 Runs
---------

The solve ran once on each block's start pair, outside CI, by ``benchmarks/engine_solve.py NAME
--workers 3`` on 3 cores beside the CI run of d106409 (2026-12-25), with a count of 200
evaluations. The results are listed below.

=============================  ==================================  ==================================
figure                         block A, 8:2, M1 of 4 units         block B, 4:1, M1P of 12 units
=============================  ==================================  ==================================
evaluations, time              200 (the count), 2550 s             34, 651 s
SLSQP's end                    stopped by the count after its      success in its first box
                               first box
point                          best met: W2 1.49, W3 0.555,        W2P 8.81, W3P 4.19, L2P 2.775,
                               L2 1.755, L3 2.005 (evaluation      L3P 2.215
                               189)
active budgets                 M1 room (+0.2 mV)                   none
predicted INL at tt            0.298 C                             0.113 C
accepted                       no: stopped by the count            yes
=============================  ==================================  ==================================

Each point was then measured on the schematic with the tempsweep, supply and current benches at
27 C, 3.3 V and by the search's full evaluation (64 runs). The sized points are listed beside them
from the report runs of section 12.

==================================  ============  ============  ============  ============
figure                              A, solve      A, sized      B, solve      B, sized
==================================  ============  ============  ============  ============
INL at tt (C)                       0.285         0.429         0.125         0.201
worst INL of the five corners (C)   0.561 (sf)    0.657 (ss)    0.376 (fs)    0.411 (sf)
supply shift, worst corner (C)      0.217 (fs)    0.281         0.071 (sf)    0.086
supply current at tt, 27 C (uA)     2.714         2.765         0.875         0.834
search objective                    0.570         0.858         0.376         0.411
feasible in the search              yes           yes           yes           yes
==================================  ============  ============  ============  ============

On both blocks the solve reaches a point of lower objective than the searched one, before any
search from it. Block A's best point met lowers INL at tt from 0.429 to 0.285 C with M2 narrower
and M2 and M3 shorter (W2 1.49, L2 1.755 and L3 2.005 um against 3.685, 2.5 and 2.5 um of the
searched point), on the ridge of M1's room at -20 C. Both predictions are within 0.013 C of the
tempsweep.

Both points were then laid out and measured after extraction, each in a copy of the work tree on
top of main 77c6e43 with its table as blocks/NAME/sizes.toml, by ``signoff run
signoff/NAME.toml --only spec,drc,lvs,pex`` (2026-12-25, 2 cores each beside two CI runs). DRC and
LVS were clean, and every binding and project row was met. The rows are listed below beside the
sized points of the CI run of 930901f.

========================  ==========  ============  ============  ============  ============
row                       limit       A, solve      A, sized      B, solve      B, sized
========================  ==========  ============  ============  ============  ============
inl_tt                    0.5 C       0.270         0.421         0.137         0.212
cal_error                 1.0 C       0.546 (sf)    0.649 (ss)    0.366 (fs)    0.425 (sf)
cal_error_mc              1.0 C       0.621         0.751         0.511         0.630
supply_current            4.0 uA      2.713         2.751         0.877         0.836
supply_shift              0.5 C       0.216         0.279         0.072         0.087
slope                     -0.4 mV/C   -1.952        -2.140        -2.183        -2.240
startup                   100 us      50.0          41.9          69.6          82.5
startup_zero              100 us      46.8          37.1          79.5          97.1
startup_mc                100 us      50.3          42.4          72.2          85.4
inl_tt_supply             0.5 C       0.278         0.432         0.138         0.214
cal_error_supply          1.0 C       0.552         0.661         0.368         0.427
inl_wide_stretch          0.5 C       0.637         0.904         0.432         0.430
cal_error_wide_stretch    1.0 C       1.219         1.316         1.014         1.161
area_stretch              2500 um2    3487          3327          2347          2771
========================  ==========  ============  ============  ============  ============

After extraction the solved points lower INL at tt by 0.151 C on block A and 0.075 C on block B,
and the error after calibration, over the mismatch samples and at the ends of the supply, on
both. Block A settles 8 to 10 us later in each start-up row, and its slope falls to 1.952 mV/C in
magnitude at ss; block B settles 13 to 18 us sooner, keeps 20.5 us of margin in startup_zero
against 2.9 us, and meets area_stretch. Block A's point is not accepted by the solve as built
(its count ran out), and neither point is yet the block's sized point: that takes the solve within
``lirtas size``, the search from it, and its time within CI.

The cost is the open part: 13 to 19 s an evaluation on 3 cores, so block A's solve took 2550 s and
was still moving when its count ran out, against about 175 s a solve that block A's share of CI
allows ("lirtas design review, first release", section 7, E-R5). The three fresh engine runs
took 4.6 s on 3 cores in a run of their own, and the 50 search_feasible runs and the current
bench the rest, about 8 s of each of block A's evaluations.

14. The engine point in the sizing
==================================

14.1 What is built
------------------

``lirtas size`` now solves the engine point within the budgets and searches from it. The parts
that changed since section 13 are listed below.

================================  ==============================================================
part                              as built
================================  ==============================================================
INL at tt in the objective        scored against inl_tt_tool's 0.25 C less the guard band, the
                                  extraction shift of INL at tt at the start point where it is
                                  positive, in place of 0.5 C; every other ratio stays
guard band                        blocks/NAME/guard.toml, written by ``lirtas guard NAME --report
                                  REPORT`` from the start table's sign-off run of section 10 and
                                  the search's own tempsweep at tt on the start table
supply current in the search      the current bench at tt, 27 C, 3.3 V, at most 3.0 uA, run with
                                  the tempsweep at tt in the search's first stage; 0.1 V of
                                  violation for each uA over it in the restoring search
pairs                             (a, M1 units) with a within 2 of the start's (1 to 8) and the
                                  units within 1, nearest first, at most eight; the start
                                  table's pair is solved first, and where the count gives two
                                  pairs 90 evaluations or more, every other pair is screened by
                                  one evaluation at the start sizes (current over 3.0 uA first,
                                  then predicted INL) and solved in that order
count                             90 engine evaluations in ``lirtas size``, so CI solves the
                                  start table's pair alone; ``--solve-budget`` sets another
evaluation                        the pair's netlist written once, with its sizes as parameters;
                                  the cascode bias a degree either side of each temperature from
                                  the op's own ngspice run, one run a temperature in place of
                                  three; the op values printed to 10 digits, where ``echo`` gave
                                  6 and left the bias's curvature in steps of 1e-5 V/C2
working set                       the first evaluation of a pair runs all 50 search_feasible
                                  runs and keeps the run of least margin of each budget (4 to 8
                                  runs in the runs below); SLSQP steps on those, and each box's
                                  result is run on all 50, a run that breaks a budget there being
                                  taken in before SLSQP goes on
gradient                          the eight points of a gradient are netlisted and run through
                                  the engine on both workers together, then their feasibility
                                  runs on both workers
tolerance                         SLSQP stops at 0.01 C and holds every margin 0.01 inside its
                                  budget, so that a result within its tolerance meets it
================================  ==============================================================

The tolerance follows the prediction's own roughness. On block A's 7:2 pair at its start sizes
the prediction read 0.1196, 0.1256 and 0.1054 C at W2 of 0.99, 1.0 and 1.01 um (2026-12-25, with
the op values at 10 digits): neighbouring grid points differ by up to 0.02 C. With SLSQP at
1e-3 C and no margin held inside, the solves of block A's 8:2 pair with five units and 6:2 pair
with four both ran out of a count of 46 unaccepted, on the edge of M1's or M4C's room. The op
values at 10 digits matter to the engine: on the sized tables of main 18810f7, the cascode
bias's second difference over a degree read 0, 0 and -10 uV/C2 at -20, 40 and 100 C on block A
and 10, 0 and -4 uV/C2 on block B with six digits, and -1.2, -2.2 and -1.0 and -1.0, -1.9 and
-3.5 uV/C2 with ten. The prediction at block A's former sized point (section 12) moved from
0.452 to 0.444 C with them, against 0.429 C measured. The op a degree either side from the same
run equals the ops run apart within 20 nV on those tables (tests/test_oppoint.py holds it within
0.1 uV).

14.2 Pairs tried
----------------

``benchmarks/engine_solve.py NAME --budget 187`` ran the solve of ``lirtas size`` with a count
that screens every other pair and solves two, on 2 cores each beside two sign-off runs
(2026-12-25). The screens are listed below, in the order solved after the start table's pair.

=====  ===============  ==================  ==================  ============================
block  pair             current (uA)        predicted INL (C)   solved
=====  ===============  ==================  ==================  ============================
A      8:2, M1 x5       2.683               0.1233              yes, second
A      6:2, M1 x4       2.540               0.2360              no
A      7:2, M1 x5       2.145               0.3639              no
A      7:2, M1 x4       3.326               0.1256              no
A      6:2, M1 x3       4.646               0.2256              no
A      7:2, M1 x3       6.477               2.2316              no
A      8:2, M1 x3       8.828               16.7968             no
B      4:1, M1P x11     0.948               0.1730              yes, second
B      5:1, M1P x12     1.073               0.2146              no
B      4:1, M1P x13     0.777               0.3430              no
B      6:1, M1P x12     1.307               0.3929              no
B      3:1, M1P x11     0.720               0.4706              no
B      3:1, M1P x12     0.652               0.5723              no
B      2:1, M1P x12     0.468               1.0639              no
=====  ===============  ==================  ==================  ============================

The solves are listed below. The start pairs' results are those that ``lirtas size`` reached in
its runs for the committed tables, to the digit.

======  ==============  ===========  ==============================  ===================  =========
block   pair            evaluations  end                             predicted INL (C)    accepted
======  ==============  ===========  ==============================  ===================  =========
A       8:2, M1 x4      89           success in box 1; W2 1.485,     0.3579               yes
                                     W3 0.635, L2 2.13, L3 1.985
A       8:2, M1 x5      90           stopped by the count; best met  0.3175               no
                                     W2 1.015, W3 0.48, L2 1.665,
                                     L3 2.0
B       4:1, M1P x12    32           success in box 1; W2P 8.495,    0.1007               yes
                                     W3P 4.005, L2P 2.865, L3P 2.11
B       4:1, M1P x11    34           success in box 1                0.1225               yes
======  ==============  ===========  ==============================  ===================  =========

Block B's second pair is accepted and predicts more INL than its start pair, so the engine point
stays on 4:1 with twelve units. Block A's second pair ends on the M1 and M4C rooms, as the issue's
probes found, still moving when its count ran out. In a run of its own on the work tree of that
day, block A's 7:2 pair with four units was accepted after 64 evaluations at 0.326 C predicted
(W2 1.5, W3 0.465, L2 1.895, L3 1.975 um, rooms of M1, M4 and M5 active); the screen puts it fourth of
block A's seven, since its start sizes draw 3.326 uA. CI's count of 90 solves the start pairs
alone.

14.3 Start, engine and searched points
--------------------------------------

The guard bands come from the start runs of section 10: block A's INL at tt is 0.3354 C after
extraction against 0.2936 C on the schematic, a shift of 0.0418 C, so its search scores INL at tt
against 0.2082 C; block B's is 0.2439 against 0.2517 C, a negative shift, so its search scores
against 0.25 C. Both solves were accepted on the start table's pair, and both searches started
feasible from the engine point. ``lirtas report NAME`` measured the three points of each block on
the committed tables (2026-12-25, 2 and 4 workers); the figures are listed below.

======================================  =========  =========  =========  =========  =========  =========
figure                                  A start    A engine   A search   B start    B engine   B search
======================================  =========  =========  =========  =========  =========  =========
INL at tt, tempsweep (C)                0.2936     0.3482     0.3404     0.2517     0.1045     0.1040
INL at tt, engine prediction (C)        0.2859     0.3579     0.3491     0.2578     0.1007     0.1008
worst INL of the five corners (C)       0.6521     0.5852     0.5740     0.5853     0.3450     0.3456
supply shift, worst corner (C)          33.3954    0.2020     0.2261     0.0669     0.0719     0.0746
supply current at tt, 27 C (uA)         4.3189     2.7382     2.7382     0.8539     0.8789     0.8788
d2VO1/dT2 at 27 C, engine (uV/C2)       0.4166     -0.1627    -0.1431    0.2101     0.3172     0.3158
======================================  =========  =========  =========  =========  =========  =========

Every prediction lies within 20 % or 0.05 C of the tempsweep, within 0.011 C. Block A's engine
point widens M2 from 1.0 to 1.485 um and M3 from 0.6 to 0.635 um and shortens both, L2 to 2.13
and L3 to 1.985 um; it cuts the supply current from 4.32 to 2.74 uA and the supply shift at fs
from 33.4 to 0.20 C, and gives up 0.055 C of INL at tt against the start. Its one active budget
is M1's room at -20 C. The search from it moves only the mirror and cascode units (8.0 to 7.315
and 8.0 to 5.27 um): every step of W2, W3, L2 or L3 is either infeasible, on M1's room at fs, 3.0
V or on the supply current (W3 of 0.51 um draws 3.006 uA), or has no gain. Block B's engine point
narrows M2P from 10 to 8.495 um and M3P from 5 to 4.005 um, lengthens L2P to 2.865 and shortens
L3P to 2.11 um, with no budget active, and lowers INL at tt from 0.252 to 0.105 C; the search
moves the mirror unit (4.0 to 2.63 um), the cascode unit (4.0 to 5.015 um) and MBN (0.42 to 0.6
um), for 0.4 % of its objective.

Each search.txt prints the searched point's figures and its objective under the former formula,
INL at tt over 0.5 C, which the issue holds against block A's former 0.858. The searches are
listed below beside those of the tables of main 18810f7 (section 11, with the engine point).

===================================  ==============  ==============  ==============  ==============
figure                               A, now          A, before       B, now          B, before
===================================  ==============  ==============  ==============  ==============
engine evaluations                   89, 351 s       9 engine runs   32, 236 s       4 engine runs
search evaluations                   64              71              46              67
whole run on 2 cores                 667 s           552 s           596 s           898 s
objective, INL at tt over target     1.6348          none            0.4160          none
objective, INL at tt over 0.5 C      0.6808          0.8583          0.3456          0.4114
INL at tt, schematic (C)             0.3404          0.429           0.1040          0.201
===================================  ==============  ==============  ==============  ==============

The times now are of ``lirtas size NAME --workers 2 --out DIR``, the two blocks at once, each
pinned to 2 cores (2026-12-25, this change in a work tree on top of main 18810f7), with the bench
cache of earlier runs, which served 96 and 78 runs; the times before are those of section 11,
with no cache. The runs wrote the committed tables and search.txt; the line of search.txt that
names the pairs screened was then put in the generator's later wording, and CI's rebuild, which
sign-off holds equal to the committed files, checks that.

14.4 After extraction
---------------------

Both sized points were netlisted, drawn and signed off in copies of the work tree (``signoff run
signoff/NAME.toml``, 2026-12-25, 2 cores each): DRC and LVS clean, and every binding and project
row met. The rows are listed below beside the sized points of the CI run of 930901f (section 10).

========================  ==========  ============  ============  ============  ============
row                       limit       A, now        A, before     B, now        B, before
========================  ==========  ============  ============  ============  ============
inl_tt                    0.5 C       0.340         0.421         0.107         0.212
cal_error                 1.0 C       0.575 (sf)    0.649 (ss)    0.343 (fs)    0.425 (sf)
cal_error_mc              1.0 C       0.744         0.751         0.497         0.630
supply_current            4.0 uA      2.732         2.751         0.880         0.836
supply_shift              0.5 C       0.224 (fs)    0.279 (ss)    0.075 (sf)    0.087 (sf)
slope                     -0.4 mV/C   -1.895 (ss)   -2.140 (ss)   -2.198 (sf)   -2.240 (sf)
startup                   100 us      41.2          41.9          77.3          82.5
startup_zero              100 us      36.3          37.1          90.6          97.1
startup_mc                100 us      41.7          42.4          78.9          85.4
inl_tt_supply             0.5 C       0.348         0.432         0.109         0.214
cal_error_supply          1.0 C       0.581         0.661         0.344         0.427
inl_wide_stretch          0.5 C       0.767         0.904         0.413, met    0.430, met
cal_error_wide_stretch    1.0 C       1.263         1.316         0.962, met    1.161
area_stretch              2500 um2    3277          3327          2323, met     2771
========================  ==========  ============  ============  ============  ============

Block A's INL at tt falls from 0.421 to 0.340 C after extraction, and every error row falls with
it; the slope is 11 % smaller in magnitude at ss, and the start-up rows are within 1 us of the
former point. Its extraction shift is 0.0003 C (0.3404 C on the schematic), against the 0.0418 C
of the start point that the guard band takes. Block B's INL at tt halves to 0.107 C, its error
rows fall by a fifth to a half, it settles 5 to 7 us sooner, with 9.4 us of margin in
startup_zero against 2.9 us, and it now meets three stretch rows. Block A's point stays short of
inl_tt_tool's 0.25 C by 0.090 C after extraction; that row and what binds there are the next
issue's.

14.5 The planted k22_sign_flip
------------------------------

The fault flips K22 in the engine, so the INL that the engine predicts is wrong and the solve
steers by it. Its rebuild in each sign-off run above is listed below.

======  =================================================  =================  =================
block   solve with K22 flipped                             search's end       inl_tt extracted
======  =================================================  =================  =================
A       no point accepted: the count of 90 stopped it      objective 1.9080   0.373 C
        after 85 evaluations; the search restores from
        the start point
B       accepted at W2P 20, W3P 9.235, L2P 3.975, L3P      objective 0.6022   0.148 C
        2.0 um, 3.34 C by the flipped engine
======  =================================================  =================  =================

Both survive the 0.5 C row of inl_tt, which is all that k22_sign_flip names, and stand on
signoff/pending with these records. On block A the flipped solve finds nothing and the search
ends where the search without the engine point ended in section 11 (W2 2.645, W3 0.6 um, 0.373 C
after extraction); on block B the flipped solve moves far, and the search comes back to 0.148 C.
Held against inl_tt_tool's 0.25 C, block A's rebuild would fail and block B's would not.

14.6 Time
---------

The solve runs in ``make size`` and again in the rebuild of k22_sign_flip, on each block. In the
sign-off runs above the faults check took 891 s on block A and 1390 s on block B, of which the
rebuild took 832 s and 1299 s: block B's flipped search ran 93 evaluations in three passes, and
its flipped solve 85 evaluations in 568 s. README section 5 gives the CI run.

15. The engine checked before it steers, and the search's own shifts
=====================================================================

15.1 What is built
------------------

Two changes alter what ``lirtas size`` does, and both blocks were sized again with them. They are
listed below with the parts that came with them.

================================  ==============================================================
part                              as built
================================  ==============================================================
engine check before the solve     ``lirtas size`` runs the engine's check against central
                                  differences of ngspice (stage 2) at the start table, tt, 27 C,
                                  3.3 V, the check that ``lirtas engine NAME --sizes
                                  blocks/NAME/start.toml`` prints; where a figure misses its
                                  10 %, it stops with an error that gives the figure's line,
                                  writes nothing under build/size and exits 1.
                                  ``--no-engine`` sizes without the engine point and without
                                  the check
k22_sign_flip                     the case as it was (fails spec:inl_tt); its rebuild now stops
                                  at that check, which sign-off counts as no catch, so it stands
                                  on signoff/pending with that reason
k22_sign_flip_check               the same patch, no build; its command is the check at the
                                  start table, which must print its MISSED line
threshold shifts                  each run under a 3 sigma shift takes it from the sizes it is
                                  sent: the shift sources of M1 and M3 hold 3 A_VT /
                                  sqrt(W L n) as an ngspice expression of the size parameters
                                  of the session, n the series units, so the shift follows each
                                  evaluated point and the cache key, the whole deck, holds it
one snap                          topology.on_grid snaps a size to the 5 nm grid; the session's
                                  text, the solve's sizes, the search's steps, the table writer
                                  and the table reader take it
one pair label                    sizer.pair_label names a pair (a:b, M1 xN) for the solve, the
                                  screen and search.txt
================================  ==============================================================

15.2 The check at the start tables
----------------------------------

The check's figures at the start tables are listed below: clean from the two sizings of this
section, and with the patch of k22_sign_flip applied to a copy of the work tree, where
``lirtas engine NAME --sizes blocks/NAME/start.toml --temp 27`` took 8.9 s on block A and 9.6 s on
block B and exited 1, and ``lirtas size tsense_n`` stopped with that error and wrote no folder
(2026-12-26).

======  ==========================  ===========  ===========  ===========  =========
block   engine                      d2VO1/dT2    ngspice      error        verdict
                                    (uV/C2)      (uV/C2)
======  ==========================  ===========  ===========  ===========  =========
A       clean                       0.4166       0.4549       -8.427 %     met
A       K22 flipped                 -8.3749      0.4549       -1941.045 %  MISSED
B       clean                       0.2101       0.2163       -2.890 %     met
B       K22 flipped                 -7.4695      0.2163       -3553.103 %  MISSED
======  ==========================  ===========  ===========  ===========  =========

dVO1/dT was met in all four (-0.303 % and +0.232 %). Block A's clean engine sits at -8.4 % of its
10 % there; the check's criterion is not changed, so a later change that moves it past is an
engine error to mend, and ``make size`` stops on it before sign-off. The check is not run at the
sized tables: block A's d2VO1/dT2 lies near zero there (-0.103 uV/C2 below), and 10 % of it is a
window of 0.010 uV/C2.

15.3 The shifts at the evaluated sizes
--------------------------------------

The search had taken its shifts from the start table's sizes. The 3 sigma shifts at the start and
the sized tables are listed below, by the Pelgrom coefficients of 8.9 and 13.1 mV um
(tests/test_objective.py measures them again on the kit).

======  ======  ==================  ==========  ===========================  ==========
block   device  start (um)          3 sigma     sized (um)                   3 sigma
======  ======  ==================  ==========  ===========================  ==========
A       M1      0.42/15, 4 units    5.32 mV     0.42/15, 4 units             5.32 mV
A       M3      0.6/2.5             21.80 mV    0.565/2.01                   25.05 mV
B       M1P     0.42/5, 12 units    7.83 mV     0.42/5, 12 units             7.83 mV
B       M3P     5.0/2.5             11.12 mV    3.495/1.67                   16.27 mV
======  ======  ==================  ==========  ===========================  ==========

The sized point of c7858e7 on block B, M3P 4.005/2.11 um, takes 13.52 mV; it had been searched
under 11.12 mV.

15.4 Both blocks sized again
----------------------------

``lirtas size NAME --workers 2`` sized both blocks at once in the work tree of this change
(2026-12-26, each with 2 workers on a host of 8 cores, with no bench cache but their own). The
solve and the search of each are listed below beside those of the CI run of c7858e7 (section 14).

===================================  ==============  ==============  ==============  ==============
figure                               A, now          A, c7858e7      B, now          B, c7858e7
===================================  ==============  ==============  ==============  ==============
engine point, W2 W3 L2 L3 (um)       1.5, 0.565,     1.485, 0.635,   6.83, 3.495,    8.495, 4.005,
                                     1.715, 2.01     2.13, 1.985     3.385, 1.67     2.865, 2.11
engine evaluations, active rooms     57; M1, M4, M5  89; M1          42; none        32; none
searched point, other moves          M4 7.02, M4C    M4 7.315, M4C   W2P 7.08, M4N   M4N 2.63, M4NC
                                     5.4             5.27            2.63, M4NC       5.015, MBN 0.6
                                                                     5.205, MBN 0.6
search evaluations                   69              64              73              46
whole run                            543 s           1093 s in CI    799 s           996 s in CI
INL at tt, schematic (C)             0.3176          0.3404          0.1179          0.1040
objective, INL at tt over 0.5 C      0.6353          0.6808          0.3709          0.3456
===================================  ==============  ==============  ==============  ==============

``lirtas report NAME --workers 2`` measured the three points of each block on the committed tables
(2026-12-26); the figures are listed below.

======================================  =========  =========  =========  =========  =========  =========
figure                                  A start    A engine   A search   B start    B engine   B search
======================================  =========  =========  =========  =========  =========  =========
INL at tt, tempsweep (C)                0.2936     0.3257     0.3176     0.2517     0.1244     0.1179
INL at tt, engine prediction (C)        0.2859     0.3402     0.3300     0.2578     0.1111     0.1184
worst INL of the five corners (C)       0.6521     0.6124     0.6010     0.5853     0.3599     0.3709
supply shift, worst corner (C)          33.3954    0.2076     0.2334     0.0669     0.0727     0.0742
supply current at tt, 27 C (uA)         4.3189     2.6726     2.6726     0.8539     0.8981     0.8945
d2VO1/dT2 at 27 C, ngspice (uV/C2)      0.4549     -0.1148    -0.1031    0.2163     0.3445     0.3338
======================================  =========  =========  =========  =========  =========  =========

Every prediction lies within 20 % or 0.05 C of the tempsweep. On block A the solve now ends with
three rooms active and a shorter M2 (L2 1.715 against 2.13 um) in 57 evaluations, and the point
it reaches is better: INL at tt 0.3176 C on the schematic against 0.3404. The narrower M3 of the
engine point takes a larger shift there (25.05 mV), under which every step of the search in W2,
W3, L2 or L3 was either infeasible on M1's room at fs, 3.0 V, -20 C or without gain. On block B the shift of M3P rose from
11.12 to 16.27 mV, and the point it reaches gives up 0.014 C of INL at tt against c7858e7's
(0.1179 against 0.1040 C), which had never been measured under its own shift.

15.5 After extraction
---------------------

Both sized points were netlisted, drawn and signed off in copies of the work tree (``signoff run
signoff/NAME.toml``, 2026-12-26, 2 cores each): DRC and LVS clean, and every binding and project
row met. The rows are listed below beside those of the points of c7858e7 (section 14.4).

========================  ==========  ============  ============  ============  ============
row                       limit       A, now        A, c7858e7    B, now        B, c7858e7
========================  ==========  ============  ============  ============  ============
inl_tt                    0.5 C       0.304         0.340         0.127         0.107
cal_error                 1.0 C       0.590 (sf)    0.575 (sf)    0.363 (fs)    0.343 (fs)
cal_error_mc              1.0 C       0.747         0.744         0.532         0.497
supply_current            4.0 uA      2.668         2.732         0.896         0.880
supply_shift              0.5 C       0.232 (ss)    0.224 (fs)    0.075 (sf)    0.075 (sf)
slope                     -0.4 mV/C   -1.941 (ss)   -1.895 (ss)   -2.209 (sf)   -2.198 (sf)
startup                   100 us      41.7          41.2          78.6          77.3
startup_zero              100 us      36.9          36.3          92.4          90.6
startup_mc                100 us      42.4          41.7          83.4          78.9
inl_tt_supply             0.5 C       0.312         0.348         0.128         0.109
cal_error_supply          1.0 C       0.595         0.581         0.365         0.344
inl_wide_stretch          0.5 C       0.703         0.767         0.430, met    0.413, met
cal_error_wide_stretch    1.0 C       1.306         1.263         0.984, met    0.962, met
area_stretch              2500 um2    3267          3277          2278, met     2323, met
========================  ==========  ============  ============  ============  ============

Block A's INL at tt falls to 0.304 C after extraction, 0.054 C short of inl_tt_tool's 0.25 C
against 0.090 C before; its other binding and project rows move by less than 0.04 C or 1 us. Block B's INL at tt rises
to 0.127 C, still half of 0.25 C, and it keeps its four stretch rows. Block B settles from the
zero state 1.8 us later (92.4 us), the least margin of either block; that settling under mismatch
is a review finding of its own (design review, section 8, V13).

In these runs the faults check took 78 s on block A and 110 s on block B, against 755 and 1236 s
in the CI run of c7858e7: k22_sign_flip's rebuild stops at the check within seconds, and
k22_sign_flip_check was caught on both blocks. README section 5 gives the CI run of this change.

16. The search's cost, and both blocks sized again
==================================================

16.1 What changed
-----------------

Three changes cut the sizing's run time; the first two alter the search, and both blocks were
sized again with them. They are listed below.

================================  ==============================================================
part                              as built
================================  ==============================================================
order of a step's runs            tt and the supply current at tt, 27 C (2 runs); the working
                                  set, the search_feasible run of least margin of each budget
                                  at the search's first point, least margin first, two runs at
                                  a time; the other figures (13 runs); every other
                                  search_feasible run. The evaluation ends at the first stage
                                  that makes the step infeasible or leaves it no gain, so a
                                  step is taken only after all 50 runs accept it, and a run of
                                  the last stage that fails joins the working set
step gain                         a step is taken only when it lowers the objective by 0.1 % of
                                  it: 1.2e-4 C of INL at tt on block B's target of 0.25 C and
                                  3.2e-4 C on block A's, near the 1e-4 C bound of inl_c in the
                                  study of the solver (doc/solver.rst)
sizings in CI                     one after the other, each on both cores (.ci/run)
================================  ==============================================================

The working set's runs go two at a time whatever the count of workers, so the stages, the
outcomes and search.txt are the same for any count: ``lirtas size NAME --workers 5`` wrote the
very sizes.toml, engine.toml and search.txt of the committed 2-worker runs on both blocks
(2026-12-26). search.txt now gives the bench runs of each evaluation and of the whole search.

The order was first built with the other figures ahead of the working set, as the plan has it
(score a step's objective first), and measured: it ran fewer runs but took longer, since a step
that gains at tt and fails on the working set then ran the 13 figure runs first, among them five
supply runs of about 3 s, against one or two feasibility runs of about 1 s. It was turned round.

16.2 Cost per part
------------------

``benchmarks/search_cost.py --block NAME`` sized each block on one core with one worker and no
bench cache, before (main f7e2ea9, with this change's search_cost.py), with the objective first
(the first order above, without the step gain), and after (2026-12-26, each run on a core of its
own, beside other runs). The parts are listed below; wall times are of one core.

==========================  ==============  ==============  ==============  ==============  ==============  ==============
part                        A, before       A, obj. first   A, after        B, before       B, obj. first   B, after
==========================  ==============  ==============  ==============  ==============  ==============  ==============
engine check and solve      467.5 s, 57     470.7 s, 57     478.3 s, 57     575.7 s, 42     586.3 s, 42     592.6 s, 42
search                      509.0 s, 69     576.0 s, 69     282.0 s, 76     878.6 s, 73     873.2 s, 73     337.2 s, 81
bench runs of the search    1034            947             576             1217            1217            414
runs of infeasible steps    507 (26)        420 (26)        92 (23)         0               0               0
whole sizing, CPU           979.6 s         1040.8 s        758.5 s         1459.5 s        1453.2 s        927.7 s
==========================  ==============  ==============  ==============  ==============  ==============  ==============

The solve is unchanged, about 8 s of one core an evaluation on block A and 14 s on block B. On
block A the working set cuts the runs of its infeasible steps from 507 to 92; on block B no step
is infeasible, and the step gain cuts the search from 1217 to 414 runs: of the 16 steps it took
before, the 14 after the first two took its objective from 0.4736 to 0.4717 in all, each under
0.1 % but one (M4NC to 4.8 um, 0.13 %), and each took all 65 runs.

16.3 The sized points
---------------------

The tables of both blocks before and after are listed below, with the search's objective and INL
at tt on the schematic from search.txt.

======================  ====================  ====================  ====================  ====================
figure                  A, f7e2ea9            A, now                B, f7e2ea9            B, now
======================  ====================  ====================  ====================  ====================
engine point            unchanged             unchanged             unchanged             unchanged
mirror and cascode      M4 7.02, M4C 5.4      M4 7.2, M4C 5.335     M4N 2.63, M4NC 5.205  M4N 4.0, M4NC 4.8
units (um)
bias diode (um)         MBP 1.2               MBP 1.2               MBN 0.6               MBN 0.42
search evaluations      69                    76                    73                    81
objective               1.5254                1.5252                0.4717                0.4729
INL at tt (C)           0.3176                0.3176                0.1179                0.1182
======================  ====================  ====================  ====================  ====================

Block A's search now keeps M4 at 7.2 um, where the step to 7.02 um gained 0.03 %, and from there
M4C reaches 5.335 um, which M4 at 7.02 um left infeasible; its objective is 0.0002 lower. Block
B's keeps the mirror unit, the cascode unit and MBN near the engine point's, 0.0012 higher in
objective (0.0003 C of INL at tt).

16.4 After extraction
---------------------

Both points were netlisted, drawn and signed off in copies of the work tree (``signoff run
signoff/NAME.toml``, 2026-12-26, 2 cores each), with the start-up transient at reltol 3e-6
(doc/runtime.rst, section 5): DRC and LVS clean, every binding and project row met, and
k22_sign_flip_check caught. The rows are listed below beside those of section 15.5.

========================  ==========  ============  ============  ============  ============
row                       limit       A, now        A, f7e2ea9    B, now        B, f7e2ea9
========================  ==========  ============  ============  ============  ============
inl_tt                    0.5 C       0.304         0.304         0.127         0.127
cal_error                 1.0 C       0.589 (sf)    0.590 (sf)    0.363 (fs)    0.363 (fs)
cal_error_mc              1.0 C       0.734         0.747         0.486         0.532
supply_current            4.0 uA      2.668         2.668         0.896         0.896
supply_shift              0.5 C       0.231 (ss)    0.232 (ss)    0.068 (sf)    0.075 (sf)
slope                     -0.4 mV/C   -1.941 (ss)   -1.941 (ss)   -2.209 (sf)   -2.209 (sf)
startup                   100 us      41.5          41.7          75.0          78.6
startup_zero              100 us      36.7          36.9          86.8          92.4
startup_mc                100 us      41.8          42.4          79.2          83.4
inl_tt_supply             0.5 C       0.312         0.312         0.128         0.128
cal_error_supply          1.0 C       0.595         0.595         0.364         0.365
inl_wide_stretch          0.5 C       0.703         0.703         0.430, met    0.430, met
cal_error_wide_stretch    1.0 C       1.306         1.306         0.983, met    0.984, met
area_stretch              2500 um2    3274          3267          2313, met     2278, met
========================  ==========  ============  ============  ============  ============

The figures of sensing move by 0.013 C or less on block A. Block B settles from the zero state at
ss, -20 C, 3.0 V in 86.8 us against 92.4 us, 13.2 us of margin in startup_zero against 7.6, with
M4N, M4NC and MBN near the engine point's (the search had widened MBN from 0.42 to 0.6 um in four
steps of 0.02 to 0.04 % of its objective each). Which of the three moves the settling was not
run apart. cal_error_mc falls from 0.532 to 0.486 C. README section 5 gives the CI run of this
change.

17. Start-up from the zero state under mismatch
===============================================

17.1 The draw
-------------

``make draws`` runs ``lirtas draw NAME startup_zero`` on each block's sized extraction (the one
that ``make crossings`` took): 200 samples of the kit's mismatch section at ss and at sf, -20 C,
3.0 V, seeds 38001 to 38200, one ngspice thread a run and one run folder a worker. It prints each
sample, the worst, mean and sigma of settle_us, and every sample past the 100 us of
startup_zero, in the zero state or whose run failed; a failed run stops make. The draws of the
points of b5c8891 (2026-12-26, 2 workers) are listed below.

======  ======  =============================  ============  ===========  ==========
block   corner  worst settle_us                mean          sigma        past 100 us
======  ======  =============================  ============  ===========  ==========
A       ss      37.464 us (seed 38150)         36.723 us     0.333 us     0
A       sf      30.511 us (seed 38150)         29.471 us     0.278 us     0
B       ss      96.509 us (seed 38144)         87.259 us     2.982 us     0
B       sf      84.800 us (seed 38093)         76.898 us     2.552 us     0
======  ======  =============================  ============  ===========  ==========

Every sample settled within the row, so no listed miss was written; block B's worst left 3.5 us
of the row, and the review's draw on the point of 4de6b8b had one sample past it (100.82 us).

17.2 What sets block B's settling
---------------------------------

The transient of startup_zero on block B's extraction at ss, -20 C, 3.0 V (b5c8891), probed at
the nodes of the core, is listed below; VDD - OUT is block B's reading.

======  ==========  ==========  ==========  ==========  ==========  ==========
t (us)  VDD-OUT     VO2P        VO3P        VBN         SN          IDD (uA)
======  ==========  ==========  ==========  ==========  ==========  ==========
1       0.189       1.725       -0.011      -0.085      0.245       0.113
10      0.294       1.705       0.499       -0.055      0.324       0.124
20      0.328       1.699       0.839       0.026       0.359       0.131
40      0.363       1.694       1.512       0.296       0.385       0.134
60      0.382       1.691       2.186       0.543       0.404       0.137
70      0.391       1.672       2.519       0.647       0.723       0.154
80      0.507       1.394       2.842       0.777       2.969       0.106
90      1.241       0.494       0.905       1.235       3.000       1.227
======  ==========  ==========  ==========  ==========  ==========  ==========

From the zero state the injector holds VO2P near 1.7 V and the block draws about 0.13 uA, but the
NMOS cascodes M4NC and M5NC, whose gates are VBN, stay off until VBN rises, so the mirror cannot
take the current that M1P feeds VO3P, which climbs at 34 mV/us. VBN is charged by MBP alone, a
chain of 48 units of 0.42/5 um with its gate on VO2P, at about 12 mV/us; once it nears 0.8 V the
cascodes conduct, SN swings to VDD, the injector turns off and the loop settles within 10 us. So
the cascode bias node sets the settling, not the injector. The attempts on the schematic at ss
and sf, -20 C, 3.0 V, with the full evaluation of the search at the sized point (feasible or its
first failure), are listed below.

===================================  =========  =========  =========  ===============================
change from the sized table          zero, ss   zero, sf   ramp, ss   search's evaluation
===================================  =========  =========  =========  ===============================
none (MBP x48, MBN 0.42/20 x2)       78.2 us    68.9 us    73.7 us    feasible, INL at tt 0.1182 C
MSI 1.0 um wide                      76.7 us    67.8 us    73.5 us    feasible
MSI 2.0 um wide                      76.4 us    67.4 us    73.6 us    feasible
MSI 4.0 um wide                      75.8 us    66.7 us    73.5 us    feasible
MBP x24                              38.4 us    34.0 us    37.1 us    M4C room -0.033 V, sf, 3.0 V
MBP x24, MBN x4                      43.2 us    38.4 us    41.1 us    M4C room -0.192 V, sf, 3.0 V
MBP x12, MBN x8                      27.8 us    24.5 us    19.7 us    M4C room -0.364 V, ff, 3.0 V
MBP x32, MBN 0.63 um wide            53.6 us    47.2 us    52.3 us    feasible, 0.1181 C
MBP x24, MBN 0.84 um wide            42.0 us    37.0 us    40.1 us    feasible, 0.1181 C
MBP x24, MBN x1                      36.9 us    32.9 us    35.6 us    feasible, 0.1182 C
===================================  =========  =========  =========  ===============================

A wider injector changes nothing. Halving MBP's units doubles the bias current and halves the
settling, and MBN must double its W/L with it to keep VBN: with more units in series the cascodes
lose their room. MBP of 24 units with one unit of MBN was taken into block B's start table; the
supply current at tt, 27 C of the start table rose from 0.854 to 0.893 uA, and the engine's check
there reads -2.447 % (from -2.890 %).

17.3 Block B sized again
------------------------

Block B was sized again from the moved start table (``lirtas size tsense_p``, 2026-12-26, 249 s
on 2 cores): the solve accepted the start pair after 33 evaluations at 0.1154 C predicted, and the
search ran 43 evaluations and 212 bench runs, to W2P 8.87/2.8 and W3P 4.2/2.195 um with M4NC at
4.8 um, 0.1186 C of INL at tt on the schematic. guard.toml was written again from the moved start
table's sign-off run (``signoff run signoff/start.toml -D block=tsense_p --only drc,lvs,pex,spec``):
INL at tt 0.2438 C extracted against 0.2516 C on the schematic, a negative shift, so the target
stays 0.25 C. The transient of the same bench on the new extraction is listed below.

======  ==========  ==========  ==========  ==========  ==========  ==========
t (us)  VDD-OUT     VO2P        VO3P        VBN         SN          IDD (uA)
======  ==========  ==========  ==========  ==========  ==========  ==========
1       0.210       1.725       -0.011      -0.093      0.246       0.113
10      0.314       1.704       0.511       0.098       0.333       0.128
20      0.348       1.699       0.852       0.350       0.357       0.132
30      0.367       1.695       1.191       0.581       0.377       0.136
40      0.551       1.312       1.444       0.832       2.979       0.152
50      1.257       0.511       0.904       1.220       3.000       1.256
======  ==========  ==========  ==========  ==========  ==========  ==========

VBN now climbs at about 24 mV/us and the loop catches near 40 us. Block B was signed off in a copy
of the work tree (2026-12-26, 2 cores); the rows are listed below beside those of section 16.4.

========================  ==========  ============  ============
row                       limit       B, MBP x24    B, MBP x48
========================  ==========  ============  ============
inl_tt                    0.5 C       0.130         0.127
cal_error                 1.0 C       0.369 (fs)    0.363 (fs)
cal_error_mc              1.0 C       0.490         0.486
supply_current            4.0 uA      0.916         0.896
supply_shift              0.5 C       0.068 (sf)    0.068 (sf)
slope                     -0.4 mV/C   -2.185 (sf)   -2.209 (sf)
startup                   100 us      38.5          75.0
startup_zero              100 us      42.5          86.8
startup_mc                100 us      39.6          79.2
inl_tt_supply             0.5 C       0.131         0.128
cal_error_supply          1.0 C       0.371         0.364
inl_wide_stretch          0.5 C       0.438, met    0.430, met
cal_error_wide_stretch    1.0 C       1.020         0.983, met
area_stretch              2500 um2    1913, met     2313, met
========================  ==========  ============  ============

Every binding and project row stays met, and the start-up rows halve. INL at tt rises by 0.003 C,
and cal_error_wide_stretch, a stretch row, is now missed by 0.020 C at fs. The fault startup_open
is no longer caught by spec:startup: with the faster bias the block starts on the ramp with the
injector's drain open, within 40.1 us at every point of the row, so it stands on signoff/pending;
startup_open_zero, the same patch, is caught by startup_zero. The draws of both blocks at their
committed points are listed below (``make draws``, 2026-12-26).

======  ======  =============================  ============  ===========  ==========
block   corner  worst settle_us                mean          sigma        past 100 us
======  ======  =============================  ============  ===========  ==========
A       ss      37.463 us (seed 38150)         36.722 us     0.334 us     0
A       sf      30.519 us (seed 38150)         29.474 us     0.279 us     0
B       ss      47.827 us (seed 38141)         42.758 us     1.551 us     0
B       sf      42.462 us (seed 38141)         38.163 us     1.342 us     0
======  ======  =============================  ============  ===========  ==========

Both blocks are within the 70 us aim at their worst: block B with 22.2 us to spare at ss, block A
with 32.5 us. Block A's draws differ from those of section 17.1 by up to 0.008 us on the same
sizes; the two took separate extractions, and the cause was not run apart.
