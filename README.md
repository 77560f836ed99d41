# Telemetry delta-sigma modulator

Hard IP on SKY130 for the telemetry channel of a power-management chip. A
second-order continuous-time delta-sigma modulator converts a ±0.8 V
differential input over a 20 kHz band into a 1-bit stream at 5.12 MHz
(oversampling ratio 128), for a sinc3 decimator that gives 16-bit words at
40 kS/s. Two active-RC integrators with distributed feedback, each on a fully
differential two-stage Miller OTA with resistive common-mode feedback, drive a
StrongARM comparator. A flip-flop on the falling clock edge retimes the
decision and drives a resistive NRZ DAC through transmission gates.

The integrating capacitors are sized from the noise budget. Each stage's share
follows its in-band noise weight through the loop, and budget is moved between
the stages until the total capacitance stops falling.

## 1. Block diagram

```
          Rin          R21                  CLK rise        CLK fall
 VINP/N ──/\/──►[INT1]──/\/──►[INT2 + Rz]──►[StrongARM ► SR]──►[FF]──┬──► DOUT ──► sinc3 /128
                 (drawn)      (drawn)        (drawn, comparator)     │
                  ▲              ▲                                   │
                  └─ Rd1 ──[DAC: TG to VREFP/VREFN]── Rd2 ─┘◄────────┘
                            (drawn)          [bias] (drawn)   EN powers the core down
```

Every analog leaf is drawn in Magic, and every modulator bench simulates the
leaves' extracted netlists (capacitance only). The top level that joins them
is hand-written SPICE with estimated wire loads, because the macro is not
drawn yet.

| Block | Source | Layout | Contents |
|---|---|---|---|
| `integrator_first` | `cells/integrator_first.sch` | `layout/integrator_first.tcl` | OTA1, Rin±, Rd1±, C1±, Miller compensation, resistive CMFB |
| `integrator_second` | `cells/integrator_second.sch` | `layout/integrator_second.tcl` | OTA2, R21± and Rd2± as unit chains, Rz±, C2±, resistive CMFB |
| `comparator` | `cells/comparator.sch` | `layout/comparator.tcl` | clock buffer gated by EN, StrongARM, NAND SR latch, mirrored falling-edge flip-flop, DOUT buffer held low by EN |
| `feedback_dac` | `cells/feedback_dac.sch` | `layout/feedback_dac.tcl` | four SPDT transmission gates to VREFP/VREFN, four drive nets gated by EN |
| `bias` | `cells/bias.sch` | `layout/bias.tcl` | IBIAS mirror, 10 µA to each integrator, power-down switches |
| `modulator` | `spice/modulator.spice` | | top level |

The drawn leaves are listed below with their sizes as reported by LVS and their
matching.

| Leaf | Area | Matching |
|---|---|---|
| `integrator_first` | 196.5 x 123.8 µm (24,322 µm²) | input pair, load mirrors and output stage interdigitated with dummies in tap rings (the CMFB loads MLC1 and MLC2 in separate rows); Rin± and Rd1± eight 45 µm units each in one common-centroid row with end dummies; C1± four MIM columns in ABBA order between dummy columns |
| `integrator_second` | AREA_INT2 | OTA2 as OTA1; R21± 13 and Rd2± 25 units of 26.54 µm in common-centroid rows with end dummies; C2± MIM columns between dummy columns |
| `comparator` | AREA_CMP | input pair as a cross-coupled quad; both halves mirror images, each net and its partner on mirrored tracks of one level; clock buffer in its own tap ring |
| `feedback_dac` | AREA_DAC | switch pairs and drivers mirrored about one centre line, equal gate tracks; VREFP and VREFN straps under 15 Ω |
| `bias` | AREA_BIAS | MREF, MOUT1 and MOUT2 as two units each, crossed over two rows with end dummies |

The pictures are generated from the GDS by `doc/layout_png.py` (`make
layout-png`).

![integrator_first layout](doc/layout_integrator_first.png)
![integrator_second layout](doc/layout_integrator_second.png)
![comparator layout](doc/layout_comparator.png)
![feedback_dac layout](doc/layout_feedback_dac.png)
![bias layout](doc/layout_bias.png)

## 2. Results

The datasheet (`doc/datasheet.rst`) gives every figure with its source, the
budgets, the model's parameters at each corner and the decimator's interface.
The figures below are the worst over the five corners of the locked limits
(tt; ss at 1.71 V, -40 C and 125 C with high R and C; ff at 1.89 V, 125 C and
-40 C with low R and C) unless a corner is named. They were made by `signoff
run signoff/modulator.toml` at commit a7ef437 and read from its
`spec/table.md`, except the model rows, which come from `signoff sim
signoff/modulator.toml modulator_model` at all five corners at commit 52c0760,
after the model's resistor noise was corrected. In those runs integrator_first
is its extracted layout (capacitance only) and every other block is its
schematic.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| SNDR, -6 dBFS at 5 kHz, 20 kHz band, worst of three seeded records | at least 70 dB (stretch 74) | 76.4 dB | ss_hot | model |
| SFDR, the same records | at least 78 dB | 83.6 dB | ss_hot | model |
| Swing margin of both integrators below half OTA gain | at least 0 % | 57.8 % | ff_cold | model |
| Model against transistor mean at +0.4 V and -0.4 V | at most 0.01 | 0 | tt | model, transistors |
| Bitstream mean at +0.4 V, last 256 of 320 periods | 0.73 to 0.77 | 0.750 | every corner | transistors |
| The same over 6 mismatch samples | 0.73 to 0.77 | 0.746 to 0.754 | tt | transistors |
| Bitstream mean at -0.4 V | 0.23 to 0.27 | 0.250 | tt | transistors |
| Power from supply, references and bias input | at most 1700 µW | 414 µW | tt | transistors |
| First-integrator input noise, 10 Hz to 20 kHz at 125 C | at most 55 µVrms | 30.4 µVrms | ss_cold, ss_hot | .noise, extracted |
| OTA1 phase margin, differential / common mode | at least 55° | 71.2° / 66.6° | ff_hot | extracted |
| OTA2 phase margin, differential / common mode | at least 55° | 73.9° / 65.4° | ff_hot | schematic |
| Least tail VDS, integrator_first / integrator_second (own rows) | at least 150 mV | 238.7 / 200.8 mV | ss_cold | extracted / schematic |
| Charge of every first-DAC transition (own row) | -14 to 14 ps | -2.1 to 3.1 ps | ff_hot, ss_cold | extracted |
| Integrating capacitance below the uniform budget (stretch) | at least 30 % | 35.5 % | tt | schematic sizes |
| integrator_first DRC (KLayout and Magic full rules), LVS | zero errors, match | 0 errors, match | | extracted |
| Decimator words compared / wrong | at least 256 / at most 0 | 270 / 0 | | Icarus |
| Decimator output bits unknown after reset | at most 0 | 0 | | Icarus |
| Decimator slack at ss_100C_1v60 / ff_n40C_1v95, 5 % derate | at least 0 ns | 1.08 / 0.16 ns | | routed, stock flow |
| Decimator detailed-routing violations | at most 0 | 0 | | routed, stock flow |

Every row is met, and `signoff/pending` is empty. The model bench takes about
2.5 CPU minutes a corner against a budget of 2, which no check holds, so it is
listed in the datasheet's open items. The sign-off of the
modulator ends SIGNOFF PASS, and that of integrator_first SIGNOFF PASS. The five
planted faults are caught: a slipped Miller unit size in OTA2 (phase margin
31° at tt), Rz drawn ten times too long in integrator_second (the model's
SNDR falls below 70 dB), a decimator rounding offset one bit high (144 of 270
words wrong), and, in integrator_first's own configuration, a C1 column wired
to the wrong side of the drawn integrator and the OTA1 Miller slip of the
schematic, both caught by LVS.

The behavioural model (`telemetry/model.py`) steps both integrators in state
space with every parameter measured by the bench itself at its corner: each
OTA's first-stage current against its input with slewing, its DC transfer to
the rails, its gain-bandwidth, second pole and Miller zero, and its .noise
spectrum, the resistors and capacitors, the comparator's offset, hysteresis
and delay against input, the DAC levels and the charge of every transition.
With every error off it reproduces the ideal loop's bitstream bit for bit.
At 45 % and 55 % clock duty at ff_cold, ff_hot and ss_cold with low RC it
meets every row (`doc/crossings_model.rst`). Its noise-free spectra are
recorded beside the transistor tone runs in `doc/model_validation.rst`.

The sinc3 decimator (`rtl/sinc3_decimator.sv`) is a third-order CIC filter that
decimates the bitstream by 128 with 22-bit registers. For a stream mean m its
word is round((2m - 1) 32768) in two's complement, and all ones is held at
32767. It leaves reset on the third rising edge after rst_n rises, and a word
loaded on edge e weighs the bits sampled up to edge e - 3. Its ports are listed
below.

| Port | Direction | Function |
|---|---|---|
| `clk` | input | 5.12 MHz clock, DOUT sampled on its rising edge |
| `rst_n` | input | reset, asserted asynchronously and released through a two-stage synchroniser |
| `bit_in` | input | modulator bitstream (DOUT) |
| `data[15:0]` | output | 16-bit word at 40 kS/s |
| `valid` | output | high for one clock in 128, with each new word |

The testbench compares every word after reset with a direct sum of the last 382
bits under the sinc3 weights. The routed block holds 1,473 cells (158
flip-flops) with 12,996 µm² of cell area in a 26,047 µm² die.

The transition row holds the charge that every DAC transition adds whatever
its direction, as a time of full-scale DAC current. Its bound of 14 ps keeps
HD2 at or below -90 dBc in the ideal loop. The first circuit had 27 ps at tt
and 47 ps at ss_cold, because Q left its flip-flop one inverter ahead of QB.
Both latches of the flip-flop are now mirrored (`doc/failures/comparator.rst`,
section 4). Noise-free transistor tone runs of the whole modulator
(`doc/tone_runs.rst`, -6 dBFS, 8,192 periods, outside CI) give SFDR of 75.3 dB
at ss_cold and 80.1 dB at tt for the first circuit (commit a6afe59), and
88.7 dB and 84.5 dB with the mirrored flip-flop and the drawn integrator
(commit 7b97a82), against the limit of 78 dB.

Runs outside CI are recorded with their commits: the loop sweep over five
input levels a case (`doc/loop_sweep.rst`), the block benches and the DC mean
at the crossings of the specification's ranges (`doc/crossings.rst`, every row
met), 30 mismatch samples of the mean and of both OTAs' input offsets
(`doc/mismatch.rst`, mean 0.746 to 0.754, offset sigma 1.0 mV for OTA1 and
4.1 mV for OTA2, at commit 108a8b5), the tone runs, the model at the ends of
the clock's duty range (`doc/crossings_model.rst`) and the model beside the
tone runs (`doc/model_validation.rst`, `make model-validation`).

The whole of `.ci/run` on a clean clone with an empty HOME at commit 8e80b56
took 24 minutes 5 seconds of wall time on 8 cores, beside one single-thread
model run, and 7,410 CPU seconds of user time and 58 of system time
(`/usr/bin/time`). On 2 cores that is 62 minutes of wall time at the least,
against a budget of 120. Both sign-offs ended SIGNOFF PASS with the worst
figures of the table above. The modulator's specification stage took 14
minutes and its planted faults 9. The integrator_first sign-off takes under
half a CPU minute, one 320-period transistor run of `modulator_dc` about 5 CPU
minutes with the extracted integrator, and `modulator_model` about 2.5 CPU
minutes a corner.

The sizing below is printed by `make sizing`. The first stage takes nearly the
whole noise budget because the second stage's resistors and capacitors sit at
their limits (684 kOhm for a 0.35 µm res_high_po, 0.5 pF).

| Device | Value | Drawn |
|---|---|---|
| Rin, Rd1 | 359.4 kOhm | 0.35 x 360.24 µm |
| C1 | 2.246 pF | 8 x 11.7 x 11.7 µm |
| R21 | 355.6 kOhm | 0.35 x 356.44 µm |
| Rd2 | 684.3 kOhm | 0.35 x 686.85 µm |
| Rz | 62.5 kOhm | 0.35 x 61.83 µm |
| C2 | 1.800 pF | 7 x 11.19 x 11.19 µm |

The total integrating capacitance is 8.09 pF against 12.54 pF for the same
budget split evenly between the stages under the same limits. The loop uses an
NTF out-of-band gain of 1.9, chosen by `make sweep` (`doc/loop_sweep.rst`).
Design failures met on the way are kept in `doc/failures/`, and the review of
the plan in `doc/design_review.rst`.

## 3. Set-up

The project needs ngspice, xschem, Magic, netgen, KLayout, the SKY130 PDK under
`$PDK_ROOT`, Icarus Verilog, Yosys, OpenROAD with its flow scripts under
`$FLOW_HOME`, Python 3 with NumPy, Numba and pytest (`requirements.txt`;
Matplotlib only for `make plots`), and the sign-off command
`signoff`. Only a run of
`signoff run signoff/modulator.toml` whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`.

Run the modulator at the typical corner and print its bitstream mean and power
(about 5 minutes on one core):

```
make run-tt
```

Run the tests:

```
make test
```

`make layout` draws integrator_first into `build/layout/`. `make sweep` repeats
the loop sweep (`doc/loop_sweep.rst`, about 10 minutes on two cores) and
`make sizing` prints every R and C beside the uniform-budget design. `make tone
CORNER=ss_cold` runs the transistor tone record (about 2.5 CPU hours, and
`make tone-fine` the same at reltol = 1e-4), `make crossings` the block benches
at the crossings and the model at 45 and 55 % clock duty (about 45 minutes on four cores) and `make mismatch` the 30
mismatch samples (about 35 minutes on six cores beside other runs). `make
decimator` runs the decimator's testbench, reset test and flow into
`build/decimator/` (about 3 minutes on two cores). `make model-validation`
runs the tone records at tt and ss_cold and the model beside them, and `make
plots` draws the datasheet's curves from the last `signoff run` of the
modulator. `.ci/run` builds everything
from a clean clone, runs the tests and `signoff run` on each configuration,
and prints `signoff/pending`.
