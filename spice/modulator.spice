* ------------------------------------------------------------------------------
* modulator.spice   second-order CT delta-sigma modulator, top level
* ------------------------------------------------------------------------------
* The DAC's YP outputs go to the N side of each integrator, so a decision of 1
* subtracts full scale from both integrators.

.subckt modulator VINP VINN VREFP VREFN VCM IBIAS CLK EN DOUT VDD VSS

* blocks
xbias  IBIAS IB1 IB2 EN VDD VSS                            bias
xint1  VINP VINN D1P D1N OUT1P OUT1N VCM IB1 VDD VSS       integrator_first
xint2  OUT1P OUT1N D2P D2N OUT2P OUT2N VCM IB2 VDD VSS     integrator_second
xcmp   OUT2P OUT2N CLK EN Q QB DOUT VDD VSS                comparator
xdac   Q QB EN VREFP VREFN D1N D1P D2N D2P VDD VSS         feedback_dac

* wire loads between blocks
cw1p   OUT1P VSS 15f
cw1n   OUT1N VSS 15f
cw2p   OUT2P VSS 10f
cw2n   OUT2N VSS 10f
cwd1p  D1P   VSS 20f
cwd1n  D1N   VSS 20f
cwd2p  D2P   VSS 20f
cwd2n  D2N   VSS 20f
cwq    Q     VSS 10f
cwqb   QB    VSS 10f

.ends modulator
