.. ----------------------------------------------------------------------------
.. datasheet.rst   telemetry delta-sigma modulator, SKY130 hard IP
.. ----------------------------------------------------------------------------

Telemetry delta-sigma modulator
===============================

1. Description
--------------

The IP converts a differential voltage of up to ±0.8 V into a 1-bit stream at
5.12 MHz for the telemetry channel of a power-management chip. A second-order
continuous-time loop with distributed feedback shapes the quantisation noise
out of the 20 kHz band (oversampling ratio 128), and a sinc3 decimator turns
the stream into 16-bit words at 40 kS/s.

Two active-RC integrators, each on a fully differential two-stage Miller OTA
with resistive common-mode feedback, drive a StrongARM comparator with an SR
latch. A flip-flop on the falling clock edge retimes the decision, so the
excess loop delay is half a period and follows the clock's duty cycle. It
drives a resistive NRZ DAC through transmission gates. The second
integrator's capacitor sits in series with a resistor Rz, which gives the loop
its direct path to the comparator without a summing amplifier.

The integrating capacitors are sized from the noise budget. Each stage's share
follows its in-band noise weight through the loop, and budget is moved between
the stages until the total capacitance stops falling. Offsets are untrimmed.

A pin EN powers the analog core down. While EN is low the bias block cuts
both integrator currents, the comparator holds its StrongARM in reset and
DOUT low, and every switch of the feedback DAC is open.

2. Block diagram and pins
-------------------------

Every analog leaf (integrator_first, integrator_second, comparator,
feedback_dac and bias) is drawn in Magic, and every modulator bench simulates
the leaves' extracted netlists (capacitance only). The top level that joins
them is hand-written SPICE with estimated wire loads, because the macro is not
drawn yet.

::

            Rin          R21                  CLK rise        CLK fall
   VINP/N ──/\/──►[INT1]──/\/──►[INT2 + Rz]──►[StrongARM ► SR]──►[FF]──┬──► DOUT ──► sinc3 /128 ──► data[15:0]
                    ▲              ▲                                   │
                    └─ Rd1 ──[DAC: TG to VREFP/VREFN]── Rd2 ─┘◄────────┘

The modulator's pins are listed below. Every figure of section 4 was made with
the bench sources named here, the decimator's figures excepted.

=============  =========  =====================================================
Pin            Type       Function and bench source
=============  =========  =====================================================
VDD, VSS       supply     1.71 to 1.89 V, through 1 Ω
VINP, VINN     analog in  ±0.8 V differential full scale around 0.9 V, 1 kΩ per side
VREFP, VREFN   analog in  1.3 V and 0.5 V, 100 Ω each
VCM            analog in  0.9 V, reference of every common-mode loop, 100 Ω
IBIAS          analog in  10 µA into a diode-connected NMOS, 10 MΩ in parallel
CLK            input      5.12 MHz, 45 to 55 % duty, 1 ns edges through 100 Ω
EN             input      power-down when low, VDD domain, through 100 Ω
DOUT           output     bitstream, 1 for a positive input, changes after CLK falls, 50 fF load
=============  =========  =====================================================

3. Operating conditions
-----------------------

The conditions below are the corners at which every row of section 4 is held.
Resistor and MIM capacitor corners move the loop's RC products by 0.75 to
1.33 of typical, which the loop coefficients tolerate from 0.72 to 1.37.

=========  =======  ======  ===========  ======================
Corner     Process  VDD     Temperature  Resistor and capacitor
=========  =======  ======  ===========  ======================
tt         tt       1.80 V  27 C         typical
ss_cold    ss       1.71 V  -40 C        high
ss_hot     ss       1.71 V  125 C        high
ff_hot     ff       1.89 V  125 C        low
ff_cold    ff       1.89 V  -40 C        low
=========  =======  ======  ===========  ======================

4. Specification
----------------

The table below gives each row of the specification and the project's own
rows of every configuration, with the least, typical (tt) and greatest figure
over the corners at which the row is held. Netlist "configured" means that
every drawn leaf is its extracted layout (capacitance only) in the bench, and
"layout" a leaf's own extraction in its configuration. Rows of
``modulator_model`` are the behavioural model of section 7 with parameters
measured on those netlists at the same corner. The transistor rows are ngspice
transients from a supply ramp.

.. results: begin

The figures below were made by ``signoff run`` on each configuration at commit 1094336, and written into this table by ``python3 -m telemetry.results``. A dot marks a row with one figure.

=================  ========================================================================================================  ===========================  ======  =======  ========  =====  ==========
Configuration      Row                                                                                                       Limit                        Least   Typical  Greatest  Unit   Netlist
=================  ========================================================================================================  ===========================  ======  =======  ========  =====  ==========
bias               Settling of IB1 and IB2 to 1 % after EN rises                                                             at most 350                  64.3    84.21    306.4     ns     layout
comparator         Worst time between the Q and QB crossings of one decision, into feedback_dac, 1 mV input                  at most 158                  90      101      137       ps     layout
feedback_dac       Rise minus fall delay of the worst DAC output, from the Q edge                                            at least -300, at most 300   -151.8  -27.4    90.3      ps     layout
integrator_first   First integrator input-referred noise, 10 Hz to 20 kHz, .noise estimate on the extracted layout           at most 55                   27.59   29.12    30.37     uVrms  layout
integrator_second  Second OTA differential-mode loop phase margin, in its integrator with comparator load, extracted layout  at least 55                  58.32   66.54    76.13     deg    layout
modulator          Bitstream mean at +0.4 V DC, last 256 of 320 cycles (transistors)                                         at least 0.73, at most 0.77  0.75    0.75     0.75             configured
modulator          Bitstream mean at +0.4 V DC over mismatch samples (transistors)                                           at least 0.73, at most 0.77  0.7461  .        0.75             configured
modulator          Bitstream mean at -0.4 V DC, last 256 of 320 cycles (transistors)                                         at least 0.23, at most 0.27  .       0.25     .                configured
modulator          Power drawn from the supply, references and bias input (transistors)                                      at most 1700                 .       400.7    .         uW     configured
modulator          First integrator input-referred noise, 10 Hz to 20 kHz, .noise estimate                                   at most 55                   27.59   29.12    30.37     uVrms  configured
modulator          First OTA differential-mode loop phase margin, in its integrator with next-stage load                     at least 55                  71.24   83.26    97.66     deg    configured
modulator          First OTA common-mode loop phase margin, in its integrator with next-stage load                           at least 55                  66.65   69.75    73.36     deg    configured
modulator          Second OTA differential-mode loop phase margin, in its integrator with comparator load                    at least 55                  58.32   66.54    76.13     deg    configured
modulator          Second OTA common-mode loop phase margin, in its integrator with comparator load                          at least 55                  56.98   67.23    79        deg    configured
modulator          SNDR, -6 dBFS tone at 5 kHz, 20 kHz band, on the bitstream (model)                                        at least 70                  76.28   78.38    78.38     dB     configured
modulator          SNDR stretch goal (model)                                                                                 at least 74                  76.28   78.38    78.38     dB     configured
modulator          SFDR, -6 dBFS tone at 5 kHz, 20 kHz band (model)                                                          at least 78                  83.09   83.09    89.26     dB     configured
modulator          Least margin of either integrator's peak output below its OTA's linear swing at -6 dBFS (model)           at least 0                   56.9    70       72.2      %      configured
modulator          Largest difference of model and transistor bitstream means at +0.4 V and -0.4 V DC                        at most 0.01                 .       0        .                configured
modulator          Total integrating capacitance below the uniform-budget figure at equal noise (schematic)                  at least 30                  .       35.45    .         %      configured
modulator          Output words compared with the reference model by the self-checking testbench                             at least 256                 .       270      .                configured
modulator          Output words that differ from the reference model                                                         at most 0                    .       0        .                configured
modulator          Output bits unknown after reset in Icarus                                                                 at most 0                    .       0        .                configured
modulator          Worst setup or hold slack at the slow corner, 5% derate                                                   at least 0                   .       1.081    .         ns     configured
modulator          Worst setup or hold slack at the fast corner, 5% derate                                                   at least 0                   .       0.1596   .         ns     configured
modulator          Detailed-routing violations of the decimator                                                              at most 0                    .       0        .                configured
modulator          Least VDS of any tail current source in integrator_first                                                  at least 150                 238.7   293.5    356.4     mV     configured
modulator          Least VDS of any tail current source in integrator_second                                                 at least 150                 204.5   251.7    304.8     mV     configured
modulator          First-integrator output of the model against the transistors, 32 periods after a common start             at most 5                    .       0.68     .         mV     configured
modulator          Supply and reference current with EN low, after 20 us (transistors)                                       at most 1                    .       0.01456  .         uA     configured
modulator          Supply and reference current with EN low at the leakiest corner (transistors)                             at most 10                   .       .        .         uA     configured
modulator          Clock cycles after EN rises until the integrators and the bitstream mean settle (transistors)             at most 64                   .       1        .                configured
modulator          Extra charge of every first-DAC transition, as a time of full-scale DAC current                           at least -14, at most 14     4.09    6.47     9.96      ps     configured
=================  ========================================================================================================  ===========================  ======  =======  ========  =====  ==========

.. results: end

The OTA margins are the lower of the
readings at rest and with the outputs offset to their -6 dBFS peak, and
stability_second reads with the comparator in reset and evaluating. The SNDR
is taken on the bitstream, because the sinc3 response droops towards 20 kHz.

OTA1's differential loop gain in its integrator at tt, from the Tian probe of
stability_first in the same run, is shown below. It rises through 0 dB near
100 Hz, and the margin is read at its downward crossing near 12 MHz.

.. image:: ota1_loop_gain_tt.png

5. Budgets
----------

5.1 Noise
~~~~~~~~~

The noise budget is input-referred and differential over 10 Hz to 20 kHz,
against a -6 dBFS tone of 0.283 Vrms. The first integrator's resistors and
OTA1 hold nearly all of it, because the second stage's noise is divided by the
first integrator's gain in the band. The figures below are .noise estimates of
the extracted integrator_first (ngspice has no periodic noise analysis) and
the model's noise-free SQNR.

============================================  ================  =====================  ==============================
Contributor                                   Typical           Worst corner           Source
============================================  ================  =====================  ==============================
First integrator (Rin, Rd1, OTA1), 125 C      29.1 uVrms        30.4 uVrms (ss)        noise_first, extracted
Second stage, referred to the input, 125 C    1.3 uVrms         .                      ``make sizing``
Quantisation, noise-free model record         section 7.2       section 7.2            modulator_model, sqnr_db
All, worst of three seeded model records      section 7.2       section 7.2            modulator_model, sndr_db
============================================  ================  =====================  ==============================

The input-referred noise density of integrator_first at tt and 27 C, from the
.noise run of ``modulator_model``'s characterisation in the same run, is
shown below. Flicker noise of the OTA1 pair sets the corner near 1 kHz, and
the thermal floor is the resistors'.

.. image:: noise_first_tt.png

The first row is that of the sign-off run of section 4. The model's records
take each resistor's noise at the corner's own temperature, so at tt (27 C)
they hold less thermal noise than the 125 C row above. A noise of N uVrms
against the 0.283 Vrms tone reads as an SNR of 20 log10(0.283 / N) dB, which
gives the model's SQNR and SNDR of section 7.2 in these terms.

5.2 Power
~~~~~~~~~

The power row of section 4 (``modulator_dc`` at tt, limit 1700 uW) counts
the supply, both references, VCM and the bias input over the last 256 of 320
periods at +0.4 V, read at the pins. The blocks' shares were not measured apart, and no
per-block current is quoted.

5.3 Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~~~~~

With EN low the bias block opens the mirror gate of both integrator currents,
grounds it, and pulls IB1 and IB2 to VDD, which holds each integrator's PMOS
mirror off. The comparator's clock buffer starts with a NAND of CLK and EN, so
the StrongARM stays in reset, and DOUT is held low. The DAC drives its NMOS
gates through NORs with the inverse of EN and its PMOS gates through NANDs
with EN, so all four switches open and neither reference drives the
resistors. The summing nodes then follow the inputs through Rin and the
outputs drift towards VSS. The IBIAS input keeps its diode voltage, so an
external bias source may stay on.

modulator_wake holds EN low for the first 104 clock periods, reads the supply
and reference current (VDD, VREFP, VREFN and VCM, magnitudes added) from the
transient after 20 µs, then raises EN and counts the wake-up in clock cycles.
The wake-up is the first cycle from which both integrator outputs stay within
the design's -6 dBFS peak of 0.88 V and every later window of 64 cycles has a
mean within 0.75 ± 0.02 at +0.4 V. The rows idle_current (tt, at most 1 µA),
idle_current_hot (ff_hot, at most 10 µA) and wake_cycles (tt, at most 64) of
section 4 hold these figures. A window mean admits a few wrong decisions, so
the count says when the loop is back in range, not when every bit is right.
While EN is low the decimator reads -32768. The first word loaded
64 + 3 x 128 = 448 periods (87.5 µs) or more after EN rises is clean. rst_n,
not EN, sets the word phase, so that word arrives 448 to 575 periods (87.5 to
112.3 µs) after EN rises.

6. Capacitance sizing
---------------------

``make sizing`` derives every R and C from the loop coefficients and the noise
budget, and prints the same design with the budget split evenly between the
stages under the same limits. The table below is its output.

=========  ===============  ==============
Device     Noise-weighted   Uniform budget
=========  ===============  ==============
Rin, Rd1   359.4 kΩ         180.6 kΩ
R21        355.6 kΩ         355.6 kΩ
Rd2        684.3 kΩ         684.3 kΩ
Rz         62.5 kΩ          62.5 kΩ
C1         2.246 pF         4.470 pF
C2         1.800 pF         1.800 pF
Total      8.09 pF          12.54 pF
=========  ===============  ==============

The noise-weighted design needs 35.5 % less integrating capacitance, and all
of the saving is in the first stage. The second stage's capacitor is not set
by its noise weight. Its resistors sit at the line-delay bound of res_high_po
(684 kΩ at 0.35 µm width, where RC/6 reaches 2 % of the period at ss_hot), and
C2 follows from the loop coefficient and that resistance. Its noise share would
allow a capacitor about 195 times smaller. A resistor T-network or a current
divider in the second stage would let its weight act.

7. Behavioural model
--------------------

7.1 Equations
~~~~~~~~~~~~~

The SNDR, SFDR and swing rows are held by a Python model of the loop
(``telemetry/model.py``), because a 65,536-period transistor record takes
several CPU hours. The model steps both integrators in state space between DAC
edges with fourth-order Runge-Kutta, at a step set by the fastest eigenvalue of
the linearised loop (about 126 steps a period at tt). Every quantity is
differential, with e at an OTA's inputs and v at its outputs.

::

   (C1 + Cp1) de1/dt = (u - e1)/(Rin + Rs) + (vd1 - e1)/Rd1 - C1 dv1/dt
   Cp2 de2/dt        = (v1 - e2)/R21 + (vd2 - e2)/Rd2 - ib,   ib = (e2 + v2 - q)/Rz,   C2 dq/dt = ib
   Cc dm/dt          = I(e + en) - I(F^-1(m))
   dv/dt             = p2 (m - v) + (p2/z) dm/dt

Each OTA is its first stage's output current I(e), measured with the
first-stage outputs held, into an effective Miller capacitance Cc = gm/(2 pi
GBW). Its node m settles where the measured DC transfer v = F(e) puts it, so
the falling gain near the rails compresses and clips the integrator, and I(e)
saturating at the tail current slews it. I(e) and the inverse of F are
monotone cubics through the measured points, so the table's step adds no
distortion, m stops at the ends of the measured output range, and the model
stops with an error once e leaves its measured table. The second pole p2 and, for OTA2, the
left half-plane zero z of its Miller branch follow a fit of the open-loop gain.
The comparator decides on v2 at the rising edge against its offset and
hysteresis, and both DACs move after the measured clock-to-DAC delay for the
comparator's input amplitude. Every first-DAC transition adds the measured
transition charge. Every resistor line of n res_high_po units conducts as
1/(1 + vc1 |x| + vc2 x² + vc3 |x|³) of its nominal, where x is the voltage
across it divided by 2n (half the differential voltage, shared by the units)
and vc1 to vc3 are the body coefficients of the kit's reference model, which
the simulator's models lack. The thermal noise of every resistor and each
OTA's input noise, shaped to its .noise spectrum, are held for one period at a
time from seeded generators. With every error switched off the model reproduces the
ideal loop's bitstream bit for bit (``tests/test_model.py``).

7.2 Parameters
~~~~~~~~~~~~~~

``modulator_model`` measures every parameter itself at its corner, on the
extracted leaves, before it runs. The unit counts of each resistor line are
read from the same netlist. Its blocks are listed below.

==========================  ====================================================  =========================
Parameter                   Block simulation                                      Code
==========================  ====================================================  =========================
R, C, Cp, DAC line delay    AC of each integrator, three excitations              ``telemetry/amplifier.py``
I(e), tail current          DC sweep of e with the first-stage outputs held       ``telemetry/amplifier.py``
F(e), half-gain level       DC transfer, next stage as load                       ``telemetry/amplifier.py``
GBW, p2, z                  open-loop AC gain with the integrator's own loads     ``telemetry/amplifier.py``
en(f)                       .noise, resistors' thermal part removed               ``telemetry/amplifier.py``
Offset, hysteresis          successive approximation, seeded mismatch sample 1    ``telemetry/comparator.py``
Delay against amplitude     input steps from 1 uV to 100 mV                       ``telemetry/comparator.py``
DAC levels                  settled DAC outputs into integrator_first and Rd2     ``telemetry/comparator.py``
Transition charge           forced decisions into integrator_first (V10 bench)    ``telemetry/transition.py``
==========================  ====================================================  =========================

.. model: begin

The parameters that ``modulator_model`` measured in the sign-off run at commit 1094336 are listed below, one column a corner, as it prints them. Rin carries the bench source's 1 kΩ. Noise densities are referred to the OTA's input (e).

===================================  =======  =======  =======  =======  =======
Parameter                            tt       ss_cold  ss_hot   ff_hot   ff_cold
===================================  =======  =======  =======  =======  =======
Rin + source (kΩ)                    367.1    392.9    428.6    343.6    315.0
Rd1 (kΩ)                             366.1    391.9    427.6    342.6    314.0
C1 (pF)                              2.355    2.654    2.654    2.076    2.076
Summing node, first (fF)             633      694      619      586      645
Rd1 line delay (ps)                  2246     2597     2833     1943     1781
OTA1 gm (uS)                         276.6    311.6    232.0    239.3    322.8
OTA1 first-stage current limit (uA)  30.0     28.9     30.1     31.0     30.0
OTA1 GBW (MHz)                       16.8     17.1     12.4     17.6     22.5
OTA1 second pole (MHz)               20.3     37.0     14.7     12.9     28.7
OTA1 DC gain (dB)                    71.8     71.7     71.6     71.2     72.2
OTA1 half-gain level (V)             1.49     1.39     1.31     1.49     1.55
OTA1 noise at 1 kHz (nV/sqrt(Hz))    48.2     43.3     55.9     54.8     42.3
R21 (kΩ)                             355.8    381.0    415.3    332.7    305.2
Rd2 (kΩ)                             684.2    732.6    798.6    639.9    587.0
Rz (kΩ)                              62.9     67.3     73.4     58.9     54.0
C2 (pF)                              1.889    2.130    2.130    1.664    1.664
Summing node, second (fF)            148      151      148      145      149
Rd2 line delay (ps)                  13138    14702    15979    11753    10800
OTA2 gm (uS)                         272.5    295.6    226.4    241.1    315.2
OTA2 first-stage current limit (uA)  30.7     29.2     30.7     32.5     30.9
OTA2 GBW (MHz)                       42.5     41.4     31.5     43.6     55.7
OTA2 Miller zero (MHz)               31.9     28.3     26.4     inf      38.4
OTA2 second pole (MHz)               52.2     78.9     46.9     796.1    58.1
OTA2 DC gain (dB)                    62.6     62.7     62.0     57.8     62.9
OTA2 half-gain level (V)             1.35     1.25     1.13     1.40     1.51
OTA2 noise at 1 kHz (nV/sqrt(Hz))    135.0    123.4    162.3    155.5    117.0
Comparator offset, sample 1 (mV)     6.30     6.04     6.75     6.57     6.03
Clock to DAC edge at 1 mV (ns)       98.78    99.20    99.00    98.53    98.57
DAC1 level (V)                       ±0.7978  ±0.7973  ±0.7977  ±0.7979  ±0.7977
DAC2 level (V)                       ±0.7986  ±0.7984  ±0.7986  ±0.7987  ±0.7986
Transition charge (ps)               6.21     9.32     11.93    7.53     4.93
HD3 of the resistors alone (dBc)     -84.0    -84.7    -84.8    -91.3    -89.4
HD3 with linear resistors (dBc)      -89.7    -87.8    -83.8    -89.4    -90.0
===================================  =======  =======  =======  =======  =======

The records of the same run are listed below. The SNDR and SFDR rows take the worst seeded record, and the peaks are the largest of all four records.

=======  =========  =========  =========  ==========  ==========  ================
Corner   SNDR (dB)  SFDR (dB)  SQNR (dB)  Peak 1 (V)  Peak 2 (V)  Swing margin (%)
=======  =========  =========  =========  ==========  ==========  ================
tt       78.38      83.09      81.86      0.445       0.360       70.0
ss_cold  77.49      83.59      78.71      0.387       0.309       72.2
ss_hot   76.28      86.47      80.87      0.372       0.291       71.7
ff_hot   78.32      89.26      81.59      0.608       0.509       59.1
ff_cold  77.08      84.97      77.37      0.667       0.576       56.9
=======  =========  =========  =========  ==========  ==========  ================

.. model: end

The line delays are those of the extracted resistor units with their wiring
into the summing nodes. The model measures the transition charge with 2 ns
steps at reltol 1e-4 to keep its CPU time down, where the transition bench
runs 1 ns steps at 1e-5.

7.3 Results
~~~~~~~~~~~

Each corner runs three records of 65,536 periods with noise from seeds 1, 2
and 3 and one without noise, each after 1,024 periods of settling, with a
-6 dBFS tone on bin 64 (5.000 kHz). Their figures are given with the
parameters in section 7.2.

The spectrum of the tt record with seed 1 is shown below (4-term
Blackman-Harris window, 0 dBFS for a full-scale sine of the bitstream).

.. image:: model_spectrum_tt.png

The picture, like those of sections 4 and 5.1, was drawn by ``doc/plots.py``
from the sign-off run of section 4.

``model_agreement`` runs the transistor modulator at +0.4 V and -0.4 V for
320 periods from a supply ramp, and the model, without noise, from the
transistor run's states just before rising edge 64. The model_agreement row
compares their means over the same 256 decisions, and the state_agreement row
the first integrator's output 32 periods after that start (section 4).

At the ends of the clock's duty range the model holds every row at ff_cold,
ff_hot and ss_cold with low RC (``make crossings``, commit 99b700b, before the
other leaves were drawn, ``doc/crossings_model.rst``), and at ss_hot with every
leaf extracted (``doc/crossings_model_extracted.rst``), where 55 % duty gives
76.1 dB SNDR and 82.1 dB SFDR.

7.4 Validation against transistor tone runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-validation`` runs the whole transistor modulator with a -6 dBFS
tone on bin 9 of 8,192 periods after 256 of settling (noise-free, as every
ngspice transient is), and the model over the same periods with its noise off.
The table below is copied from ``doc/model_validation.rst`` (transistor runs at
commit d5f6271, model runs at commit 01f09cd, the same circuit, with only
integrator_first drawn). It has not been run again with every leaf drawn.

=======  ==========  ======  ======  =======  =======
Corner   Source      SNDR    SFDR    HD2      HD3
                     (dB)    (dB)    (dBc)    (dBc)
=======  ==========  ======  ======  =======  =======
tt       transistor  81.5    84.5    -88.0    -83.2
tt       model       83.6    87.0    -96.9    -83.9
ss_cold  transistor  83.6    88.7    -87.1    -86.4
ss_cold  model       80.9    85.7    -88.0    -82.2
=======  ==========  ======  ======  =======  =======

The third harmonic agrees within 0.7 dB at tt, and at ss_cold the model's is
4.2 dB higher. The second harmonic agrees within 1 dB at ss_cold, but at tt
the transistors' is 8.9 dB higher than the model's, so some even-order error
at tt is not in the model. It has not been traced. One candidate is the
comparator's dependence on the time step at the transistor runs' reltol of
1e-3 (section 10). The model is the more pessimistic of the two at ss_cold and
the less at tt, by 2 to 3 dB in SNDR and SFDR. Single records of this length
also differ by up to 3 dB in SNDR from one input level to the next (design
review, V5), so the table compares one record of each.

8. Sinc3 decimator
------------------

``rtl/sinc3_decimator.sv`` is a third-order CIC filter that decimates the
bitstream by 128. Its registers are 22 bits wide (1 + 3 log2 128), because
the sum S of the sinc3 weights over the 0 and 1 bits lies in 0 to 2^21 and
every register may wrap modulo 2^22. The word is (S - 2^20 + 16) >> 5, which
is round((2 m - 1) 32768) for a stream mean m, in two's complement. All ones
gives 32768, which is held at 32767. Its ports are listed below.

==========  =========  ===========================================================
Port        Direction  Function
==========  =========  ===========================================================
clk         input      5.12 MHz, DOUT sampled on the rising edge
rst_n       input      reset, asserted asynchronously, released by a two-stage synchroniser
bit_in      input      bitstream (DOUT)
data[15:0]  output     word, two's complement, 40 kS/s
valid       output     high for one clock in 128, with each new word
==========  =========  ===========================================================

DOUT changes within a few nanoseconds of the falling clock edge, so at 55 %
duty it is stable for more than 84 ns before the rising edge that samples it.
The block leaves reset on the third rising edge after rst_n rises. A word
loaded on edge e weighs the bits sampled up to edge e - 3, and its first two
words after reset hold the filter's fill. The port is declared unsigned in
the RTL, because OpenSTA's Verilog reader refuses a signed port in the
synthesised netlist. The figures below come from the three command benches of
``signoff/modulator.toml``.

================================================  =======  =========
Figure                                            Limit    Value
================================================  =======  =========
Words compared with the reference model           >= 256   270
Words that differ from the reference model        <= 0     0
Output bits unknown after reset, six words        <= 0     0
Worst setup or hold slack, ss_100C_1v60, 5 %      >= 0     1.08 ns
Worst setup or hold slack, ff_n40C_1v95, 5 %      >= 0     0.16 ns
Detailed-routing violations                       <= 0     0
Cells (158 flip-flops, 194 repair buffers)                 1,473
Cell area / die area                                       12,996 / 26,047 µm²
================================================  =======  =========

The testbench compares every word after reset with a direct sum of the last
382 bits under the sinc3 weights, for a model bitstream of the -6 dBFS tone,
+0.4 V and -0.4 V DC from the ideal loop, and all ones, all zeros and an
alternating pattern after a reset in mid-word. The reset test starts with
rst_n and bit_in unknown. The flow repairs hold with a margin of 0.2 ns,
because 0.1 ns left only 0.06 ns at the fast corner. The flow is the stock
OpenROAD flow on sky130hd with both Liberty corners (``flow/config.mk``).

9. Layout
---------

integrator_first measures 196.5 x 123.8 µm (24,322 µm²). The OTA1 input pair,
the output stage and the two load mirrors are interdigitated with dummies
inside tap rings. The CMFB loads MLC1 and MLC2 sit in two separate rows, each
beside one CMFB device, and are not interdigitated. Rin± and Rd1± are eight
45 µm units each in one common-centroid row with end dummies, and C1± is four
MIM columns in ABBA order between dummy columns. The nets that the stability bench breaks are labelled.

integrator_second has OTA2 drawn as OTA1. R21± and Rd2± are chains of 13 and
25 units of 26.54 µm in common-centroid rows with end dummies, and the
schematic holds the same chains, so every unit's heads are simulated. Rz± is
one 61.83 µm unit a side, not a multiple of that unit. C2± is four MIM
columns of 4, 4, 3 and 3 units between dummy columns.

The comparator's two halves are mirror images about its centre line. Each net
and its partner (P1 and P2, OP and OM, SQ and SQB, SA and SAB, Q and QB) run on
mirrored metal3 columns of one track level, only the cross-coupled nets cross
the centre, and OP, OM, SQ and SQB sit between supply shields. Their extracted
wiring agrees within 0.02 fF on P1 and P2 and on OP and OM, because a
difference of about 1 fF already gave the latch several millivolts of offset.
The tail device is split into two mirrored halves, and the clock buffer sits in
its own tap ring on the far side from the input quad.

The feedback DAC's switch pairs and drivers are mirrored about one centre
line, with gate tracks of equal length from each of the four gated drivers.
VREFP and VREFN have a strap on each side, under 15 Ω. The bias block draws
MREF, MOUT1 and MOUT2 as two units each, crossed over two rows with a dummy at
each row end, and its power-down switches above them.

.. areas: begin

The area of each drawn leaf, as its own sign-off at commit 1094336 reports it, is listed below.

=================  ===========
Leaf               Area (µm²)
=================  ===========
bias               1,309
comparator         4,071
feedback_dac       1,906
integrator_first   24,322
integrator_second  24,424
=================  ===========

.. areas: end

.. image:: layout_integrator_first.png

.. image:: layout_integrator_second.png

.. image:: layout_comparator.png

.. image:: layout_feedback_dac.png

.. image:: layout_bias.png

10. Open items and limitations
------------------------------

Every binding row of the specification is met at every corner (section 4)
with every analog leaf drawn and extracted. ``signoff/pending`` lists the
planted fault that is not caught, and what is not done yet and the limits of
what was run are listed below.

- The sizing code derives each resistor as one device and C1 without the MIM
  fringe, so the drawn first integrator's RC sits 6.8 % above the sized value
  (1.406 of design at ss_hot). The loop tolerates it
  (``doc/loop_extracted.rst``), but the sizing does not count it yet.
- integrator_second's Rz± is one 61.83 µm unit a side, not a multiple of the
  26.54 µm unit of R21 and Rd2, so its heads are not matched to theirs.
- The model validation does not yet print the ideal loop's figures on the
  same 8,192-period record beside each row; that needs the 2.5 CPU-hour tone
  runs again.
- The print-step record (``doc/deck_step.rst``) lacks mismatch samples 1 to 4
  at 0.5 ns, whose runs passed their 30-minute limit on a shared machine.
- CI took 253 CPU-minutes at commit 1094336 against 269 at beeed31 on the same
  machine (94 %), against a target of 60 % (README, section 2.1).

- The top level that joins the leaves is hand-written SPICE with estimated
  wire loads. The macro that places the leaves is not drawn, so no figure
  includes the wiring between leaves.
- The 320-period deck prints at 5 ns. It keeps the bitstream mean and the
  power of the same deck at 0.5 ns, but not its stream or its integrator
  peaks (``doc/deck_step.rst``), and four of the six mismatch samples at
  0.5 ns passed their time limit, so the comparison holds two of them.
- The transistor runs of the whole modulator (``modulator_dc``,
  ``modulator_wake``, ``model_agreement`` and the tone runs) use the
  project's reltol of 1e-3. At that tolerance the comparator's threshold
  search showed about 9 mV of numerical hysteresis with 0.5 ns steps, so the
  comparator's characterisation runs at 1e-4 and the transition bench at
  1e-5.
- The transistor tone runs of ``doc/tone_runs.rst`` and the model validation
  of ``doc/model_validation.rst`` were made before the second integrator, the
  comparator, the DAC and the bias block were drawn, and have not been run
  again.
- Magic extracts every leaf with its capacitance only, so the wiring's
  resistance is not in any extracted figure.
- The comparator's offset in the model is that of one fixed mismatch sample
  (sample 1), and the model's OTAs are nominal. The mean at +0.4 V over
  mismatch is a transistor row of its own.
- The model takes the body voltage coefficients of res_high_po and leaves out
  those of its heads.
- Thermal noise in ngspice's transient is absent, so noise figures are .noise
  estimates of the first integrator and the model's seeded noise.
- The drawn comparator's clock-to-Q delay at 1 mV is about 1.8 times its
  schematic's, mostly from the clock wiring between the buffer and the
  StrongARM. The model measures it at every corner, so the loop's excess delay
  includes it.
