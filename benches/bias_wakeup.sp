* bias_wakeup: output currents of the bias block after EN rises
* ------------------------------------------------------------------------------
* bias_wakeup.sp   EN low for 2 us, then the bias mirror wakes up
* ------------------------------------------------------------------------------
* Each output drives the bias devices of its integrator: the IBIAS diode and the
* mirror gates beside it, whose drains sit at a fixed 0.9 V. A zero-volt source
* between each load and its pin reads the output current.

.param ramp=200n
.param enable=2.2u
.csparam enable={enable}

xdut ib ib1 ib2 en vdd 0 bias

* supply ramp
vsupply vsup 0 pwl(0 0 {ramp} {vdd})
rsupply vsup vdd 1

* bias input: 10 uA with 10 Mohm in parallel
ibias 0 ib pwl(0 0 {ramp} 10u)
rbias ib 0 10meg

* EN low for 2 us after the ramp, then a 1 ns edge through 100 ohm
venable en_src 0 pwl(0 0 {enable} 0 {enable + 1n} {vdd})
renable en_src en 100

* drains of the integrators' mirror devices
vdrain drain 0 0.9

* integrator_first: MB1 diode, MB2, ML1 and ML2 gates
vsense1 load1 ib1 0
xmb1 load1 load1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=30 nf=3
+ ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.00967 nrs=0.00967 sa=0 sb=0 sd=0
xmb2 drain load1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=15 nf=2
+ ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0.0193 nrs=0.0193 sa=0 sb=0 sd=0
xml1 drain load1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=30 nf=3
+ ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.00967 nrs=0.00967 sa=0 sb=0 sd=0
xml2 drain load1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=30 nf=3
+ ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.00967 nrs=0.00967 sa=0 sb=0 sd=0

* integrator_second: MPB diode and MPM gate
vsense2 load2 ib2 0
xmpb load2 load2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xmpm drain load2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

.tran 1n 6.2u

.control
set num_threads=1
save i(vsense1) i(vsense2)
run

* currents with EN low, just before the edge
let before = enable - 100n
let ib1_off = -1
let ib2_off = -1
meas tran ib1_off avg i(vsense1) from=$&before to=$&enable
meas tran ib2_off avg i(vsense2) from=$&before to=$&enable
if ib1_off < -0.5 | ib2_off < -0.5
  echo "error: no current with EN low"
  quit 1
end

* final currents over the last 500 ns
let ib1_on = -1
let ib2_on = -1
meas tran ib1_on avg i(vsense1) from=5.7u to=6.2u
meas tran ib2_on avg i(vsense2) from=5.7u to=6.2u
if ib1_on < 5u | ib2_on < 5u | ib1_on > 15u | ib2_on > 15u
  echo "error: output currents outside 5 to 15 uA with EN high"
  quit 1
end

* last time either current leaves its 1 % band
let error1 = abs(i(vsense1)/ib1_on - 1)
let error2 = abs(i(vsense2)/ib2_on - 1)
let settle1 = -1
let settle2 = -1
meas tran settle1 when error1=0.01 cross=LAST from=$&enable
meas tran settle2 when error2=0.01 cross=LAST from=$&enable
if settle1 < 0 | settle2 < 0
  echo "error: an output current never crossed its 1 % band"
  quit 1
end
let settle = settle1
if settle2 > settle
  let settle = settle2
end
if settle > 5.5u
  echo "error: still settling at the end of the run"
  quit 1
end

let ib1_off_ua = ib1_off*1e6
let ib2_off_ua = ib2_off*1e6
let ib1_ua = ib1_on*1e6
let ib2_ua = ib2_on*1e6
let settle_ns = (settle - enable)*1e9
print ib1_off_ua ib2_off_ua ib1_ua ib2_ua settle_ns
.endc

.end
