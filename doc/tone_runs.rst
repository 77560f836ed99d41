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
floor of a 8,192-point record. ``make tone-fine`` repeats the run at
reltol = 1e-4 in place of the project's 1e-3, because edge times move by tens
of picoseconds at 1e-3 (Comparator failures, section 4).

Each figure below was read from the ``post.log`` of the run named in its row.
CPU time is the user time of the run under ``/usr/bin/time``.

2. Results
----------

The table below lists every tone run, the first integrator's netlist and the
state of the circuit at its commit.

RESULTS_TABLE

3. Reading
----------

READING
