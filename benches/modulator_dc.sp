* modulator_dc: bitstream mean and power at a DC input
* ------------------------------------------------------------------------------
* modulator_dc.sp   320 clock periods from a supply ramp
* ------------------------------------------------------------------------------

.param vin=0.4
.param period=195.3125n
.param ramp=200n
.param first_edge=400n
.param tstop={first_edge + 320*period}
.csparam vin={vin}
* the node vector vdd would hide a control variable of that name
.csparam supply={vdd}
.csparam period={period}
.csparam first_edge={first_edge}
.csparam tstop={tstop}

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

* bias input: 10 uA with 10 Mohm in parallel
ibias   0 ib pwl(0 0 {ramp} 10u)
rbias   ib 0 10meg

* input, 1 kohm per side
vinp    inp_src 0 pwl(0 0 {ramp} {0.9 + vin/2})
rinp    inp_src inp 1k
vinn    inn_src 0 pwl(0 0 {ramp} {0.9 - vin/2})
rinn    inn_src inn 1k

* clock, 1 ns edges through 100 ohm
vclock  clk_src 0 pulse(0 {vdd} {first_edge} 1n 1n {period/2 - 1n} {period})
rclock  clk_src clk 100

* enable rises with the supply
venable en_src 0 pwl(0 0 {ramp} {vdd})
renable en_src en 100

cdout   dout 0 50f

* 400 ns + 320 periods; .tran takes no expression here. The 5 ns print step
* also caps the internal step; against 0.5 ns it keeps the stream, the
* integrator peaks, the mean and the power (make deck-step).
.tran 5n 62.9u

.control
set num_threads=1
save v(dout) v(vdd) v(refp) v(refn) v(cm) v(ib) i(vsupply) i(vrefp) i(vrefn) i(vcm)
save v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
run

* one sample a period, just before each rising edge
let ones = 0
let count = 0
let cycle = 1
while cycle < 320
  let when = first_edge + cycle*period - 1n
  let level = -10
  meas tran level find v(dout) at=$&when
  if level < -1
    echo "error: no DOUT sample at cycle $&cycle"
    quit 1
  end
  let bit = 0
  if level > supply/2
    let bit = 1
  end
  echo "bit $&cycle $&bit"
  if cycle >= 64
    let ones = ones + bit
    let count = count + 1
  end
  let cycle = cycle + 1
end
let mean = ones/count
print mean

* integrator peaks over the same window
let window_start = first_edge + 64*period
let out1_high = -10
let out1_low = 10
let out2_high = -10
let out2_low = 10
let out1 = v(xdut.out1p) - v(xdut.out1n)
let out2 = v(xdut.out2p) - v(xdut.out2n)
meas tran out1_high max out1 from=$&window_start to=$&tstop
meas tran out1_low min out1 from=$&window_start to=$&tstop
meas tran out2_high max out2 from=$&window_start to=$&tstop
meas tran out2_low min out2 from=$&window_start to=$&tstop
if out1_high < -9 | out1_low > 9 | out2_high < -9 | out2_low > 9
  echo "error: no integrator peak"
  quit 1
end
let peak1_v = out1_high
if -out1_low > peak1_v
  let peak1_v = -out1_low
end
let peak2_v = out2_high
if -out2_low > peak2_v
  let peak2_v = -out2_low
end
print peak1_v peak2_v

* power over the same window, drawn at the pins
let p_vdd  = -v(vdd)*i(vsupply)
let p_refp = -v(refp)*i(vrefp)
let p_refn = -v(refn)*i(vrefn)
let p_cm   = -v(cm)*i(vcm)
let p_bias = v(ib)*(10u - v(ib)/10meg)
let p_total = p_vdd + p_refp + p_refn + p_cm + p_bias
meas tran power_avg avg p_total from=$&window_start to=$&tstop
let power_uw = power_avg*1e6
print power_uw
.endc

.end
