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
degrees at tt. These figures were taken while the bench servo starved the
output PMOS (Bench failures, section 5), and section 8 replaces them.

6. Output swing at ss_hot
-------------------------

A strongly inverted second-stage PMOS (Vdsat about 0.22 V) halved the gain at
0.8 to 1.1 V differential. At 96/0.8 and 20 uA in weak inversion the gain
halves at 1.31 V. These figures were also taken with the starving bench servo.

7. CMFB tail at 116 mV at ss_cold
---------------------------------

A small strongly inverted CMFB pair (1/2) needed too much gate voltage and left
its tail 116 mV. A 4/1 low-Vt pair gives 239 mV.

8. Differential margin of 34 degrees at ss_cold
-----------------------------------------------

With the output stage at its real current (Bench failures, section 5) the
differential loop crossed at 90 MHz with 34 degrees at ss_cold, 60 MHz with 70
degrees at tt and 77 MHz with 62 degrees at ff_cold. At ss_cold the output
PMOS has a gm of 409 uS (1/gm of 2.4 kOhm) against a nulling resistor of
8.5 kOhm, so the zero of the 2.4 pF Miller capacitor sits near 11 MHz and
lifts the crossover. The compensation of section 5 was tuned while the bench
starved that PMOS to a third of its current, when 1/gm was near 7 kOhm.

Above the zero the loop gain flattens at about the feedback factor times
gm1 (Rz - 1/gm6), with gm1 of the input pair and gm6 of the output PMOS. At
ss_cold this is 0.9 x 315 uS x 6.1 kOhm, or 1.7, so the loop no longer crosses
on the Miller slope but where the higher poles pull the gain down. The
resistor must stay close enough to 1/gm6 that this level is well below unity
at every corner.

The candidates below were run on the centre reading of the stability bench.
The table gives the differential margin in degrees with the crossover in MHz in
parentheses. The Miller capacitor has MF units of 0.8 pF.

=====  =======  ==  ==========  ==========  ==========  ==========  ==========
RZ L   Rz, tt   MF  tt          ss_cold     ss_hot      ff_hot      ff_cold
(um)   (kOhm)
=====  =======  ==  ==========  ==========  ==========  ==========  ==========
7      7.93     3   70 (61)     34 (90)     81 (46)     106 (20)    62 (77)
6      6.94     3   108 (31)    50 (81)     113 (20)    99 (16)     101 (44)
5      5.95     3   105 (19)    84 (58)     106 (14)    91 (15)     104 (26)
4      4.95     3   95 (16)     111 (22)    95 (12)     82 (14)     95 (21)
3.5    4.45     3   90 (15)     105 (19)    90 (12)     77 (14)     90 (20)
3      3.95     3   84 (15)     98 (17)     84 (11)     73 (14)     85 (19)
2.5    3.46     3   78 (14)     91 (16)     78 (11)     68 (14)     79 (19)
3.5    4.45     2   79 (22)     92 (27)     80 (17)     67 (20)     78 (29)
3.5    4.45     4   95 (12)     111 (14)    95 (9)      83 (10)     96 (15)
=====  =======  ==  ==========  ==========  ==========  ==========  ==========

From 6 kOhm the ss_cold crossover leaves the Miller slope. Shorter resistors
lose margin at ff_hot, where 1/gm6 is 3.6 kOhm and the zero moves up and then
into the right half plane as the resistor approaches it. Two units of Miller
capacitance give crossovers of 17 to 29 MHz and 67 degrees at ff_hot, and four
units slow ss_hot to 8.6 MHz, below the 10.5 MHz loop bandwidth that the loop
model assumes for OTA1. The common-mode margin stayed between 67 and 88
degrees in every row.

The nulling resistors were shortened from L = 7 um to 3.5 um, and the Miller
capacitors and the output stage were kept. The resistor then sits 0.5 to
2.3 kOhm above 1/gm6, and the zero lies in the left half plane above the
crossover at every corner. The full bench gives the figures below, the worse of
the centre and peak readings.

=======  =======  =======  =========  ============  =========  ============
Corner   Rz       1/gm6    DM margin  DM crossover  CM margin  CM crossover
         (kOhm)   (kOhm)   (deg)      (MHz)         (deg)      (MHz)
=======  =======  =======  =========  ============  =========  ============
tt       4.45     2.98     89.4       15.2          75.6       2.47
ss_cold  4.78     2.45     104.4      18.4          78.8       2.42
ss_hot   5.15     3.65     89.3       11.4          76.7       1.85
ff_hot   4.13     3.58     77.1       13.7          72.9       2.46
ff_cold  3.84     2.40     89.6       19.7          74.3       3.24
=======  =======  =======  =========  ============  =========  ============

With 60 fF added at AP and AN and 150 fF at OUTP and OUTN, as a stand-in for
layout wiring, the worst differential margin falls to 73.5 degrees at ff_hot.
Noise, tail headroom and power do not depend on the resistor. The noise is
28.9 uVrms at tt and 30.1 uVrms at ss_hot (both at 125 C), and the least tail
VDS is 239 mV at ss_cold.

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
