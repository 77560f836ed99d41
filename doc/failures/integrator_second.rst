.. ----------------------------------------------------------------------------
.. integrator_second.rst   design failures met on the second integrator
.. ----------------------------------------------------------------------------

Failures of integrator_second
=============================

Each note gives what failed, the cause and the fix. The figures come from
single-corner runs of the block benches while the cell was designed.

1. Regular-Vt PMOS starved the input pair
-----------------------------------------

pfet_01v8 needs 1.05 to 1.35 V of source-gate voltage at 10 uA, so a
regular-Vt second stage pulled the first-stage outputs to about 0.4 V at
ss_cold and put the input pair in triode. Every PMOS was changed to
pfet_01v8_lvt.

2. Finger widths broke the mirror ratio
---------------------------------------

Loads of W = 7 against a diode of W = 3.5 mirrored at 1.78 instead of 2, which
showed as a 22 mV CMFB offset. The mirrors are now built from integer fingers
of one unit width, and the offset is below 1 mV.

3. Loads in triode at ff_hot
----------------------------

The low-Vt driver's source-gate voltage fell to 0.30 V at ff_hot, which put the
loads in triode and the DC gain at 46 dB. Wider loads (10/1 a finger), a driver
at L = 0.8 and an input pair at L = 0.5 restored 58 dB.

4. Swing short at ss_hot
------------------------

With a 14/0.5 driver the gain halved at 0.96 V differential. A 54/0.8 driver
raised that to 1.12 V.

5. Common-mode gain margin of 9 dB
----------------------------------

With a 4/0.5 CMFB pair the common-mode crossing (58 MHz at ss_cold) sat close
to the pole of the heavily loaded load-gate node. A 2/1 pair moved the crossing
to 13 to 25 MHz and the gain margin to 14.7 dB or more.

6. Differential margin of 54.7 degrees at ss_cold after sizing
--------------------------------------------------------------

The sized passives (Rz = 62.5 kOhm, C2 = 1.80 pF) raise the resistive feedback
factor that the loop sees above C2's corner to about 0.79. With the 11 kOhm
nulling resistor, chosen for the provisional Rz of 180 kOhm, the loop gain
stayed flat near 0 dB above the Miller zero and crossed at 90 to 145 MHz, with
54.7 degrees at ss_cold. A 5.2 kOhm nulling resistor brings the crossing to 30
to 52 MHz and the margin to 75 degrees or more.

7. False operating point in the servo bench
-------------------------------------------

A servo with a DC gain of 1e7 let ngspice settle on a false operating point at
ss_hot with an output offset requested (huge input voltages and a 39 uA
supply). The stability bench now closes its servo through inductors and fails
when source stepping fails.

The notes from here on were met while the cell was drawn in Magic, in DRC and
LVS runs on the drawn cell and in the stability row on its extracted netlist.

.. figure:: ../layout_integrator_second.png
   :width: 100%

   Layout of integrator_second as drawn by its Magic script. The picture is
   generated from the GDS by doc/layout_png.py (``make layout-png``).

8. Metal1 notches in the two-track rows
---------------------------------------

DRC reported metal1 spacing errors (met1.2, m1.2) at the east end of the
MCMFB1, MCMFB2 and MBIAS2 rows. In a 2 um row the upper source/drain track
lies 0.5 um above the centre, and its via left a 0.04 um notch under the gate
tie of the end dummy. The script now fills the end strip from the via up to
the tie in every two-track row.

9. Resistor links open at half-grid levels
------------------------------------------

LVS found 34 resistors in the layout against 10 in the schematic, with about
50 unit ends on nets of their own. With units of 26.535 um the link levels of
the RIN row fell on 2.5 nm, and the 0.26 um via1 squares rounded to less than
the cut size, so Magic wrote no cut into the GDS. Neither DRC deck saw the
missing cuts. The unit length was set to 26.54 um, which keeps every level on
the 5 nm grid, and the schematic follows it.

10. Sense resistors at half their length
----------------------------------------

LVS reported RSP and RSN at 215 um against 430 um. The RS row had been drawn
with ten 21.5 um units a side. It now holds twenty a side (EFFE ten times).

11. R21 at its resistance-equivalent length refused
---------------------------------------------------

With R21 in the schematic as one device of 356.64 um, the length that gives
the drawn chain's resistance with its 13 heads, LVS reported 356.64 um against
345.02 um, because series units are merged by their summed body length. R21
stays one device (make netlist reads the next stage's load from a single R21
between INP and XP), so its schematic length is the drawn body length of
345.02 um. Rd2 is a chain of 25 units in the schematic and needs no such
compromise.

12. No operating point with a floating dummy
--------------------------------------------

The stability bench stopped on a singular matrix at the west dummy of the RS
row, which no wire reached: its shorted unit floated on wiring capacitance
alone, and source stepping failed. That dummy is now tied down to the VSS rail
like the others.

13. Stability row open for want of the comparator layout
--------------------------------------------------------

The row phase_margin_second_dm is measured with the comparator as the load,
and the comparator has no layout yet, so the row cannot pass even though the
extracted integrator meets it at every corner (58.5 degrees or more, least at
ff_hot). The row stood in the pending list until the comparator was drawn; with
the drawn comparator as load it reads 58.3 degrees at ff_hot (clean-clone run
at commit 1094336).
