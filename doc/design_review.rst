.. ----------------------------------------------------------------------------
.. design_review.rst   findings against the architecture and their cover
.. ----------------------------------------------------------------------------

Design review
=============

1. Findings
-----------

The architecture was reviewed before design work by reviewers who had only the
specification, the locked limits and the plan. Each finding below was shown
with a failing case, and the plan was fixed before the circuits were drawn. The
table gives the case, its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The RC spread of -24 % to +27 % left out temperature. With the
       res_high_po temperature coefficients and the MIM corner spread the
       realised RC reaches 0.72 to 1.37 of typical.
     - serious
     - The loop and sizing code read r for each corner from the kit's
       parameter files (``telemetry/kit.py``), and ff_cold (ff, 1.89 V,
       -40 C, low R and C) is a locked corner. At the drawn 0.35 um width the
       kit gives 1.215 (ss_cold), 1.328 (ss_hot), 0.818 (ff_hot) and 0.749
       (ff_cold); the polysilicon CD of the ss and ff corners partly offsets
       the sheet resistance at this width. The sweep keeps the wider 0.72 to
       1.37 range.
     - ``tests/test_loop.py``, which compares r per corner from the kit's
       parameter files with resistor and MIM values typed in from one ngspice
       run of the kit's models at each corner; every-corner rows at ff_cold.
   * - R2
     - The plain (1 - z^-1)^2 loop loses its damping at the fast RC corner,
       where K0 = Rz/Rd2 stays fixed while K1 and K2 grow. The second
       integrator clips and SNDR falls to 48.5 dB at r = 0.72.
     - serious
     - The loop sweep (``make sweep``, table in ``doc/loop_sweep.rst``) picks
       the out-of-band gain and centre point with the best worst-case SQNR
       over r = 0.72 to 1.37 and the delay range, with each design scaled so
       that no integrator exceeds 0.88 V anywhere on the grid. It chose a gain
       of 1.9, centred at r = 1.0 and 0.5 periods. Over five input levels a
       case (V5) its worst SQNR is 75.5 dB (table made at commit 40277bb).
     - The sweep table. The sndr, sfdr and no_clipping rows at ff_cold and
       ff_hot are the behavioural model's, held at every corner.
   * - R3
     - The DAC edge follows the clock duty, 0.45 to 0.55 periods plus 1 to
       4 ns, and the resistors' own capacitance adds more delay.
     - serious
     - The sweep runs both delay extremes with each DAC resistor's line delay
       (RC/6 from the kit) and a lag for each OTA's bandwidth. Decimator setup
       is budgeted at 84 ns.
     - ``tests/test_loop.py`` (mapped coefficients against the sampled pulse
       response, plain and shaped loops). The model at 45 % and 55 % duty,
       run by ``make crossings`` at ff_cold, ff_hot and ss_cold_lowrc
       (``doc/crossings_model.rst``).
   * - R4
     - The quantisation budget assumed 89 dB SQNR, where the 1-bit loop gives
       84 to 85 dB and a robust NTF less.
     - moderate
     - The resistor noise budget is 25.2 uVrms at 125 C for both stages, and
       quantisation is taken from the loop simulation. The sizing code sets
       Rin = Rd1 = 359 kOhm from it.
     - ``make sizing``; the model bench prints SQNR beside SNDR.
   * - R5
     - A PMOS input pair has no tail headroom at 0.9 V input common mode at
       ss_cold, and the CMFB amplifiers sense 0.9 V too.
     - serious
     - Both OTAs and their CMFB amplifiers use nfet_01v8_lvt input pairs.
     - Rows tail_headroom_first and tail_headroom_second (project's own):
       every tail at least 150 mV at every corner, printed by the stability
       benches.
   * - R6
     - The noise-optimal second stage needs resistors of 10 to 23 MOhm, whose
       distributed capacitance delays the loop by several periods.
     - serious
     - Every resistor is bounded by RC/6 at most 2 % of the period at ss_hot
       with high capacitance (684 kOhm at 0.35 um), every integrating
       capacitor is at least 0.5 pF, for the noise-weighted and the uniform
       design alike. The saving is reported at the drawn width.
     - ``tests/test_sizing.py`` (bounds, minimum, schematic values within
       1 %); the capacitance bench.
   * - R7
     - With the DAC static, the integrators of a plain AC bench saturate, and
       a naive script reads the low-frequency 0 dB crossing of the band-pass
       loop gain.
     - moderate
     - The stability benches close a DC servo far below 0.1 Hz, log the
       servo error and fail above 50 mV, read the margin at the
       highest-frequency downward crossing, and read it again with the
       outputs at each integrator's typical peak at -6 dBFS (0.477 V and
       0.393 V from the loop scaling). The servo steers the input sources and
       draws no current from the outputs (Bench failures, section 5).
     - The stability benches; ``tests/test_margin.py`` (Tian probe on a
       simulated loop of known margin, band-pass loop, two downward
       crossings).
   * - R8
     - OTA2 at 15 MHz does not settle the Rz step to 0.1 % within the 84 ns
       window at 55 % duty.
     - moderate
     - OTA2 is sized for about 25 MHz.
     - Rows phase_margin_second_dm and _cm; the model's OTA2 gain-bandwidth
       and Miller zero, measured at each corner.

2. Second review
----------------

A second reading of the plan and the specification found the two cases below.
Nothing was simulated for them at the time, because the parts they concern were
not built yet. Each was carried as a rule into the description of its part
until that part was built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The model has linear OTA bandwidth and output nonlinearity only. With
       a1 = 0.25 and a 5 MHz OTA1, a 0.8 V input-minus-DAC step needs about
       33 mV at the virtual ground, and a weak-inversion pair's cubic error
       there puts the third harmonic near -62 dBc, against 78 dB SFDR. The
       model would see a harmless lag and pass.
     - serious
     - Done. The model steps each OTA as its first stage's current against
       its virtual-ground voltage, measured with the first-stage outputs held
       and the pair driven past full steering, so slewing and the pair's odd
       order error act in its state equations. The curve is measured by
       ``telemetry/amplifier.py`` at the bench's corner on the extracted
       integrator_first.
     - Rows sndr and sfdr of ``modulator_model`` at every corner;
       ``tests/test_model.py`` (a slewing first stage gives HD3 and costs
       SFDR); ``tests/test_amplifier.py`` (the held first-stage current of an
       ideal tanh stage).
   * - S2
     - First-integrator noise and both OTA1 margins bind on the extracted
       layout, but the only configuration is of kind models, which judges the
       schematic. Wiring capacitance at the first-stage outputs could cost
       several degrees after extraction with no row failing.
     - serious
     - The drawn first integrator gets its own configuration of kind analog
       that runs noise_first and stability_first on the extracted netlist at
       every corner with the same limits.
     - ``signoff/integrator_first.toml`` runs noise_first at every corner on
       the extracted netlist. The OTA1 margins are held by stability_first of
       ``signoff/modulator.toml``, whose layout key puts the extraction into
       every modulator bench that instantiates the block; the analog
       configuration does not run stability_first.

3. Review of the first circuit
------------------------------

The first transistor-level circuit was reviewed once it converted at the
typical corner, by reading its netlists and benches, re-running block benches
at single corners, building a flat copy of integrator_first and running the
whole transistor modulator with a -6 dBFS tone at five corners. The findings
and their state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The stability and capacitance benches found devices by schematic name,
       so an extracted netlist stopped them, and moving one MIM unit of eight
       would have read a half-broken loop with no error.
     - serious
     - Devices are selected by net. Every element between a summing net and
       its output moves to the break, the moved MIM units are held to the
       schematic's C1 or C2 within 1 %, and the wiring across the break moves
       with them and is printed (110 fF of MIM edge fringe on the drawn
       integrator_first, Bench failures, section 6). Tails are found by their
       drain nets and the CMFB break accepts a piece of CMS.
     - ``tests/test_extracted.py`` (flat netlist with renumbered devices,
       split units and wiring across the break; a unit left behind is
       refused); stability_first and capacitance on the extracted netlist in
       CI.
   * - V2
     - The estimated wire loads were ideal capacitors inside the leaf
       schematics, which LVS refuses.
     - serious
     - The drawn integrator_first lost its six wire-load capacitors. Its
       extraction carries the real wiring, about 150 fF on each summing node.
     - lvs of ``signoff/integrator_first.toml``.
   * - V3
     - noise_first loaded OTA1 with a typed, stale 526 kOhm and never checked
       its operating point.
     - moderate
     - The deck instantiates integrator_first alone and loads it with the
       kit resistor at R21's length, which make reads from integrator_second's
       netlist. It stops when an output sits more than 50 mV from VCM.
     - ``tests/test_noise_first_deck.py``; noise_first in both
       configurations.
   * - V4
     - The stability benches computed R21 from a private corner table, so an
       ``at`` temperature split OTA and load, and a corner outside the five
       stopped them.
     - moderate
     - The benches instantiate the kit resistor.
     - The crossings run (``doc/crossings.rst``).
   * - V5
     - The loop's worst SQNR came from one lucky record, 78.3 dB against 75.5
       to 78.3 dB over input levels.
     - serious
     - The sweep takes five levels from -6.2 to -5.8 dBFS a case and reports
       the worst and the mean, and keeps its design point unless another beats
       it by more than 1 dB. The point in use has 75.5 dB at worst, the best
       other 76.0 dB, so it is kept.
     - ``doc/loop_sweep.rst`` (made at commit 40277bb); ``tests/test_loop.py``.
       Row sndr, the worst of three seeded model records at every corner.
   * - V6
     - The integrators' linear swing was a constant that nothing measured.
     - moderate
     - Done. The model takes each OTA's DC transfer against output level
       from transistors at the corner and runs the integrator through it, so
       the falling gain compresses and clips. The swing limit is the output
       level where the incremental gain falls to half, taken on the worse
       side.
     - Row no_clipping (``modulator_model.swing_margin_pct``) at every
       corner.
   * - V7
     - The noise weight does not act on the second stage, whose capacitor is
       set by the resistor bound.
     - moderate
     - Done. The datasheet's capacitance section states that C2 follows from
       the resistor bound and the loop coefficient, and that the 35.5 %
       saving is the first stage's.
     - The capacitance row; ``doc/datasheet.rst`` section 6.
   * - V8
     - Comparator offset, hysteresis and metastability were unmeasured, and
       OTA2 was loaded by the comparator in reset only.
     - moderate
     - Done. stability_second reads with the comparator evaluating as well
       and keeps the worst. ``telemetry/comparator.py`` finds both switching
       thresholds by successive approximation in a seeded mismatch sample and
       with mismatch off, and times the latch and the DAC from 1 uV to
       100 mV of input. The model uses the offset, the hysteresis and the
       delay against input amplitude.
     - stability_second; the parameter table printed by ``modulator_model``;
       ``tests/test_comparator.py``.
   * - V9
     - Figures did not name their run.
     - minor
     - The README and this table name the commit and run of each figure.
     - Reading of the README.
   * - V10
     - A noise-free transistor tone run gave HD2 of -76.5 dBc and SFDR of
       76.6 dB at ss_cold, from charge that every DAC transition adds whatever
       its direction.
     - serious
     - The transition bench fits each period's step of integrator_first to
       the old and new decisions and whether they differ, and prints the last
       term as a time of full-scale DAC current. It read 27.1 ps at tt and
       46.7 ps at ss_cold, because Q left the flip-flop one inverter ahead of
       QB and the single-ended master loaded the clock according to the stored
       bit. Both latches are now mirrored pairs, and the bench reads -2.1 to
       3.1 ps on the extracted integrator_first (commit 108a8b5) against a
       bound of 14 ps, which keeps HD2 at or below -90 dBc in the ideal loop.
     - Row transition_charge (project's own) at every corner; the tone runs
       of ``doc/tone_runs.rst``, where SFDR went from 75.3 dB to
       88.7 dB at ss_cold and from 80.1 dB to 84.5 dB at tt.

4. Review of the signed-off design and of the plan beyond it
-------------------------------------------------------------

Once every row was met, the design was read again, and the plan for drawing
the rest of the core and for the macro was worked through with concrete
cases. Findings W1 to W10 concern the built design, P1 to P9 the plan. The
table gives each with its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The 320-period transistor run sat close to its 20-minute time-out when
       the machine was shared, because the 0.5 ns print step of ``.tran`` also
       capped the simulator's internal step over the whole 62.9 us.
     - serious
     - modulator_dc and modulator_wake print at 5 ns and solve with KLU, and
       the transition bench runs 1 ns steps with KLU, which read its term
       within 0.02 ps of the 0.2 ns runs at tt and 0.3 ps at ss_cold. The tone runs keep 0.5 ns, where a
       coarse step cost 6.5 dB of SNDR. Every bench's time-out is at least
       twice its CPU time measured on a busy machine. At 5 ns the mean agreed
       with 0.5 ns at every corner and in every sample that finished, but for
       one decision in one sample, and the power within 0.06 %, while the
       streams part in the first cycles and the peaks differ by up to 0.26 V,
       so the 5 ns deck is taken for its mean and power only.
     - ``make deck-step`` (``doc/deck_step.rst``; four of the six mismatch
       samples at 0.5 ns passed their time limit and are not in it); the
       CPU-time table of the README.
   * - W2
     - Quoted model figures came from an older commit, and the model's SFDR
       moved by 1.4 dB with the OTA transfer's sweep step alone.
     - serious
     - The results tables of the README and the datasheet are written by
       ``python3 -m telemetry.results`` from a sign-off run's values, naming
       its commit. The OTA tables are monotone cubics through the measured
       points, not straight lines.
     - ``tests/test_results.py``; ``tests/test_model.py`` runs one synthetic
       OTA tabulated every 30 mV and every 10 mV, whose SNDR and SFDR agree
       within 0.3 dB (straight-line tables moved SFDR by 4.5 dB there).
   * - W3
     - The model-agreement row saw the DC gain only. Delay, RC and transition
       errors all keep the means at +-0.4 V within 0.008.
     - moderate
     - model_agreement also prints the first integrator's output 32 periods
       after the common start, model against transistors.
     - Row state_agreement (project's own, at most 5 mV at tt, where 0.05
       periods more delay moves the state by 19 mV in the ideal loop);
       ``tests/test_agreement.py`` (a tenth of a period more delay, or 20 ps
       of transition charge, moves that state).
   * - W4
     - The model's resistors were linear, while the kit's reference model of
       res_high_po carries body voltage coefficients.
     - moderate
     - ``telemetry/kit.py`` reads vc1, vc2 and vc3 of the body from the kit's
       reference model, and every resistor line of the model takes them on
       its unit's share of the voltage across it, with the unit counts read
       from the simulated netlist. modulator_model prints the harmonics of
       the measured passives with ideal active blocks, with and without them.
       The heads' own coefficients are left out.
     - modulator_model (resistor_hd2_dbc, resistor_hd3_dbc, linear_hd3_dbc);
       ``tests/test_model.py``.
   * - W5
     - At overload the model's Miller nodes integrated without bound (56 V and
       456 V at +3 dBFS).
     - moderate
     - The Miller nodes stop at the ends of the measured output range, and the
       model stops with an error once a virtual ground leaves its measured
       table.
     - ``tests/test_model.py`` at +3 dBFS, with a wide table (outputs held at
       the range) and a narrow one (the error).
   * - W6
     - The drawn first integrator's RC lies 6.8 % above the sizing, 1.406 of
       the design value at ss_hot, outside the 0.72 to 1.37 that the loop was
       swept over.
     - moderate
     - The design in use is simulated over the spread extended to 1.41
       (``make sweep-extracted``), where its worst SQNR stays 75.5 dB, still
       set at the fast end. The second integrator's resistors are drawn as
       unit chains in the schematic too, so their heads are simulated. The
       model's duty crossings include ss_hot, run on every leaf's
       extraction. The sizing code does not count heads and fringe yet
       (datasheet, section 10).
     - ``doc/loop_extracted.rst``; ``doc/crossings_model_extracted.rst``
       (SNDR 76.1 dB and SFDR 82.1 dB at 55 % duty, the worse end).
   * - W7
     - Stale or untrue statements: design currents that were never measured,
       the S2 row, the layout text on MLC1 and MLC2, a size label and two
       devices without a reason, run times given twice.
     - moderate
     - The datasheet quotes only the measured total power; S2, the layout
       text and the labels are corrected. The README gives CI's run time
       once, in its CPU-time table, and the Makefile prints the expected time
       of each long target.
     - Reading of the README, the datasheet and the schematics.
   * - W8
     - ``spectrum.analyse`` took a tone above the band, the validation reader
       kept the last of a repeated figure, and five tests skipped when
       ngspice was missing.
     - moderate
     - Each case is refused.
     - ``tests/test_spectrum.py`` (bins 253 and 300 refused, 252 taken),
       ``tests/test_validation.py`` (a repeated figure), the ngspice fixture
       of ``tests/conftest.py``.
   * - W9
     - A third-party wheel was committed.
     - minor
     - Removed, and wheels are ignored.
     - ``.gitignore``.
   * - W10
     - The validation's harmonics sit at the record's floor.
     - minor
     - Not done: the ideal loop's figures on the same record need the model
       validation to be run again beside the 2.5 CPU-hour tone runs
       (datasheet, section 10).
     - None yet.
   * - P1
     - CI could not hold the drawn core as first planned.
     - serious
     - The 320-period runs print at 5 ns with KLU, the transition bench runs
       1 ns steps with KLU, the wake-up is held at tt only and the idle
       current at tt and ff_hot. The CPU time of CI beside the signed-off
       commit's is in the README.
     - The clean-clone CI runs recorded in the README.
   * - P2
     - Drawing integrator_second would hide both circuit faults, which
       patched its schematic only.
     - serious
     - Each fault patches the schematic and the layout script together (Rz
       units ten times too long, Miller capacitors at the C2 unit), so LVS
       still matches, and is built with ``make netlist layout``.
     - The faults of ``signoff/modulator.toml``. The Miller slip is caught
       (15.7 degrees at ff_hot). The Rz slip makes the model's fit of OTA2
       fail at ss_cold, which signoff does not count as a catch, so it stands
       in ``signoff/pending``.
   * - P3
     - The macro would fail LVS on the top level's estimated wire loads.
     - serious
     - Not done yet: the macro is not drawn, and the wire loads of
       ``spice/modulator.spice`` stay until then.
     - None yet.
   * - P4
     - Power-down changed three leaves that would already be drawn, and no
       setting of Q and QB opened all four DAC switches.
     - moderate
     - EN entered the bias, comparator and DAC schematics before they were
       drawn, the DAC with four gated drive nets (QN, QBN, QP, QBP). The
       transition row was run on the new schematics first (2.88 ps at tt).
       With every leaf drawn it rose to 14.02 ps at ss_cold, over its 14 ps
       bound, and the comparator's output pull-ups were widened to bring it
       back (``doc/failures/comparator.rst``, section 6).
     - Rows idle_current, idle_current_hot and wake_cycles of
       ``signoff/modulator.toml``.
   * - P5
     - Benches took the first unit of a resistor chain as the whole resistor.
     - moderate
     - ``telemetry/netlist.py`` follows the chain of units between two nets;
       the next-stage R21 and the second DAC's Rd2 loads are written as the
       chains themselves.
     - ``tests/test_netlist.py`` on a flat netlist with a three-unit chain
       listed out of order.
   * - P6
     - DAC levels and bias currents cannot be moved by a layout slip that
       LVS passes.
     - moderate
     - Each leaf's own row is one that wiring capacitance moves: the
       comparator's Q and QB edge difference, the DAC's rise-minus-fall
       delay under its Rd loads, the bias outputs' settling after EN rises.
     - ``signoff/comparator.toml``, ``signoff/feedback_dac.toml``,
       ``signoff/bias.toml``.
   * - P7
     - A window mean does not bound the wake-up time.
     - minor
     - The wake-up is printed as a cycle count. The decimator's first clean
       word is the first loaded 448 periods or more after EN rises; rst_n sets
       the word phase, so it arrives 448 to 575 periods after EN rises.
     - modulator_wake; the datasheet's power-down section.
   * - P8
     - The macro area was underestimated.
     - minor
     - The plan gives about 85,000 um².
     - The plan.
   * - P9
     - The third-order loop cannot reuse integrator_first.
     - minor
     - The OTAs are reused and the first integrator is redrawn.
     - The plan.
