* noise_first: input-referred noise of the first integrator, .noise estimate
* ------------------------------------------------------------------------------
* noise_first.sp   .noise of integrator_first, 10 Hz to 20 kHz
* ------------------------------------------------------------------------------
* The DAC inputs sit at VCM, their mean level at zero input. A DC servo far
* below 10 Hz moves the input sources apart by the differential output, so the
* outputs rest near VCM. It acts on the difference alone, so the CMFB sets the
* output common mode and no bench current flows into the outputs. Every bench
* element is noiseless, so the figure is the noise of integrator_first alone.

.include $ROOT/build/netlist/next_stage.spice

xdut  inp inn d1p d1n outp outn cm ib vdd 0 integrator_first

vsupply vdd 0 {vdd}
vcm     cm_src 0 0.9
rcm     cm_src cm 100 noisy=0

* bias input: 10 uA sink
ibias   ib 0 10u
rbias   ib 0 10meg noisy=0

* differential input with the servo, 1 kohm per side
vdiff   diff 0 dc 0 ac 1
einp    inp_in cm_src diff 0 0.5
einn    inn_in cm_src diff 0 -0.5
eservop inp_src inp_in servo 0 1
eservon inn_src inn_in servo 0 -1
rinp    inp_src inp 1k noisy=0
rinn    inn_src inn 1k noisy=0

* DAC at its mean level through switch-like resistance
rd1p    cm_src d1p 1k noisy=0
rd1n    cm_src d1n 1k noisy=0

* DC servo: half the differential output, filtered
eservo  servo_in 0 outn outp 0.5
rservo  servo_in servo 1e9 noisy=0
cservo  servo 0 1

* next stage: R21 into its virtual ground, silenced in the control block
xloadp  outp vground 0 r21_line
xloadn  outn vground 0 r21_line
vground vground 0 0.9
cloadp  outp 0 50f
cloadn  outn 0 50f

.control
set num_threads=1

* the kit resistor takes no noisy parameter, so both elements of every unit
* of the next stage's R21 are altered
let unit = 0
while unit < r21_units
  alter @r.xloadp.xr{$&unit}.x0.rhead[noisy]=0
  alter @r.xloadp.xr{$&unit}.x0.rbody[noisy]=0
  alter @r.xloadn.xr{$&unit}.x0.rhead[noisy]=0
  alter @r.xloadn.xr{$&unit}.x0.rbody[noisy]=0
  let unit = unit + 1
end

* operating point
op
let out_cm = (v(outp) + v(outn))/2
let out_dm = v(outp) - v(outn)
print out_cm out_dm
if abs(v(outp) - v(cm_src)) > 0.05
  echo "noise_first: OUTP sits more than 50 mV from VCM"
  quit 1
end
if abs(v(outn) - v(cm_src)) > 0.05
  echo "noise_first: OUTN sits more than 50 mV from VCM"
  quit 1
end

* input noise
noise v(outp,outn) vdiff dec 50 10 20k 0
setplot noise2
let vn_uvrms = inoise_total*1e6
print vn_uvrms
.endc

.end
