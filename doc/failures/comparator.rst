.. ----------------------------------------------------------------------------
.. comparator.rst   design failures met on the comparator and DAC
.. ----------------------------------------------------------------------------

Failures of comparator and feedback_dac
=======================================

Each note gives what failed, the cause and the fix. The figures come from
single-corner transients, from a supply ramp, while the cells were designed.

1. Decision stuck at 1 mV
-------------------------

With the NAND SR latch driven straight from the StrongARM outputs, an input
alternating between +1 mV and -1 mV always resolved to 1 at tt. A NAND input's
capacitance depends on the bit it holds, so the two latch nodes were loaded
unequally by more than 1 mV's worth. Two equal inverters now sit on each side
between the StrongARM and the SR latch, which are in the same state on both
sides after reset.

2. Slow decision at 0.6 V common mode
-------------------------------------

With the input pair at 4/0.3 the decision at ss_cold and 0.6 V common mode
took 7.5 ns against 5 ns. At L = 0.15 it was worse (36 ns and a wrong
decision), because short low-Vt devices have a higher threshold in this kit.
L = 0.5 with smaller latch and reset devices gave 4.1 ns, the wire loads then
5.1 ns, and W = 8 gives 3.2 ns. The cost is a larger common-mode kick at the
rising edge, up to 162 mV at 1.2 V common mode.

3. DAC switch resistance at ss_cold
-----------------------------------

The first transmission gates (NMOS 1.5 um, PMOS 4 um) measured 2.52 kOhm at
1.3 V and ss_cold, over the 2.5 kOhm limit. The NMOS has only 0.41 V of gate
drive there at 1.71 V, so the PMOS carries the current alone. A 6 um PMOS, a
2 um NMOS and a 3/6 last driver stage give 1.65 kOhm.

4. Charge per DAC transition
----------------------------

The transition bench fitted an extra charge on every first-DAC transition, of
the same sign for both directions, equal to 27.1 ps of full-scale DAC current
at tt and 46.7 ps at ss_cold against a bound of 14 ps. Such a charge follows the
transition density, which is even in the input, and gives HD2. The cause was
the flip-flop. Q left the slave latch one inverter ahead of QB, so the DAC
switched over about 33 ps (tt) and 57 ps (ss_cold) earlier for a rising
decision than for a falling one. After the slave was mirrored, 5 ps was left,
because the single-ended master loads CK and CKB with transmission gates whose
channels are on or off according to the stored bit, which moves the falling
clock edge with the data. Both latches are now mirrored pairs. The master
stores SQ on MA and SQB on MAN, the slave takes SA from MAB and SAB from MAF
through equal gates, each slave node is held by the other's inverter, and a
dummy inverter loads SA as the DOUT buffer loads SAB. The DAC is unchanged.

Each attempt is listed below with the fitted transition time at tt and
ss_cold. Negative times are charge in the direction of a decision of 0. The
attempts ran on edited netlists with more nodes saved, which moves the figure
by up to 0.6 ps, and the last row is the schematic.

=======================================================  =======  ============
Attempt                                                  tt (ps)  ss_cold (ps)
=======================================================  =======  ============
First circuit                                               27.1          46.7
Mirrored slave latch, dummy inverter on SA                  -4.8          -2.9
Dummy DOUT buffer behind that inverter as well              -4.6          -3.1
SA and SAB driven through equal buffers from the master     -4.1          -3.5
Mirrored master latch, without those buffers                -1.4          -0.7
DAC last driver PMOS 3 um instead of 6 um (not kept)        -1.5          -0.7
Schematic: mirrored latches, dummy inverter on SA          -0.65         -0.38
=======================================================  =======  ============

The DAC drivers were tried last. A weaker pull-up moves QD and QBD from a
35 ps overlap with both high to a 15 ps gap with both low, and the term does
not change, so the common-mode glitch of the DAC outputs during the overlap
carries no differential charge. What is left after the fix comes from
integrator_first and from the fit. The differential DAC waveform has an even
part below 0.1 ps at every corner, and the virtual ground adds up to 2 ps at
ff_hot, where the output swings furthest and the fitted term moves by 4 ps
when terms for the OTA's level-dependent gain are added.

The bench figures at every corner before and after the fix are given below.

===========  ===========  ==========
Corner       Before (ps)  After (ps)
===========  ===========  ==========
tt                  27.1       -0.65
ss_cold             46.7       -0.38
ss_hot              12.7       -1.53
ff_hot              14.2       -4.75
ff_cold             34.4       -1.52
===========  ===========  ==========

The first fits ran at the project's reltol of 1e-3 and gave 44 ps and 64 ps at
tt for the same circuit, from two runs that differed only in the nodes saved.
Edge times moved by up to 60 ps at that tolerance, and the fitted term with
them. The bench runs at reltol=1e-5, where 1e-6 and a shorter time step agree
within 0.1 ps. It also settles for 24 periods, because at ss_cold the
integrator's steps follow the decisions only after about 12.

5. Drawn comparator decides wrongly at 1 mV
-------------------------------------------

On the first drawn layout the comparator_edges bench gave the same decision
for +1 mV and -1 mV at tt (no Q or QB edge after the input changed sign). Every
net ran on full-width metal2 tracks to metal3 trunks outside the tap rings,
which gave P1 38.4 fF against P2 35.9 fF and OM 41.2 fF against OP 40.4 fF. A
copy of the tt deck decided correctly only at 6 mV, where the clock-to-Q delay
was 1746 ps and the Q and QB edges were 233 ps apart, against 528 ps and
37.7 ps on the schematic.

The StrongARM turned out to be far more sensitive than the trunks suggested.
With every other wiring capacitor kept, an OM/OP imbalance of 0.16 fF alone
still fixed the decision at 1 mV, and so did the clock's coupling alone
(CK to OM 1.03 fF against CK to OP 1.12 fF), in the other direction. Removing
all wiring capacitors gave correct decisions. Balance to about 0.01 fF on P1/P2
and OM/OP is therefore needed, which only an exact mirror image gives.

The layout that works has these features:

- Every net with more than one track has a metal3 column over its own half,
  placed where its tracks need the least extension. Its partner's column is
  the mirror image, and both span the same height.
- A net and its partner share one track level, mirrored about the centre line.
- Cross-coupled pairs (OM/OP, SQ/SQB) sit between two supply shields, and the
  strips and gates of both nets reach the farther of the two levels.
- The tail device M0 is drawn as two mirrored halves, so TAIL is symmetric.
- CK runs on the centre line. CKB, EN, DOUT and CLK take one column each.

The attempts are listed below with the extracted pair capacitances and the tt
result of the bench.

======================================================  ===========  ===========  ==========================
Attempt                                                 P1/P2 (fF)   OM/OP (fF)   Result at tt
======================================================  ===========  ===========  ==========================
Full-width tracks, trunks on both sides                 38.4 / 35.9  41.2 / 40.4  wrong decision
Local columns, one track level a net                    14.6 / 13.2  13.5 / 12.5  not run
Mirrored levels shared by partners                      12.4 / 12.3  10.9 / 10.7  wrong decision
Split M0, shields and equal reach, CK on two columns    11.9 / 11.9  13.6 / 13.6  956 ps, 130 ps skew
CK on the centre line, single CKB column                11.9 / 11.9  13.4 / 13.4  786 ps, 60 ps skew
======================================================  ===========  ===========  ==========================

The last layout extracts P1 and P2 at 11.93 fF each, OM at 13.40 fF and OP at
13.39 fF, SQ at 12.66 fF and SQB at 12.75 fF, SA at 12.37 fF and SAB at 12.65 fF,
and Q at 4.37 fF and QB at 4.53 fF. CK carries 32.3 fF of wiring and CKB 25.0 fF.
The bench figures of that layout at every corner are given below.

===========  ===================  ==============
Corner       Clock to Q (ps)      Skew (ps)
===========  ===================  ==============
tt                         786              60
ss_cold                   1051              84
ss_hot                     921              69
ff_hot                     617              56
ff_cold                    671              56
===========  ===================  ==============

The schematic gives 444 ps and 25 ps at tt with the same 1 mV input, so the
drawn cell is 1.77 times slower there. Most of the delay is the clock wiring,
because CK and CKB run from the clock buffer at the top of the cell down to the
StrongARM. The skew is the same in both directions, with the falling driver
edge late, so it comes from the loads on SA, SAB, Q and QB and not from an
imbalance between the halves.

6. Transition charge over its bound with every leaf drawn
----------------------------------------------------------

With the comparator, the feedback DAC and both integrators drawn, the
transition row read 6.05 ps (ff_cold) to 14.02 ps (ss_cold) against its bound
of 14 ps, where the schematic comparator and DAC had given 2.88 ps at tt. In
the drawn comparator Q rises ahead of QB's fall and QB ahead of Q's, and the
DAC's PMOS-gated and NMOS-gated switches answer those edges at different
times, so the first DAC's output moves early on every rising edge and late on
every falling one. Each attempt below edited only the widths of the output
pull-ups MO2 and MO4 in the extracted comparator of the CI run's ss_cold
transition deck, run at reltol 1e-5 with KLU and 1 ns steps.

============================  ==============
Output pull-ups MO2 and MO4   ss_cold (ps)
============================  ==============
W=2, as drawn                 14.30
W=3                           8.59
W=4                           6.79
============================  ==============

The pull-ups are now W=3 in the schematic and the layout, which keeps the load
on SA and SAB small. The comparator's own edge row moves the other way, from 84
to 137 ps at ss_cold, because it compares the crossings of Q and QB and both
rising edges are now faster. Its bound was set again from the new extraction
with the same 15 % margin.
