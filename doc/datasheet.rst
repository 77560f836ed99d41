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

2. Block diagram and pins
-------------------------

The first integrator is drawn in Magic and every figure marked extracted comes
from its extracted netlist. The other analog blocks are simulated from their
schematics.

::

            Rin          R21                  CLK rise        CLK fall
   VINP/N ──/\/──►[INT1]──/\/──►[INT2 + Rz]──►[StrongARM ► SR]──►[FF]──┬──► DOUT ──► sinc3 /128 ──► data[15:0]
                    ▲              ▲                                   │
                    └─ Rd1 ──[DAC: TG to VREFP/VREFN]── Rd2 ─┘◄────────┘

The modulator's pins are listed below. Every figure of section 4 was made with
the bench sources named here.

=============  =========  =====================================================
Pin            Type       Function and bench source
=============  =========  =====================================================
VDD, VSS       supply     1.71 to 1.89 V, through 1 Ω
VINP, VINN     analog in  ±0.8 V differential full scale around 0.9 V, 1 kΩ per side
VREFP, VREFN   analog in  1.3 V and 0.5 V, 100 Ω each
VCM            analog in  0.9 V, reference of every common-mode loop, 100 Ω
IBIAS          analog in  10 µA into a diode-connected NMOS, 10 MΩ in parallel
CLK            input      5.12 MHz, 45 to 55 % duty, 1 ns edges through 100 Ω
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

@@SPECIFICATION@@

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

@@NOISE@@

5.2 Power
~~~~~~~~~

The power row counts the supply, both references, VCM and the bias input over
the last 256 of 320 periods at +0.4 V (``modulator_dc``, tt). The design
currents are 150 µA for integrator_first, 120 µA for integrator_second and
about 40 µA of average switching current in the comparator and DAC drivers.

@@POWER@@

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

@@PARAMETERS@@

7.3 Results
~~~~~~~~~~~

@@MODEL_RESULTS@@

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

@@DECIMATOR_TABLE@@

9. Layout
---------

integrator_first measures 196.5 x 123.8 µm (24,322 µm²). The OTA1 input pair,
load mirrors and output stage are interdigitated with dummies inside tap
rings. Rin± and Rd1± are eight 45 µm units each in one common-centroid row
with end dummies, and C1± is four MIM columns in ABBA order between dummy
columns. The nets that the stability bench breaks are labelled.

.. image:: layout_integrator_first.png

10. Open items and limitations
------------------------------

Every binding row of the specification is met at every corner (section 4),
and ``signoff/pending`` holds no row. The limits of what was run are listed
below.

- The transistor runs of the whole modulator (``modulator_dc``,
  ``model_agreement`` and the tone runs) use the project's reltol of 1e-3. At
  that tolerance the comparator's latch decision follows the time step, and
  its two switching thresholds lie about ±4.5 mV apart with 0.5 ns steps,
  against less than 1 uV at 1e-4, where the comparator bench runs. The tone
  run at 1e-4 (``make tone-fine``) has not finished within the time given to
  it.
- Magic extracts integrator_first with its capacitance only, so the wiring's
  resistance is not in any extracted figure.
- The comparator's offset in the model is that of one fixed mismatch sample
  (sample 1), and the model's OTAs are nominal. The mean at +0.4 V over
  mismatch is a transistor row of its own.
- The model treats a decision on an input below 1 uV, the smallest level of
  the comparator's delay curve, as taken on time. The latch resolved 1 uV
  within 1.8 ns at tt, ss_cold and ff_hot, against 96 ns to the falling edge
  (``python3 -m telemetry.comparator`` run at those corners at commit
  564bd9e).
- Thermal noise in ngspice's transient is absent, so noise figures are .noise
  estimates of the first integrator and the model's seeded noise.
@@CPU@@
