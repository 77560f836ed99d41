* modulator_tone: bitstream of the transistor modulator with a -6 dBFS tone
* ------------------------------------------------------------------------------
* modulator_tone.sp   256 settling + 8192 recorded periods, supply ramp start
* ------------------------------------------------------------------------------
* Bin 9 of 8,192 (5.625 kHz) keeps HD2 and HD3 in band and inside the window
* lobe limits; the record is 60 minutes of CPU or more, so it runs outside CI.

.param period=195.3125n
.param ramp=200n
.param first_edge=400n
.param settle=256
.param points=8192
.param tone_bin=9
.param amplitude=0.4
.param tone_hz={tone_bin/(points*period)}
.param record_start={first_edge + settle*period}
.csparam period={period}
.csparam first_edge={first_edge}
.csparam record_start={record_start}

.include $ROOT/spice/modulator.spice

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

* tone, 1 kohm per side; phase zero at the first recorded rising edge
vinp    inp_src 0 sin(0.9 {amplitude/2} {tone_hz} {record_start} 0 0)
rinp    inp_src inp 1k
vinn    inn_src 0 sin(0.9 {-amplitude/2} {tone_hz} {record_start} 0 0)
rinn    inn_src inn 1k

* clock, 1 ns edges through 100 ohm
vclock  clk_src 0 pulse(0 {vdd} {first_edge} 1n 1n {period/2 - 1n} {period})
rclock  clk_src clk 100

* enable rises with the supply
venable en_src 0 pwl(0 0 {ramp} {vdd})
renable en_src en 100

cdout   dout 0 50f

* 400 ns + 8448 periods; .tran takes no expression here
.tran 0.5n 1650.4u

.control
set num_threads=1
set wr_singlescale
save v(dout)
run
* the post script samples DOUT a nanosecond before each rising edge
wrdata dout.txt v(dout)
.endc

.end
