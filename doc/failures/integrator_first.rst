.. ----------------------------------------------------------------------------
.. integrator_first.rst   design failures met on the first integrator
.. ----------------------------------------------------------------------------

Failures of integrator_first
============================

Each note gives what failed, the cause and the fix. The figures come from
single-corner runs of the block benches while the cell was designed.

1. Bias and loads off in regular-Vt PMOS
----------------------------------------

The IBIAS diode sat at 0.26 V and the CMFB drove the outputs to 1.68 V. In this
kit pfet_01v8 needs about 1.4 V of source-gate voltage for 10 uA at W/L = 2, so
the regular-Vt bias diode and loads had no headroom. The bias diode, the loads
and the CMFB mirror diodes were moved to pfet_01v8_lvt.

2. First-stage loads in triode at ff_hot
----------------------------------------

With a low-Vt second-stage PMOS, its gate voltage (the loads' drain) left only
0.23 to 0.35 V across the loads at ff_hot, and the DC gain fell to 43 to 56 dB.
The second-stage PMOS is regular-Vt on purpose, which gives the loads 0.85 to
1.16 V over the corners.

3. Common-mode margin of 32 degrees through C1
----------------------------------------------

A 24/2 tail sat at about 0.2 V and near triode, so the output common mode fed
back positively through C1, the summing node and the pair, and the open
common-mode loop had a right-half-plane pole. A wide weak-inversion pair (40/2)
and a low-Vdsat tail (120/2) raise the tail node to 0.29 to 0.40 V and the
margin to 67 to 75 degrees.

4. Slow CMFB control node
-------------------------

With the CMFB driving the whole long-channel loads, the control node had a low
pole and the common-mode margin was 35 degrees. Each load was split into a
fixed part mirrored from IBIAS and a small short-channel part that the CMFB
drives.

5. Differential margin of 51 degrees at tt
------------------------------------------

With a 1.67 pF Miller capacitor and a 4.9 kOhm nulling resistor the
differential loop, broken at C1's output terminal with C1 at its sized value of
2.25 pF and R21 as load, crossed at 20 MHz with 51 degrees at tt and about 50
at ss_cold. The stability bench's Tian probe showed it; a voltage-only
injection at the same point reads 66 degrees, because the OTA's output
impedance is not small against the capacitor branch near crossover. The Miller
capacitor was raised to 2.4 pF and the nulling resistor to 7.4 kOhm, which put
the zero near the second pole. The margin is now 66 degrees at ss_cold and 91
degrees at tt.

6. Output swing at ss_hot
-------------------------

A strongly inverted second-stage PMOS (Vdsat about 0.22 V) halved the gain at
0.8 to 1.1 V differential. At 96/0.8 and 20 uA in weak inversion the gain
halves at 1.31 V.

7. CMFB tail at 116 mV at ss_cold
---------------------------------

A small strongly inverted CMFB pair (1/2) needed too much gate voltage and left
its tail 116 mV. A 4/1 low-Vt pair gives 239 mV.

8. Differential margin of 34 degrees at ss_cold
-----------------------------------------------

With the output stage at its real current (Bench failures, section 5) the
differential loop crosses at 90 MHz with 34 degrees at ss_cold, 60 MHz with 70
degrees at tt and 77 MHz with 62 degrees at ff_cold. At ss_cold the output
PMOS has a gm of 409 uS (1/gm of 2.4 kOhm) against a nulling resistor of
8.5 kOhm, so the zero of the 2.4 pF Miller capacitor sits near 11 MHz and
lifts the crossover. The compensation of section 5 was tuned while the bench
starved that PMOS to a third of its current, when 1/gm was near 7 kOhm. It is
not fixed yet. The nulling resistor and the Miller capacitor must be chosen
again with the output stage at 20 uA.

The notes from here on were met while the cell was drawn in Magic, in DRC and
LVS runs on the drawn cell and in the noise row on its extracted netlist.

.. figure:: ../layout_integrator_first.png
   :width: 100%

   Layout of integrator_first as drawn by its Magic script. The picture is
   generated from the GDS by doc/layout_png.py (``make layout-png``) and
   committed together with that script.

9. Ideal wire loads refused by LVS
----------------------------------

LVS stopped at once because the schematic held six ideal capacitors (CWXP,
CWXN, CWAP, CWAN, CWOP, CWON), the estimated wire loads, which cannot be drawn.
They were removed from the schematic. The extracted netlist now carries the
real wiring, about 150 fF on each summing node against the 20 fF estimated.

10. C1 columns placed off their grid
------------------------------------

Magic's full-rule DRC found vias overlapping a subcell and a metal5 line
across a C1 top plate. The script placed each generator cell by moving its
bounding box, which ``select bbox`` gives in internal units of 5 nm, while
``box values`` without a unit reads lambda (10 nm). Cells whose lower-left
corner sat at the placement point, the transistors among them, still landed
right, but the arrayed capacitor columns landed tens of micrometres off. The
bounding box is now converted to micrometres before the move.

11. Lone metal3 pad at a Miller capacitor
-----------------------------------------

DRC reported a metal3 minimum-area error at the via of one Miller unit. The
metal3 line that joins the bottom plates of one half started at the OUTN trunk,
and the westmost unit lay beyond it, so that unit's via pad stood alone. The
line now spans from the westmost unit or trunk to the eastmost.

12. First-stage outputs shorted to VSS through resistor dummies
---------------------------------------------------------------

LVS found four nets missing and VSS holding MIM top plates and transistor
gates, and the noise row read 1.6e7 to 2.1e8 uVrms. The metal1 lines that tied both
dummies of the RZ row to the VSS strap crossed the metal1 end stubs of RZP and
RZN, shorting ZP, ZN, AP and AN to VSS. The east dummy is now tied on metal1
and the west one over metal2.
