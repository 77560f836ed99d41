* dac_edges: rise and fall delays of the four feedback DAC outputs
* ------------------------------------------------------------------------------
* dac_edges.sp   one Q pulse through the DAC into its Rd loads
* ------------------------------------------------------------------------------
* Q and QB come from inverters sized as the comparator's output drivers (MO1 to
* MO4), fed by complementary 1 ns edges. Each output drives its integrator's Rd
* into an ideal 0.9 V source, which stands for the virtual ground and hides the
* summing-node capacitance behind Rd, plus the top level's 20 fF wire load.

.param ramp=50n
.param rise_edge=100n
.param fall_edge=150n
.csparam supply={vdd}
.csparam rise_edge={rise_edge}
.csparam fall_edge={fall_edge}

xdut q qb en refp refn yp1 yn1 yp2 yn2 vdd 0 feedback_dac

* supply ramp
vsupply vsup 0 pwl(0 0 {ramp} {vdd})
rsupply vsup vdd 1

* references through 100 ohm
vrefp refp_src 0 1.3
rrefp refp_src refp 100
vrefn refn_src 0 0.5
rrefn refn_src refn 100

* EN high with the supply
venable en_src 0 pwl(0 0 {ramp} {vdd})
renable en_src en 100

* latch outputs SA and SAB: one Q pulse, 1 ns edges through 100 ohm
vsa  sa_src 0 pwl(0 {vdd} {rise_edge - 0.5n} {vdd} {rise_edge + 0.5n} 0 {fall_edge - 0.5n} 0 {fall_edge + 0.5n} {vdd})
rsa  sa_src sa 100
vsab sab_src 0 pwl(0 0 {rise_edge - 0.5n} 0 {rise_edge + 0.5n} {vdd} {fall_edge - 0.5n} {vdd} {fall_edge + 0.5n} 0)
rsab sab_src sab 100

* comparator output drivers, MO2 and MO1 on Q, MO4 and MO3 on QB
xmo2 q sa vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0
xmo1 q sa 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xmo4 qb sab vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0
xmo3 qb sab 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
cwq  q  0 10f
cwqb qb 0 10f

* Rd loads into the virtual ground, integrator_first then integrator_second
vground cm 0 0.9
xrd1p yp1 cm 0 sky130_fd_pr__res_high_po_0p35 l=360.24
xrd1n yn1 cm 0 sky130_fd_pr__res_high_po_0p35 l=360.24
xrd2p yp2 cm 0 sky130_fd_pr__res_high_po_0p35 l=686.85
xrd2n yn2 cm 0 sky130_fd_pr__res_high_po_0p35 l=686.85
cwyp1 yp1 0 20f
cwyn1 yn1 0 20f
cwyp2 yp2 0 20f
cwyn2 yn2 0 20f

* a 0.1 ns step moved the skews by up to 9 ps
.tran 10p 200n

.control
set num_threads=1
save v(q) v(yp1) v(yn1) v(yp2) v(yn2)
run

* Q edges at half the supply
let half = supply/2
let from = rise_edge - 20n
let q_rise = -1
let q_fall = -1
meas tran q_rise when v(q)=$&half rise=1 from=$&from
meas tran q_fall when v(q)=$&half fall=1 from=$&from
if q_rise < 0 | q_fall < 0
  echo "error: no Q edge"
  quit 1
end

* output crossings of 0.9 V, midway between the references
let rise_fall = 0
foreach out yp1 yn1 yp2 yn2
  let up = -1
  let down = -1
  meas tran up when v($out)=0.9 rise=1 from=$&from
  meas tran down when v($out)=0.9 fall=1 from=$&from
  if up < 0 | down < 0
    echo "error: $out misses a crossing"
    quit 1
  end
  if up < down
    let skew = ((up - q_rise) - (down - q_fall))*1e12
  else
    let skew = ((up - q_fall) - (down - q_rise))*1e12
  end
  echo {$out}_ps = $&skew
  if abs(skew) > abs(rise_fall)
    let rise_fall = skew
  end
end
let rise_fall_ps = rise_fall
print rise_fall_ps
.endc

.end
