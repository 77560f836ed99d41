.. ----------------------------------------------------------------------------
.. model.rst   failures met on the behavioural model and its benches
.. ----------------------------------------------------------------------------

Failures of the behavioural model
=================================

Each note gives what failed, the cause and the fix. The figures come from
single-corner runs of ``modulator_model`` and its block characterisations
while the model was built.

1. Second OTA with no two-pole gain
-----------------------------------

The first characterisation fitted each OTA's open-loop gain as
A0 / ((1 + s/p1)(1 + s/p2)) through its unity-gain point. For OTA2 no such fit
exists. Its nulling resistor (about 5 kOhm) is above 1/gm2, so the Miller
branch has a zero in the left half-plane near 44 MHz, the gain flattens near
1 between 50 and 180 MHz and crosses unity at 160 MHz with only 73° of lag. A
fit forced through that point at ss_cold missed the gain by 700 % at 3 MHz. The fit is
now gbw / s (1 + s/z) / (1 + s/p2) with a first pole from the DC gain, taken
up to three times the frequency where the gain is 2, and the model's OTA
carries the zero as a lead term (``telemetry/amplifier.py``, ``lead_lag``).
It fits OTA2 within 3.4 % at tt.

2. Gain-bandwidth not readable at ff_hot
----------------------------------------

The gain-bandwidth was first read where the gain lies between 30 and a
thirtieth of its DC value. OTA2's DC gain is 795 at ff_hot, so that window was
empty and the bench failed. The window is now 5 to a tenth of the DC gain.

3. Resistor noise 3 dB low
--------------------------

The model drew each resistor's thermal noise as 4kTR on the differential
input, where the circuit has one resistor of R on each side, so the
differential noise is that of 2R. The model's in-band resistor noise at tt was
15.9 uVrms against 22.6 uVrms in .noise. Each noise row now takes twice the
per-side resistance, and ``tests/test_model.py`` holds a row's variance to
the pair's.

4. Step count from a pole estimate
----------------------------------

The Runge-Kutta step was first set from the largest of each OTA's poles scaled
by its lead, which asked for 536 steps a period at tt and about 16 s a record. The
step now comes from the largest eigenvalue of the loop linearised at rest
(6.4e8 per second at tt), which gives 126 steps and 4 s a record with the
same figures.

5. Comparator hysteresis at the project's reltol
------------------------------------------------

When the comparator's threshold search was first run at reltol 1e-3, the
StrongARM's decision followed the time step. With 0.5 ns steps its thresholds
after a 0 and after a 1 lay about 9 mV apart, and with 2 ns steps a 50 mV
input no longer flipped the latch. At 1e-4 the hysteresis is
below 0.3 uV. The comparator's characterisation runs at 1e-4. The modulator's
own transients (``modulator_dc``, the tone runs) stay at the project's 1e-3,
which the datasheet lists as a limitation.

6. DC transfer slow in the kit's compatibility mode
--------------------------------------------------

Under signoff ngspice runs in the kit's hsa compatibility mode, where every
point of the OTA's DC transfer sweep starts gmin stepping (364 times in 361
points, against 9 without the mode), and the sweep at 10 mV steps took 60 CPU
seconds of the 64 of the whole OTA1 deck. Tighter or looser tolerances and
finer steps did not change that, and with gmin stepping switched off it falls
back to source stepping. The step is now 30 mV, which gives the same DC gain
and half-gain level within 0.05 % at tt and takes about 21 s. The cause inside the
solver is not traced.
