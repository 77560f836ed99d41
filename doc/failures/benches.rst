.. ----------------------------------------------------------------------------
.. benches.rst   failures met in the project's own benches
.. ----------------------------------------------------------------------------

Bench failures
==============

Each note gives what failed, the cause and the fix.

1. Bitstream mean read 0.773 at +0.4 V
--------------------------------------

The first 320-period run at tt reported a mean of 0.773, outside 0.73 to 0.77,
while the same DOUT waveform sampled offline gave exactly 0.75. The deck
compared each sample with ``vdd/2``, and inside the transient plot ``vdd`` is
the node vector v(vdd), which starts at 0 V, so every zero sample that sat a
few hundred nanovolts above ground counted as a one. The threshold now comes
from a control variable named ``supply``, and ``tests/test_modulator_dc_deck.py``
runs the deck on a stand-in modulator whose zeros sit just above and below
0 V.

2. Sampler sentinel below a valid reading
-----------------------------------------

The deck first marked a failed DOUT measure with -1 V and tested for a negative
level, and a DOUT low of -4 uV stopped the run as a missing sample. The
sentinel is now -10 V and the test is below -1 V.

3. Transient stop time as an expression
---------------------------------------

``.tran 0.5n {tstop}`` was rejected ("TSTOP is invalid"), so the stop time of
62.9 us is written out in the deck.

4. Comparator held evaluating rests at its balanced point
---------------------------------------------------------

The stability bench of integrator_second with the comparator clock held high
found an operating point with OP and OM both near 0.85 V, even with 0.39 V of
differential input. That is the latch's unstable balanced point, which the
solver reaches from a symmetric start and no conversion holds. A nodeset now
puts OP at the supply and OM at ground, the decision that a positive input
makes, and the bench stops unless OP sits more than 1 V above OM after the
operating point.

5. Stability bench fed OTA1's outputs from its input source
-----------------------------------------------------------

The DC servo of the stability and noise benches was an inductor from each
output to the opposite input pin, while a 1 kOhm source held the pins at VCM.
The CMFB leaves the outputs 9 to 14 mV below VCM, so 9 to 14 uA flowed from the
source into each output, and OTA1's output PMOS carried 6.5 uA instead of the
20.7 uA of its sink at ss_cold. The margins read on the schematic and on a flat
copy differed by 20 degrees because of a 1 mV change in that error. The servo
now moves the two input sources apart by half the differential output,
filtered far below 0.1 Hz, so the CMFB alone sets the output common mode and
the outputs carry no bench current.

6. Extracted first integrator refused as a half-broken loop
-----------------------------------------------------------

On the first extraction of the drawn integrator_first the stability bench
stopped with 2.357 pF moved to the break against 2.247 pF of C1. Magic adds the
fringe of the MIM edges as one wiring capacitor from each summing node to its
output (110 fF and 106 fF), which the kit's area model of cap_mim_m3_1 leaves
out, so the sum of everything across the break sits 4.9 % above the schematic.
Every element across the break still moves, but only the MIM units are now held
to the schematic's C1 within 1 %, and the wiring is printed beside them
(``break_wiring_p_ff``, ``break_wiring_n_ff``). A unit left behind still stops
the bench, as ``tests/test_extracted.py`` shows.

7. Comparator latch decided the wrong way in the evaluating reading
-------------------------------------------------------------------

After the flip-flop was mirrored (Comparator failures, section 4), the
evaluating reading of stability_second stopped at tt with OP 1.8 V below OM,
and 17 of 30 mismatch samples stopped the same way. The nodeset that was to
steer the latch had no effect once the solver fell back to gmin stepping, so
the state came from whichever solution the solver found first, and a plain
ngspice run of the same deck sat at the balanced point. Two 1 Mohm resistors,
from OP to VDD and from OM to ground, now tip the latch to the decision of a
positive input. Once decided they sit across zero volts, so they carry no
current and do not load the comparator.

8. Latch tipped the wrong way again with every leaf extracted
-------------------------------------------------------------

With the second integrator drawn and its Miller capacitors patched to the C2
unit size, the evaluating reading of stability_second at ff_hot stopped with
OP 1.878 V below OM, so the bench printed no margin and the row had no figure.
A DC solution does not depend on capacitor sizes, so the 1 Mohm tips were
simply too weak to make the intended state the only one the solver could
reach. The tips are now 1 kohm. In the intended state both still sit across
zero volts and carry no current, and a latch in the other state can no longer
hold against them. The patched copy then read 16.1 degrees at ff_hot and the
design 58.5 degrees (``signoff sim signoff/modulator.toml stability_second
--corner ff_hot,tt`` with the files of commit 6f730ab, integrator_second extracted, the
comparator still its schematic).

9. Noise bench silenced only the first unit of a chained load
-------------------------------------------------------------

noise_first silences the next stage's R21 with ``alter`` on the kit
resistor's two inner elements. Once R21 became a chain of units, the load is a
subcircuit of units, and ngspice took ``xr$&unit.x0`` as one variable name,
so every ``alter`` failed with no such device and the load's noise stayed in
the figure. The index is now written ``xr{$&unit}``, and the stand-in test of
``tests/test_noise_first_deck.py`` holds a two-unit chain.
