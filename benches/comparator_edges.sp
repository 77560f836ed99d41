* comparator_edges: clock-to-Q delay and Q/QB edge skew at 1 mV
* ------------------------------------------------------------------------------
* comparator_edges.sp   comparator into feedback_dac, alternating 1 mV input
* ------------------------------------------------------------------------------
* The input changes sign every two periods, so decisions of both directions
* follow a falling edge. Edge times need a tighter reltol than the project's
* 1e-3, which moves them by tens of picoseconds.

.option reltol=1e-5

.param period=195.3125n
.param ramp=200n
.param first_edge=400n
.param quarter={period/4}
.csparam supply={vdd}
.csparam period={period}
.csparam first_edge={first_edge}

xdut  inp inn clk en q qb dout vdd 0 comparator
xdac  q qb en refp refn d1n d1p d2n d2p vdd 0 feedback_dac

* wire loads of the top level
cwq   q    0 10f
cwqb  qb   0 10f
cdout dout 0 50f

* DAC outputs into the integrators' Rd1 and Rd2 at VCM
xrd1p d1p cm 0 sky130_fd_pr__res_high_po_0p35 l=360.24 mult=1 m=1
xrd1n d1n cm 0 sky130_fd_pr__res_high_po_0p35 l=360.24 mult=1 m=1
xrd2p d2p cm 0 sky130_fd_pr__res_high_po_0p35 l=686.85 mult=1 m=1
xrd2n d2n cm 0 sky130_fd_pr__res_high_po_0p35 l=686.85 mult=1 m=1

* supply and references ramp together
vsupply vsup 0 pwl(0 0 {ramp} {vdd})
rsupply vsup vdd 1
vrefp   refp_src 0 pwl(0 0 {ramp} 1.3)
rrefp   refp_src refp 100
vrefn   refn_src 0 pwl(0 0 {ramp} 0.5)
rrefn   refn_src refn 100
vcm     cm_src 0 pwl(0 0 {ramp} 0.9)
rcm     cm_src cm 100

* +-1 mV about 0.9 V, 1 kohm per side, changing a quarter period before
* rising edges 2, 4, 6 and 8
vinp    inp_src 0 pwl(0 0 {ramp} 0.9005
+ {first_edge + 2*period - quarter} 0.9005 {first_edge + 2*period - quarter + 1n} 0.8995
+ {first_edge + 4*period - quarter} 0.8995 {first_edge + 4*period - quarter + 1n} 0.9005
+ {first_edge + 6*period - quarter} 0.9005 {first_edge + 6*period - quarter + 1n} 0.8995
+ {first_edge + 8*period - quarter} 0.8995 {first_edge + 8*period - quarter + 1n} 0.9005)
rinp    inp_src inp 1k
vinn    inn_src 0 pwl(0 0 {ramp} 0.8995
+ {first_edge + 2*period - quarter} 0.8995 {first_edge + 2*period - quarter + 1n} 0.9005
+ {first_edge + 4*period - quarter} 0.9005 {first_edge + 4*period - quarter + 1n} 0.8995
+ {first_edge + 6*period - quarter} 0.8995 {first_edge + 6*period - quarter + 1n} 0.9005
+ {first_edge + 8*period - quarter} 0.9005 {first_edge + 8*period - quarter + 1n} 0.8995)
rinn    inn_src inn 1k

* clock, 1 ns edges through 100 ohm
vclock  clk_src 0 pulse(0 {vdd} {first_edge} 1n 1n {period/2 - 1n} {period})
rclock  clk_src clk 100

* enable rises with the supply
venable en_src 0 pwl(0 0 {ramp} {vdd})
renable en_src en 100

.tran 0.05n 2.12u 0 0.2n

.control
set num_threads=1
save v(clk) v(q) v(qb)
run

* Each falling edge from the second on must move Q and QB the way the last
* rising edge decided, and leave them alone while the input is held.
let half = supply/2
let delay_worst = 0
let skew_worst = 0
let edge = 2
while edge <= 8
  let rising = first_edge + edge*period
  let falling = rising + period/2
  let window = falling + period/4
  let high = 1
  if (edge = 2) | (edge = 3) | (edge = 6) | (edge = 7)
    let high = 0
  end
  let q_low = -10
  let q_high = -10
  let qb_low = -10
  let qb_high = -10
  meas tran q_low min v(q) from=$&window to=$&window+1n
  meas tran q_high max v(q) from=$&window to=$&window+1n
  meas tran qb_low min v(qb) from=$&window to=$&window+1n
  meas tran qb_high max v(qb) from=$&window to=$&window+1n
  if high = 1
    let wrong = (q_low lt half) or (qb_high gt half)
  else
    let wrong = (q_high gt half) or (qb_low lt half)
  end
  if (q_low < -5) | (qb_low < -5) | (wrong = 1)
    echo "error: wrong Q or QB after falling edge $&edge"
    quit 1
  end
  if (edge = 2) | (edge = 4) | (edge = 6) | (edge = 8)
    let t_clk = -1
    let t_q = -1
    let t_qb = -1
    meas tran t_clk when v(clk)=$&half fall=1 from=$&rising to=$&window
    meas tran t_q when v(q)=$&half cross=1 from=$&rising to=$&window
    meas tran t_qb when v(qb)=$&half cross=1 from=$&rising to=$&window
    if (t_clk < 0) | (t_q < 0) | (t_qb < 0)
      echo "error: no Q or QB edge after falling edge $&edge"
      quit 1
    end
    let delay_ps = (t_q - t_clk)*1e12
    let skew_ps = (t_q - t_qb)*1e12
    echo "edge $&edge to $&high: clock to Q $&delay_ps ps, Q after QB $&skew_ps ps"
    if delay_ps > delay_worst
      let delay_worst = delay_ps
    end
    if abs(skew_ps) > skew_worst
      let skew_worst = abs(skew_ps)
    end
  else
    let q_moved = -1
    let qb_moved = -1
    meas tran q_moved pp v(q) from=$&rising to=$&window
    meas tran qb_moved pp v(qb) from=$&rising to=$&window
    if (q_moved < 0) | (qb_moved < 0) | (q_moved > half) | (qb_moved > half)
      echo "error: Q or QB moved after falling edge $&edge with the input held"
      quit 1
    end
  end
  let edge = edge + 1
end
let clk_to_q_ps = delay_worst
let edge_skew_ps = skew_worst
print clk_to_q_ps edge_skew_ps
.endc

.end
