* noise_first: input-referred noise of the first integrator, .noise estimate
* ------------------------------------------------------------------------------
* noise_first.sp   .noise of integrator_first, 10 Hz to 20 kHz
* ------------------------------------------------------------------------------
* The DAC inputs sit at VCM, their mean level at zero input. An inductor from
* each output back to the input pin closes a DC servo far below 10 Hz, so the
* outputs rest near VCM. The bias block's 10 uA sink is a bench current sink
* with 10 Mohm beside it.

xdut  inp inn d1p d1n outp outn cm ib vdd 0 integrator_first

vsupply vdd 0 {vdd}
vcm     cm_src 0 0.9
rcm     cm_src cm 100 noisy=0
ibias   ib 0 10u
rbias   ib 0 10meg noisy=0

* differential input, 1 kohm per side, noiseless
vdiff   diff 0 dc 0 ac 1
einp    inp_src cm_src diff 0 0.5
einn    inn_src cm_src diff 0 -0.5
rinp    inp_src inp 1k noisy=0
rinn    inn_src inn 1k noisy=0

* DAC at its mean level through switch-like resistance, noiseless
rd1p    cm_src d1p 1k noisy=0
rd1n    cm_src d1n 1k noisy=0

* DC servo
lservop outn inp 1meg
lservon outp inn 1meg

* next stage: the drawn R21 into a virtual ground
xrloadp outp cm_src 0 sky130_fd_pr__res_high_po_0p35 L=356.44 mult=1 m=1
xrloadn outn cm_src 0 sky130_fd_pr__res_high_po_0p35 L=356.44 mult=1 m=1
cloadp  outp 0 50f
cloadn  outn 0 50f

.control
set num_threads=1
op
let out_cm = (v(outp) + v(outn))/2
let out_dm = v(outp) - v(outn)
print out_cm out_dm
noise v(outp,outn) vdiff dec 50 10 20k 0
setplot noise2
let vn_uvrms = inoise_total*1e6
print vn_uvrms
.endc

.end
