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

A pin EN (active high) powers the analog core down: the bias block cuts both
integrator currents, the comparator holds its StrongARM in reset and DOUT low,
and every switch of the feedback DAC opens.

## 1. Block diagram

```
          Rin          R21                  CLK rise        CLK fall
 VINP/N ──/\/──►[INT1]──/\/──►[INT2 + Rz]──►[StrongARM ► SR]──►[FF]──┬──► DOUT ──► sinc3 /128
                  ▲              ▲                                   │
                  └─ Rd1 ──[DAC: TG to VREFP/VREFN]── Rd2 ─┘◄────────┘
 IBIAS ──►[bias]──► IB1 to INT1, IB2 to INT2          EN ──► bias, comparator, DAC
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

The drawn leaves are listed below with their matching. Their areas, as each
leaf's own sign-off reports them, are in the datasheet's layout section.

| Leaf | Matching |
|---|---|
| `integrator_first` | input pair, load mirrors and output stage interdigitated with dummies in tap rings (the CMFB loads MLC1 and MLC2 in separate rows); Rin± and Rd1± eight 45 µm units each in one common-centroid row with end dummies; C1± four MIM columns in ABBA order between dummy columns |
| `integrator_second` | OTA2 as OTA1; R21± 13 and Rd2± 25 units of 26.54 µm in common-centroid rows with end dummies; C2± MIM columns between dummy columns |
| `comparator` | input pair as a cross-coupled quad; both halves mirror images, each net and its partner on mirrored tracks of one level; clock buffer in its own tap ring |
| `feedback_dac` | switch pairs and drivers mirrored about one centre line, equal gate tracks; VREFP and VREFN straps under 15 Ω |
| `bias` | MREF, MOUT1 and MOUT2 as two units each, crossed over two rows with end dummies |

The pictures are generated from the GDS by `doc/layout_png.py` (`make
layout-png`).

![integrator_first layout](doc/layout_integrator_first.png)
![integrator_second layout](doc/layout_integrator_second.png)
![comparator layout](doc/layout_comparator.png)
![feedback_dac layout](doc/layout_feedback_dac.png)
![bias layout](doc/layout_bias.png)

## 2. Results

The datasheet (`doc/datasheet.rst`) gives every figure with its source, the
budgets, the model's parameters and the decimator's interface. The table
below is written by `python3 -m telemetry.results` from the `spec/table.md`
and `spec/values.csv` of each configuration's sign-off in one clean-clone run
of `.ci/run`. Worst is the worst over the five corners of the locked limits
(tt; ss at 1.71 V, -40 C and 125 C with high R and C; ff at 1.89 V, 125 C and
-40 C with low R and C) unless the row names fewer. Netlist "configured" means
that every drawn leaf is its extracted layout (capacitance only), which is the
case for every modulator bench, and "layout" a leaf's own extraction.

<!-- results: begin -->

The figures below were made by `signoff run` on each configuration at commit 1094336, and written into this table by `python3 -m telemetry.results`.

| Configuration | Row | Limit | Worst | Unit | Where | Netlist | Status |
|---|---|---|---|---|---|---|---|
| bias | Settling of IB1 and IB2 to 1 % after EN rises | at most 350 | 306.42 | ns | ss_cold | layout | met |
| comparator | Worst time between the Q and QB crossings of one decision, into feedback_dac, 1 mV input | at most 158 | 137 | ps | ss_cold | layout | met |
| feedback_dac | Rise minus fall delay of the worst DAC output, from the Q edge | at least -300, at most 300 | -151.8 | ps | ss_cold | layout | met |
| integrator_first | First integrator input-referred noise, 10 Hz to 20 kHz, .noise estimate on the extracted layout | at most 55 | 30.372 | uVrms | ss_cold temp=125 | layout | met |
| integrator_second | Second OTA differential-mode loop phase margin, in its integrator with comparator load, extracted layout | at least 55 | 58.32 | deg | ff_hot | layout | met |
| modulator | Bitstream mean at +0.4 V DC, last 256 of 320 cycles (transistors) | at least 0.73, at most 0.77 | 0.75 |  | tt vin=0.4 | configured | met |
| modulator | Bitstream mean at +0.4 V DC over mismatch samples (transistors) | at least 0.73, at most 0.77 | 0.74609 |  | tt vin=0.4 sample 4 | configured | met |
| modulator | Bitstream mean at -0.4 V DC, last 256 of 320 cycles (transistors) | at least 0.23, at most 0.27 | 0.25 |  | tt vin=-0.4 | configured | met |
| modulator | Power drawn from the supply, references and bias input (transistors) | at most 1700 | 400.68 | uW | tt vin=0.4 | configured | met |
| modulator | First integrator input-referred noise, 10 Hz to 20 kHz, .noise estimate | at most 55 | 30.372 | uVrms | ss_cold temp=125 | configured | met |
| modulator | First OTA differential-mode loop phase margin, in its integrator with next-stage load | at least 55 | 71.24 | deg | ff_hot | configured | met |
| modulator | First OTA common-mode loop phase margin, in its integrator with next-stage load | at least 55 | 66.65 | deg | ff_hot | configured | met |
| modulator | Second OTA differential-mode loop phase margin, in its integrator with comparator load | at least 55 | 58.32 | deg | ff_hot | configured | met |
| modulator | Second OTA common-mode loop phase margin, in its integrator with comparator load | at least 55 | 56.98 | deg | ff_hot | configured | met |
| modulator | SNDR, -6 dBFS tone at 5 kHz, 20 kHz band, on the bitstream (model) | at least 70 | 76.28 | dB | ss_hot | configured | met |
| modulator | SNDR stretch goal (model) | at least 74 | 76.28 | dB | ss_hot | configured | met (stretch) |
| modulator | SFDR, -6 dBFS tone at 5 kHz, 20 kHz band (model) | at least 78 | 83.09 | dB | tt | configured | met |
| modulator | Least margin of either integrator's peak output below its OTA's linear swing at -6 dBFS (model) | at least 0 | 56.9 | % | ff_cold | configured | met |
| modulator | Largest difference of model and transistor bitstream means at +0.4 V and -0.4 V DC | at most 0.01 | 0 |  | tt | configured | met |
| modulator | Total integrating capacitance below the uniform-budget figure at equal noise (schematic) | at least 30 | 35.45 | % | tt | configured | met (stretch) |
| modulator | Output words compared with the reference model by the self-checking testbench | at least 256 | 270 |  | tt | configured | met |
| modulator | Output words that differ from the reference model | at most 0 | 0 |  | tt | configured | met |
| modulator | Output bits unknown after reset in Icarus | at most 0 | 0 |  | tt | configured | met |
| modulator | Worst setup or hold slack at the slow corner, 5% derate | at least 0 | 1.0813 | ns | tt | configured | met |
| modulator | Worst setup or hold slack at the fast corner, 5% derate | at least 0 | 0.1596 | ns | tt | configured | met |
| modulator | Detailed-routing violations of the decimator | at most 0 | 0 |  | tt | configured | met |
| modulator | Least VDS of any tail current source in integrator_first | at least 150 | 238.7 | mV | ss_cold | configured | met |
| modulator | Least VDS of any tail current source in integrator_second | at least 150 | 204.5 | mV | ss_cold | configured | met |
| modulator | First-integrator output of the model against the transistors, 32 periods after a common start | at most 5 | 0.68 | mV | tt | configured | met |
| modulator | Supply and reference current with EN low, after 20 us (transistors) | at most 1 | 0.014555 | uA | tt | configured | met |
| modulator | Supply and reference current with EN low at the leakiest corner (transistors) | at most 10 | 3.7466 | uA | ff_hot | configured | met |
| modulator | Clock cycles after EN rises until the integrators and the bitstream mean settle (transistors) | at most 64 | 1 |  | tt | configured | met |
| modulator | Extra charge of every first-DAC transition, as a time of full-scale DAC current | at least -14, at most 14 | 9.96 | ps | ss_hot | configured | met |

<!-- results: end -->

In that run (1094336) every configuration ended as follows: bias SIGNOFF PASS, comparator SIGNOFF PASS, feedback_dac SIGNOFF PASS, integrator_first SIGNOFF PASS, integrator_second SIGNOFF PASS, modulator SIGNOFF FAIL, because the Rz fault of the table below was not caught. With its row now in `signoff/pending` the modulator ends SIGNOFF OPEN, and every specification row of the run was met.

The planted faults are listed below with what caught them in that run.

| Configuration | Fault | Caught by |
|---|---|---|
| modulator | OTA2 Miller capacitors drawn at the C2 unit size, in schematic and layout | phase_margin_second_dm (15.67 deg at ff_hot) |
| modulator | Rz units ten times too long, in schematic and layout | not caught: the model's OTA2 fit fails at ss_cold, so the sndr row has no value there, which signoff does not count; listed in `signoff/pending` |
| modulator | decimator rounding offset one bit high | decimator_failures (144 at tt) |
| integrator_first | a C1 column wired to the wrong side | LVS |
| integrator_first | OTA1 Miller slip in the schematic | LVS |
| integrator_second | two output-stage gates drawn on MIDP | LVS |
| comparator | Q's pull-down drawn on the QB track | LVS |
| comparator | a 30 µm metal4 strap left on Q (7 fF) | comparator_edge_skew |
| feedback_dac | one switch gate copied from its neighbour | LVS |
| bias | the dummies' gates tied to the mirror gate G | LVS |

EN powers the core down. With EN low the bias block cuts both integrator
currents, the comparator holds its StrongARM in reset and DOUT low, and all
four DAC switches open. modulator_wake reads the supply and reference current
after 20 µs with EN low, then counts the clock cycles until both integrators
and the bitstream mean settle after EN rises (datasheet section 5.3). The
decimator's first clean word is the first loaded 448 periods or more after EN
rises; rst_n sets the word phase, so it arrives 448 to 575 periods after EN
rises.

The behavioural model (`telemetry/model.py`) steps both integrators in state
space with every parameter measured by the bench itself at its corner: each
OTA's first-stage current against its input with slewing, its DC transfer to
the rails as a monotone cubic table, its gain-bandwidth, second pole and
Miller zero, and its .noise spectrum, the resistors and capacitors, the
comparator's offset, hysteresis and delay against input, the DAC levels and
the charge of every transition. Each res_high_po line carries the body voltage
coefficients of the kit's reference model on each drawn unit's share of its
voltage, and the model prints the harmonics that they alone cause. Its
integrators stop at the measured output range, and it stops with an error
when a virtual ground leaves its measured table. With every error off it
reproduces the ideal loop's bitstream bit for bit. From the transistor runs'
own states it gives the same means at ±0.4 V and the first integrator's output
32 periods later within 0.68 mV (row state_agreement). At 45 % and 55 %
clock duty it meets every row at ff_cold, ff_hot and ss_cold with low RC
(`doc/crossings_model.rst`) and at ss_hot with every leaf extracted
(`doc/crossings_model_extracted.rst`).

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
and 47 ps at ss_cold, because Q left its flip-flop one inverter ahead of QB,
and both latches of the flip-flop were mirrored. With every leaf drawn it rose
to 14.02 ps at ss_cold, and the comparator's output pull-ups were widened from
W=2 to W=3 (`doc/failures/comparator.rst`, sections 4 and 6). Noise-free
transistor tone runs of the whole modulator (`doc/tone_runs.rst`, -6 dBFS,
8,192 periods, outside CI) gave SFDR of 75.3 dB at ss_cold and 80.1 dB at tt
for the first circuit (commit a6afe59), and 88.7 dB and 84.5 dB with the
mirrored flip-flop and the drawn first integrator (commit 7b97a82), against
the limit of 78 dB. They have not been run with every leaf drawn.

Runs outside CI are recorded with their commits: the loop sweep over five
input levels a case (`doc/loop_sweep.rst`) and the design in use over the
extracted RC spread (`doc/loop_extracted.rst`), the block benches and the DC
mean at the crossings of the specification's ranges (`doc/crossings.rst`), 30
mismatch samples of the mean and of both OTAs' input offsets
(`doc/mismatch.rst`), the tone runs, the model at the ends of the clock's
duty range (`doc/crossings_model.rst`, `doc/crossings_model_extracted.rst`),
the model beside the tone runs (`doc/model_validation.rst`) and the print
step of the 320-period deck (`doc/deck_step.rst`). The records made before
every leaf was drawn say which leaves were extracted.

The 320-period deck prints at 5 ns, which also caps the simulator's internal
step. Against the same deck at 0.5 ns (`make deck-step`) the mean agreed at
every corner and in every sample that finished, but for one decision in one
sample, and the power within 0.06 %. The streams themselves part within the
first cycles, and the integrators' peaks differ by up to 0.26 V at ss_hot, so
the 5 ns deck is taken for the mean and the power only and its peaks are not
quoted. The tone runs keep 0.5 ns.

### 2.1 CI time

The table below compares two runs of `.ci/run` on clean clones with an empty
HOME, one after the other on this 8-core machine (`/usr/bin/time`): the last
landed commit beeed31, and 1094336. beeed31 now ends with its lock check
failed, because the locked limits of the four new leaves came after it, but it
runs every check of its own.

| Run | Commit | Wall time | User CPU | System CPU | CPU in all | Tests | Verdicts |
|---|---|---|---|---|---|---|---|
| signed-off design | beeed31 | 51:24.22 | 16,047 s | 95 s | 269 min | 321 passed | every check passed but the lock of integrator_first and modulator |
| drawn core | 1094336 | 57:03.51 | 15,091 s | 110 s | 253 min | 366 passed | five leaves SIGNOFF PASS, modulator FAIL on one fault (now pending) |

The drawn core's CI took 94 % of the signed-off design's CPU time on the same machine, against a target of 60 %. On two cores of this speed it needs at least 127 minutes of wall time, against CI's limit of 120. The 320-period runs now print at 5 ns and solve with KLU, and the transition bench runs 1 ns steps with KLU. In the process list a 320-period run of the signed-off design passed 10 CPU-minutes and one of the drawn core ended near 3, and a transition run went from about 12 to about 3.5, but the extracted leaves, four new sign-off configurations, the power-down runs and the model's characterisation on the extraction took most of the saving back. The target is not met.

The sizing below is printed by `make sizing`. The first stage takes nearly the
whole noise budget because the second stage's resistors and capacitors sit at
their limits (684 kOhm for a 0.35 µm res_high_po, 0.5 pF).

| Device | Value | Drawn |
|---|---|---|
| Rin, Rd1 | 359.4 kOhm | 8 units of 45.03 µm |
| C1 | 2.246 pF | 8 x 11.7 x 11.7 µm |
| R21 | 355.6 kOhm | 13 units of 26.54 µm |
| Rd2 | 684.3 kOhm | 25 units of 26.54 µm |
| Rz | 62.5 kOhm | one unit of 61.83 µm |
| C2 | 1.800 pF | 7 x 11.19 x 11.19 µm |

The sizing gives each resistor as one device, so the drawn chains carry more
heads than it counts, and C1's MIM fringe is left out. This is not done yet
(datasheet, section 10). The total integrating capacitance is 8.09 pF against 12.54 pF for
the same budget split evenly between the stages under the same limits. The
loop uses an NTF out-of-band gain of 1.9, chosen by `make sweep`
(`doc/loop_sweep.rst`). Design failures met on the way are kept in
`doc/failures/`, and the reviews of the plan and of the design in
`doc/design_review.rst`.

## 3. Set-up

The project needs ngspice, xschem, Magic, netgen, KLayout, the SKY130 PDK under
`$PDK_ROOT`, Icarus Verilog, Yosys, OpenROAD with its flow scripts under
`$FLOW_HOME`, Python 3 with NumPy, Numba and pytest (`requirements.txt`;
Matplotlib only for `make plots`), and the sign-off command `signoff`. Only a
run of `signoff run` whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.
Each drawn leaf has its own configuration (`signoff/NAME.toml`), and
`signoff/modulator.toml` holds the specification's rows on the whole
modulator.

Run the modulator at the typical corner and print its bitstream mean and power:

```
make run-tt
```

Run the tests:

```
make test
```

`make layout` draws every leaf into `build/layout/NAME/`, and `make
layout-png` its picture. `make sweep` repeats the loop sweep and `make
sweep-extracted` the design in use over the extracted RC spread. `make sizing`
prints every R and C beside the uniform-budget design. `make tone
CORNER=ss_cold` runs the transistor tone record (`make tone-fine` the same at
reltol = 1e-4), `make crossings` the block benches at the crossings and the
model at 45 and 55 % clock duty, `make mismatch` the 30 mismatch samples and
`make deck-step` the 320-period deck at 5 ns beside 0.5 ns. `make decimator`
runs the decimator's testbench, reset test and flow into `build/decimator/`.
`make model-validation` runs the tone records at tt and ss_cold and the model
beside them, and `make plots` draws the datasheet's curves from the last
`signoff run` of the modulator. `.ci/run` builds everything from a clean
clone, runs the tests and `signoff run` on each configuration, and prints
`signoff/pending`. The Makefile prints the expected run time of each long target.
