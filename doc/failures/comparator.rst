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
for +1 mV and -1 mV at tt (no Q or QB edge after the input changed sign). Each
net had one metal3 trunk on its own side, and the track order in a band put
P1 beside the tap and P2 beside the devices. The extraction gave P1 20.5 fF
against P2 16.4 fF and OM 21.2 fF against OP 19.6 fF, mostly from the TAIL
track running beside P1 to its single trunk. Trunks on both sides for every
net, with each pair's track order reversed in the band above, brought P1 and P2
to 38.4 fF and 35.9 fF, but the decision at 1 mV was still wrong. A copy of the
tt deck with the input at 3 mV failed the same way and at 6 mV decided
correctly, so the drawn StrongARM carries 3 to 6 mV of systematic offset.
The full-width tracks also load every node about twice as much as the first
layout (SA 72.6 fF, Q 28.4 fF), and at 6 mV the clock-to-Q delay was 1.75 ns
and the Q and QB edges were 233 ps apart, against 0.53 ns and 37.7 ps on the
schematic. The row is on the pending list. The fix is a layout in which the
StrongARM and the latches are wired as true mirror images on shared track
heights, with only the cross-coupled nets crossing the axis, and no track
longer than its own half.
