.. ----------------------------------------------------------------------------
.. tone_runs.rst   transistor tone runs of the whole modulator
.. ----------------------------------------------------------------------------

Tone runs
=========

1. Runs
-------

``make tone CORNER=...`` runs the whole transistor modulator from a supply
ramp with a -6 dBFS tone (0.4 V peak differential) on bin 9 of 8,192
(5.625 kHz), through 1 kOhm per side. DOUT is sampled a nanosecond before
each rising clock edge for 8,192 periods after 256 periods of settling, and
``telemetry/tone.py`` gives SNDR and SFDR over 20 kHz and the second and third
harmonics, with the project's FFT code (4-term Blackman-Harris window). The
transient has no device noise, so SNDR is the quantisation and distortion
floor of an 8,192-point record. ``make tone-fine`` repeats the run at
reltol = 1e-4 in place of the project's 1e-3, because edge times move by tens
of picoseconds at 1e-3 (Comparator failures, section 4).

Each figure below was read from the ``post.log`` of the run named in its row.
CPU time is the user time of the run under ``/usr/bin/time``.

2. Results
----------

The table below lists every tone run, the first integrator's netlist and the
state of the circuit at its commit.

=====  =======  =======  ===========  ======  ======  ======  ======  ==========
State  Commit   Corner   INT1         SNDR    SFDR    HD2     HD3     CPU
                         netlist      (dB)    (dB)    (dBc)   (dBc)   (minutes)
=====  =======  =======  ===========  ======  ======  ======  ======  ==========
A      a6afe59  tt       schematic    78.3    80.1    -79.8   -85.6   62
A      a6afe59  ss_cold  schematic    73.3    75.3    -75.2   -78.9   62
B      7b97a82  tt       extracted    81.5    84.5    -88.0   -83.2   140
B      7b97a82  ss_cold  extracted    83.6    88.7    -87.1   -86.4   150
B      d5f6271  tt       extracted    81.5    84.5    -88.0   -83.2   123
B      d5f6271  ss_cold  extracted    83.6    88.7    -87.1   -86.4   127
=====  =======  =======  ===========  ======  ======  ======  ======  ==========

State A is the first circuit: a single-ended master-slave flip-flop, OTA1's
nulling resistors at 7 um and integrator_first from its schematic with
estimated wire loads. State B has the mirrored flip-flop, nulling resistors of
3.5 um and integrator_first from its extracted layout. SFDR is the largest
in-band spur, one bin, against the tone. HD2 and HD3 sum the nine bins of each
harmonic's window lobe, so they hold some noise as well. The largest spur was
HD2 in both runs of state A (bin 18), HD3 at tt in state B (bin 27) and a
non-harmonic bin (31) at ss_cold in state B.
The runs at d5f6271 were made for the model's validation
(``doc/model_validation.rst``) and repeat those at 7b97a82 to the last digit
printed.

3. Reading
----------

The first circuit misses the SFDR limit of 78 dB at ss_cold by 2.7 dB, with
HD2 as the largest spur, as the review of the first circuit found. In state B,
HD2 is 8 dB lower at tt and 12 dB lower at ss_cold, and SFDR is 84.5 dB and
88.7 dB, so both corners meet the limit with 6.5 dB or more to spare.

The two states differ in three ways at once, so the tone runs alone do not
divide the improvement among them. The transition bench does for the
even-order part. It reads 27.1 ps at tt and 46.7 ps at ss_cold in state A and
at most 3.1 ps in state B (Comparator failures, section 4), inside the bound
of 14 ps that keeps HD2 at or below -90 dBc in the ideal loop.

These runs use the project's reltol of 1e-3. A run of state B at ss_cold with
reltol = 1e-4 (``make tone-fine``) was started beside them and had not finished
when this record was written, so it gives no figure. SNDR here is the floor of
a noise-free 8,192-point record and is no estimate of the specification's
SNDR, which the behavioural model will give.
