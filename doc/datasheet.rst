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
Quantisation, noise-free model record         21.1 uVrms        27.4 uVrms (ss_hot)    modulator_model, sqnr_db
All, worst of three seeded model records      30.4 uVrms        42.8 uVrms (ss_hot)    modulator_model, sndr_db
============================================  ================  =====================  ==============================

The input-referred noise density of integrator_first at tt and 27 C, from the
.noise run of ``modulator_model``'s characterisation in the same run, is
shown below. Flicker noise of the OTA1 pair sets the corner near 1 kHz, and
the thermal floor is the resistors'.

.. image:: noise_first_tt.png

The model's records take each resistor's noise at the corner's own
temperature, so at tt (27 C) they hold less thermal noise than the 125 C row
above. The worst model SNDR, 76.4 dB at ss_hot, is 6.4 dB above the
specification's limit of 70 dB and 2.4 dB above its stretch goal.

5.2 Power
~~~~~~~~~

The modulator draws 414 uW at tt against a limit of 1700 uW
(``modulator_dc``, commit a7ef437). The figure counts the supply, both
references, VCM and the bias input over the last 256 of 320 periods at
+0.4 V, read at the pins. The blocks' shares were not measured apart, and no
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
While EN is low the decimator reads -32768, and its first clean word comes
64 + 3 x 128 = 448 periods (87.5 µs) after EN rises.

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
saturating at the tail current slews it. The second pole p2 and, for OTA2, the
left half-plane zero z of its Miller branch follow a fit of the open-loop gain.
The comparator decides on v2 at the rising edge against its offset and
hysteresis, and both DACs move after the measured clock-to-DAC delay for the
comparator's input amplitude. Every first-DAC transition adds the measured
transition charge. The thermal noise of every resistor (res_high_po has no
voltage coefficient in the kit, so the resistors are linear) and each OTA's
input noise, shaped to its .noise spectrum, are held for one period at a time
from seeded generators. With every error switched off the model reproduces the
ideal loop's bitstream bit for bit (``tests/test_model.py``).

7.2 Parameters
~~~~~~~~~~~~~~

``modulator_model`` measures every parameter itself at its corner, on the
extracted integrator_first and the schematics of the other blocks, before it
runs. Its blocks are listed below.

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

The parameters that the model measured in the runs of section 4, equal in
both, are listed below, one column a corner, as ``modulator_model`` prints
them. Rin carries the bench source's 1 kΩ. Noise densities are referred to the
OTA's input (e).

===================================  ========  ========  ========  ========  ========
Parameter                            tt        ss_cold   ss_hot    ff_hot    ff_cold
===================================  ========  ========  ========  ========  ========
Rin + source (kΩ)                    367.1     392.9     428.6     343.6     315.0
Rd1 (kΩ)                             366.1     391.9     427.6     342.6     314.0
C1 (pF)                              2.355     2.654     2.654     2.076     2.076
Summing node, first (fF)             633       694       619       586       645
Rd1 line delay (ps)                  2246      2597      2833      1943      1781
OTA1 gm (uS)                         276.8     311.7     232.0     239.5     322.7
OTA1 first-stage current limit (uA)  30.0      28.9      30.1      31.1      30.0
OTA1 GBW (MHz)                       16.8      17.2      12.4      17.6      22.5
OTA1 second pole (MHz)               20.3      37.0      14.7      12.9      28.7
OTA1 DC gain (dB)                    71.8      71.7      71.6      71.2      72.2
OTA1 half-gain level (V)             1.49      1.39      1.31      1.49      1.55
OTA1 noise at 1 kHz (nV/sqrt(Hz))    48.2      43.3      55.9      54.8      42.3
R21 (kΩ)                             355.6     380.5     415.7     332.9     304.7
Rd2 (kΩ)                             684.3     732.2     800.0     640.7     586.4
Rz (kΩ)                              62.5      66.9      73.0      58.5      53.6
C2 (pF)                              1.800     2.041     2.041     1.576     1.576
Summing node, second (fF)            54.6      59.6      57.9      50.0      51.7
OTA2 gm (uS)                         296.3     320.9     242.9     261.6     346.2
OTA2 first-stage current limit (uA)  33.3      31.3      32.8      35.4      34.0
OTA2 GBW (MHz)                       47.8      46.6      34.8      46.6      63.3
OTA2 Miller zero (MHz)               44.0      33.6      34.4      51.6      56.9
OTA2 second pole (MHz)               136.6     179.9     110.6     89.3      168.5
OTA2 DC gain (dB)                    62.4      62.5      61.8      57.9      62.7
OTA2 half-gain level (V)             1.34      1.24      1.12      1.39      1.50
OTA2 noise at 1 kHz (nV/sqrt(Hz))    131.9     119.1     157.3     153.4     115.0
Comparator offset, sample 1 (mV)     -4.00     -3.14     -5.24     -4.82     -3.40
Comparator hysteresis (uV)           -0.4      12.6      7.0       0.0       0.3
Clock to DAC edge (ns)               98.39     98.69     98.53     98.21     98.27
DAC1 levels (V)                      ±0.7976   ±0.7971   ±0.7975   ±0.7978   ±0.7975
DAC2 levels (V)                      ±0.7985   ±0.7983   ±0.7985   ±0.7986   ±0.7985
Transition charge (ps)               2.60      2.79      2.08      -2.25     0.91
===================================  ========  ========  ========  ========  ========

The Rd1 line delay is that of the extracted resistor units with their wiring
into the summing node. The clock-to-DAC delay is flat within 1 ps from 1 uV to
100 mV of comparator input, so metastability does not reach the DAC edge. The
model measures the transition charge with 2 ns steps at reltol 1e-4 to keep
its CPU time down, where it read 2.60 ps at tt against 2.41 ps from the
transition bench's 0.2 ns steps at 1e-5.

7.3 Results
~~~~~~~~~~~

Each corner runs three records of 65,536 periods with noise from seeds 1, 2
and 3 and one without noise, each after 1,024 periods of settling, with a
-6 dBFS tone on bin 64 (5.000 kHz). The SNDR and SFDR rows take the worst
seeded record. The peaks are the largest of all four records. The run is that
of section 4 at commit 52c0760.

========  =========  =========  =========  =======  =======  ==========
Corner    SNDR (dB)  SFDR (dB)  SQNR (dB)  Peak 1   Peak 2   Swing
                                           (V)      (V)      margin (%)
========  =========  =========  =========  =======  =======  ==========
tt        79.37      87.90      82.53      0.445    0.357    70.1
ss_cold   78.46      88.77      81.42      0.387    0.310    72.2
ss_hot    76.40      83.59      80.27      0.372    0.293    71.7
ff_hot    78.96      87.08      82.22      0.590    0.492    60.3
ff_cold   78.45      85.66      80.93      0.653    0.565    57.8
========  =========  =========  =========  =======  =======  ==========

The spectrum of the tt record with seed 1 is shown below (4-term
Blackman-Harris window, 0 dBFS for a full-scale sine of the bitstream).

.. image:: model_spectrum_tt.png

In every record HD3 lies between -84 and -97 dBc and HD2 at or below
-89 dBc, each summed over the window's main lobe. No DAC edge fell past its
period in any record.

``model_agreement`` runs the transistor modulator at +0.4 V and -0.4 V for
320 periods from a supply ramp, and the model, without noise, from the
transistor run's states just before rising edge 64. Both give means of 0.750
and 0.250 over the same 256 decisions at tt, so the difference is 0 against
the limit of 0.01.

At the ends of the clock's duty range the model holds every row at ff_cold,
ff_hot and ss_cold with low RC (``make crossings``, commit 99b700b,
``doc/crossings_model.rst``). The worst case is 55 % duty at ss_cold with low
RC, with 75.6 dB SNDR, 81.9 dB SFDR and a swing margin of 36.9 %.

7.4 Validation against transistor tone runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-validation`` runs the whole transistor modulator with a -6 dBFS
tone on bin 9 of 8,192 periods after 256 of settling (noise-free, as every
ngspice transient is), and the model over the same periods with its noise off.
The table below is copied from ``doc/model_validation.rst`` (transistor runs at
commit d5f6271, model runs at commit 01f09cd, the same circuit).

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
each row end, and its power-down switches above them. The areas of every leaf
are given with the results in section 4.

.. image:: layout_integrator_first.png

.. image:: layout_integrator_second.png

.. image:: layout_comparator.png

.. image:: layout_feedback_dac.png

.. image:: layout_bias.png

10. Open items and limitations
------------------------------

Every binding row of the specification is met at every corner (section 4),
and ``signoff/pending`` is empty. The limits of what was run, and one budget
that no check holds, are listed below.

- The transistor runs of the whole modulator (``modulator_dc``,
  ``model_agreement`` and the tone runs) use the project's reltol of 1e-3.
  When the comparator's threshold search was run at that tolerance while it
  was built, the latch decision followed the time step, and the thresholds
  after a 0 and after a 1 lay about 9 mV apart with 0.5 ns steps, against less
  than 1 uV at 1e-4, where the comparator's characterisation now runs. The
  tone run at 1e-4 (``make tone-fine``) has not finished within the time given
  to it.
- At tt the transistor tone run's second harmonic is 8.9 dB above the
  model's (section 7.4), so one even-order error is not yet in the model.
- Magic extracts integrator_first with its capacitance only, so the wiring's
  resistance is not in any extracted figure.
- The comparator's offset in the model is that of one fixed mismatch sample
  (sample 1), and the model's OTAs are nominal. The mean at +0.4 V over
  mismatch is a transistor row of its own.
- The model treats a decision on an input below 1 uV, the smallest level of
  the comparator's delay curve, as taken on time. Down to 1 uV the
  clock-to-DAC delay stays within 1 ps of its value at 100 mV at every corner
  (section 7.2).
- Thermal noise in ngspice's transient is absent, so noise figures are .noise
  estimates of the first integrator and the model's seeded noise.
- ``modulator_model`` took 153 CPU-s at tt when run alone with the code of
  commit 01f09cd, against a budget of 120: about 35 s for both OTAs, 50 s for
  the comparator's three transients, 45 s for the transition charge and 20 s
  for the four records. The budget is not met. Each of the DC transfer's
  points needs gmin stepping in the kit's hsa compatibility mode, which took
  65 s of the OTA characterisation before its step was widened to 30 mV.
  Without that mode a point needs it about once in forty.
