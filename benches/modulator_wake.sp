* modulator_wake: current with EN low, then the wake-up after EN rises
* ------------------------------------------------------------------------------
* modulator_wake.sp   power-down and wake-up at +0.4 V
* ------------------------------------------------------------------------------

.param vin=0.4
.param period=195.3125n
.param ramp=200n
.param first_edge=400n
.param en_rise={first_edge + 104.25*period}
.param idle_start=20u
.param idle_stop={en_rise - 10n}
.csparam supply={vdd}
.csparam idle_start={idle_start}
.csparam idle_stop={idle_stop}

.include $ROOT/spice/modulator.spice

* The sparse KLU solver takes about 30 % less CPU on the extracted core and
* gave the same bitstream. It is set here only, because it breaks .noise.
.option klu

xdut inp inn refp refn cm ib clk en dout vdd 0 modulator

* supply and references ramp together
vsupply vsup 0 pwl(0 0 {ramp} {vdd})
rsupply vsup vdd 1
vrefp   refp_src 0 pwl(0 0 {ramp} 1.3)
rrefp   refp_src refp 100
vrefn   refn_src 0 pwl(0 0 {ramp} 0.5)
rrefn   refn_src refn 100
vcm     cm_src 0 pwl(0 0 {ramp} 0.9)
rcm     cm_src cm 100

* bias input stays on while EN is low: 10 uA with 10 Mohm in parallel
ibias   0 ib pwl(0 0 {ramp} 10u)
rbias   ib 0 10meg

* input, 1 kohm per side
vinp    inp_src 0 pwl(0 0 {ramp} {0.9 + vin/2})
rinp    inp_src inp 1k
vinn    inn_src 0 pwl(0 0 {ramp} {0.9 - vin/2})
rinn    inn_src inn 1k

* clock, 1 ns edges through 100 ohm, running while EN is low
vclock  clk_src 0 pulse(0 {vdd} {first_edge} 1n 1n {period/2 - 1n} {period})
rclock  clk_src clk 100

* EN low through the supply ramp, high a quarter period after edge 104
venable en_src 0 pwl(0 0 {en_rise} 0 {en_rise + 1n} {vdd})
renable en_src en 100

cdout   dout 0 50f

* EN rise + 320 periods; the print step as in modulator_dc
.tran 5n 83.4u

.control
set num_threads=1
set wr_singlescale
save v(dout) v(vdd) v(refp) v(refn) v(cm) i(vsupply) i(vrefp) i(vrefn) i(vcm)
save v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
run

* supply and reference current with EN low, after 20 us
let idle_vdd = 1
let idle_refp = 1
let idle_refn = 1
let idle_cm = 1
meas tran idle_vdd avg i(vsupply) from=$&idle_start to=$&idle_stop
meas tran idle_refp avg i(vrefp) from=$&idle_start to=$&idle_stop
meas tran idle_refn avg i(vrefn) from=$&idle_start to=$&idle_stop
meas tran idle_cm avg i(vcm) from=$&idle_start to=$&idle_stop
if idle_vdd = 1 | idle_refp = 1 | idle_refn = 1 | idle_cm = 1
  echo "error: no idle current"
  quit 1
end
let idle_supply_ua = abs(idle_vdd)*1e6
let idle_reference_ua = (abs(idle_refp) + abs(idle_refn) + abs(idle_cm))*1e6
let idle_ua = idle_supply_ua + idle_reference_ua
print idle_supply_ua idle_reference_ua idle_ua

* DOUT and both integrator outputs for the post script
let out1 = v(xdut.out1p) - v(xdut.out1n)
let out2 = v(xdut.out2p) - v(xdut.out2n)
wrdata wake.txt v(dout) out1 out2
.endc

.end
