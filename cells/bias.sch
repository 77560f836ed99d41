v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 bias.sch   IBIAS mirror for both integrators
------------------------------------------------------------} 0 -240 0 0 0.3 0.3 {}
C {iopin.sym} 40 -120 0 0 {name=p1 lab=IBIAS}
C {iopin.sym} 40 -100 0 0 {name=p2 lab=IB1}
C {iopin.sym} 40 -80 0 0 {name=p3 lab=IB2}
C {iopin.sym} 40 -70 0 0 {name=p5 lab=EN}
C {iopin.sym} 40 -65 0 0 {name=p6 lab=VDD}
C {iopin.sym} 40 -60 0 0 {name=p4 lab=VSS}
T {reference diode} 160 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MREF L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=4 for matching and low lambda} 240 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VSS}
T {10 uA to integrator_first} 360 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MOUT1 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1:1 with MREF} 440 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 70 0 1 {name=l5 lab=IB1}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=G}
C {lab_pin.sym} 420 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l8 lab=VSS}
T {10 uA to integrator_second} 560 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MOUT2 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1:1 with MREF} 640 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 70 0 1 {name=l9 lab=IB2}
C {lab_pin.sym} 580 100 0 0 {name=l10 lab=G}
C {lab_pin.sym} 620 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l12 lab=VSS}
T {power-down switches} 160 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MPASS L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=lMPASSd lab=IBIAS}
C {lab_pin.sym} 180 400 0 0 {name=lMPASSg lab=EN}
C {lab_pin.sym} 220 430 0 1 {name=lMPASSs lab=G}
C {lab_pin.sym} 220 400 0 1 {name=lMPASSb lab=VSS}
T {mirror gate switch, carries no DC current} 140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MGOFF L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=lMGOFFd lab=G}
C {lab_pin.sym} 380 400 0 0 {name=lMGOFFg lab=ENB}
C {lab_pin.sym} 420 430 0 1 {name=lMGOFFs lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=lMGOFFb lab=VSS}
T {holds the mirror gates at VSS while EN is low} 340 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MOFF1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=lMOFF1s lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=lMOFF1g lab=EN}
C {lab_pin.sym} 620 430 0 1 {name=lMOFF1d lab=IB1}
C {lab_pin.sym} 620 400 0 1 {name=lMOFF1b lab=VDD}
T {holds the integrator_first mirror gates at VDD} 540 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MOFF2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=lMOFF2s lab=VDD}
C {lab_pin.sym} 780 400 0 0 {name=lMOFF2g lab=EN}
C {lab_pin.sym} 820 430 0 1 {name=lMOFF2d lab=IB2}
C {lab_pin.sym} 820 400 0 1 {name=lMOFF2b lab=VDD}
T {holds the integrator_second mirror gates at VDD} 740 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MENP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=lMENPs lab=VDD}
C {lab_pin.sym} 980 400 0 0 {name=lMENPg lab=EN}
C {lab_pin.sym} 1020 430 0 1 {name=lMENPd lab=ENB}
C {lab_pin.sym} 1020 400 0 1 {name=lMENPb lab=VDD}
T {ENB, static} 940 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MENN L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=lMENNd lab=ENB}
C {lab_pin.sym} 1180 400 0 0 {name=lMENNg lab=EN}
C {lab_pin.sym} 1220 430 0 1 {name=lMENNs lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=lMENNb lab=VSS}
T {ENB, static} 1140 450 0 0 0.2 0.2 {}
