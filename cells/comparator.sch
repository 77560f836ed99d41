v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------------
 comparator.sch   StrongARM comparator with falling-edge retiming
--------------------------------------------------------------------------} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 100 0 0 {name=p1 lab=INP}
C {iopin.sym} -400 120 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 140 0 0 {name=p3 lab=CLK}
C {iopin.sym} -400 150 0 0 {name=p9 lab=EN}
C {iopin.sym} -400 160 0 0 {name=p4 lab=Q}
C {iopin.sym} -400 180 0 0 {name=p5 lab=QB}
C {iopin.sym} -400 200 0 0 {name=p6 lab=DOUT}
C {iopin.sym} -400 220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p8 lab=VSS}

T {----------------------------
 Clock buffer
----------------------------} 40 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MC2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=lMC2s lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=lMC2g lab=CLK}
C {lab_pin.sym} 120 130 0 1 {name=lMC2d lab=CKB}
C {lab_pin.sym} 120 100 0 1 {name=lMC2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MC1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=lMC1d lab=CKB}
C {lab_pin.sym} 80 300 0 0 {name=lMC1g lab=CLK}
C {lab_pin.sym} 120 330 0 1 {name=lMC1s lab=CKN}
C {lab_pin.sym} 120 300 0 1 {name=lMC1b lab=VSS}
T {light load on CLK pin, stacked on MC1E} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MC4 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=lMC4s lab=VDD}
C {lab_pin.sym} 280 100 0 0 {name=lMC4g lab=CKB}
C {lab_pin.sym} 320 130 0 1 {name=lMC4d lab=CK}
C {lab_pin.sym} 320 100 0 1 {name=lMC4b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MC3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=lMC3d lab=CK}
C {lab_pin.sym} 280 300 0 0 {name=lMC3g lab=CKB}
C {lab_pin.sym} 320 330 0 1 {name=lMC3s lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=lMC3b lab=VSS}
T {drives tail, resets, FF} 240 350 0 0 0.2 0.2 {}

T {----------------------------
 StrongARM latch
----------------------------} 640 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=lM9s lab=VDD}
C {lab_pin.sym} 680 100 0 0 {name=lM9g lab=CK}
C {lab_pin.sym} 720 130 0 1 {name=lM9d lab=P1}
C {lab_pin.sym} 720 100 0 1 {name=lM9b lab=VDD}
T {reset, small cap} 640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=lM7s lab=VDD}
C {lab_pin.sym} 880 100 0 0 {name=lM7g lab=CK}
C {lab_pin.sym} 920 130 0 1 {name=lM7d lab=OM}
C {lab_pin.sym} 920 100 0 1 {name=lM7b lab=VDD}
T {reset, small cap} 840 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=lM5s lab=VDD}
C {lab_pin.sym} 1080 100 0 0 {name=lM5g lab=OP}
C {lab_pin.sym} 1120 130 0 1 {name=lM5d lab=OM}
C {lab_pin.sym} 1120 100 0 1 {name=lM5b lab=VDD}
T {latch pmos, low node cap} 1040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=lM6s lab=VDD}
C {lab_pin.sym} 1280 100 0 0 {name=lM6g lab=OM}
C {lab_pin.sym} 1320 130 0 1 {name=lM6d lab=OP}
C {lab_pin.sym} 1320 100 0 1 {name=lM6b lab=VDD}
T {matches M5} 1240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=lM8s lab=VDD}
C {lab_pin.sym} 1480 100 0 0 {name=lM8g lab=CK}
C {lab_pin.sym} 1520 130 0 1 {name=lM8d lab=OP}
C {lab_pin.sym} 1520 100 0 1 {name=lM8b lab=VDD}
T {matches M7} 1440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=lM10s lab=VDD}
C {lab_pin.sym} 1680 100 0 0 {name=lM10g lab=CK}
C {lab_pin.sym} 1720 130 0 1 {name=lM10d lab=P2}
C {lab_pin.sym} 1720 100 0 1 {name=lM10b lab=VDD}
T {matches M9} 1640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=lM3d lab=OM}
C {lab_pin.sym} 1080 300 0 0 {name=lM3g lab=OP}
C {lab_pin.sym} 1120 330 0 1 {name=lM3s lab=P1}
C {lab_pin.sym} 1120 300 0 1 {name=lM3b lab=VSS}
T {latch nmos, low node cap} 1040 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=lM4d lab=OP}
C {lab_pin.sym} 1280 300 0 0 {name=lM4g lab=OM}
C {lab_pin.sym} 1320 330 0 1 {name=lM4s lab=P2}
C {lab_pin.sym} 1320 300 0 1 {name=lM4b lab=VSS}
T {matches M3} 1240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 500 0 0 {name=M1 L=0.5 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 470 0 1 {name=lM1d lab=P1}
C {lab_pin.sym} 1080 500 0 0 {name=lM1g lab=INP}
C {lab_pin.sym} 1120 530 0 1 {name=lM1s lab=TAIL}
C {lab_pin.sym} 1120 500 0 1 {name=lM1b lab=VSS}
T {Input pair at L=0.5 because the short lvt devices have a higher
threshold and stall the decision at 0.6 V common mode. W=8 keeps
that case within 5 ns at ss_cold. Pair offset sigma is about 5 mV.} 900 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 500 0 0 {name=M2 L=0.5 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=lM2d lab=P2}
C {lab_pin.sym} 1280 500 0 0 {name=lM2g lab=INN}
C {lab_pin.sym} 1320 530 0 1 {name=lM2s lab=TAIL}
C {lab_pin.sym} 1320 500 0 1 {name=lM2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M0 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=lM0d lab=TAIL}
C {lab_pin.sym} 1180 700 0 0 {name=lM0g lab=CK}
C {lab_pin.sym} 1220 730 0 1 {name=lM0s lab=VSS}
C {lab_pin.sym} 1220 700 0 1 {name=lM0b lab=VSS}
T {tail, fast TAIL pull-down} 1140 750 0 0 0.2 0.2 {}

T {----------------------------
 Isolation buffers
----------------------------} 2040 -170 0 0 0.3 0.3 {}
T {OP and OM see only these first inverters, which are in the same state
on both sides after reset. Driving the NAND latch directly would load OP
and OM unequally, depending on the held bit, and pull the threshold by
more than 1 mV toward the last decision.} 2040 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 100 0 0 {name=MB2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=lMB2s lab=VDD}
C {lab_pin.sym} 2080 100 0 0 {name=lMB2g lab=OM}
C {lab_pin.sym} 2120 130 0 1 {name=lMB2d lab=XM}
C {lab_pin.sym} 2120 100 0 1 {name=lMB2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MB1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=lMB1d lab=XM}
C {lab_pin.sym} 2080 300 0 0 {name=lMB1g lab=OM}
C {lab_pin.sym} 2120 330 0 1 {name=lMB1s lab=VSS}
C {lab_pin.sym} 2120 300 0 1 {name=lMB1b lab=VSS}
T {small load on OM} 2040 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 100 0 0 {name=MB4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=lMB4s lab=VDD}
C {lab_pin.sym} 2280 100 0 0 {name=lMB4g lab=XM}
C {lab_pin.sym} 2320 130 0 1 {name=lMB4d lab=SM}
C {lab_pin.sym} 2320 100 0 1 {name=lMB4b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=MB3 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=lMB3d lab=SM}
C {lab_pin.sym} 2280 300 0 0 {name=lMB3g lab=XM}
C {lab_pin.sym} 2320 330 0 1 {name=lMB3s lab=VSS}
C {lab_pin.sym} 2320 300 0 1 {name=lMB3b lab=VSS}
T {drives one NAND input} 2240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 500 0 0 {name=MB6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=lMB6s lab=VDD}
C {lab_pin.sym} 2080 500 0 0 {name=lMB6g lab=OP}
C {lab_pin.sym} 2120 530 0 1 {name=lMB6d lab=XP}
C {lab_pin.sym} 2120 500 0 1 {name=lMB6b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 700 0 0 {name=MB5 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 670 0 1 {name=lMB5d lab=XP}
C {lab_pin.sym} 2080 700 0 0 {name=lMB5g lab=OP}
C {lab_pin.sym} 2120 730 0 1 {name=lMB5s lab=VSS}
C {lab_pin.sym} 2120 700 0 1 {name=lMB5b lab=VSS}
T {matches OM side} 2040 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 500 0 0 {name=MB8 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 470 0 1 {name=lMB8s lab=VDD}
C {lab_pin.sym} 2280 500 0 0 {name=lMB8g lab=XP}
C {lab_pin.sym} 2320 530 0 1 {name=lMB8d lab=SP}
C {lab_pin.sym} 2320 500 0 1 {name=lMB8b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 700 0 0 {name=MB7 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 670 0 1 {name=lMB7d lab=SP}
C {lab_pin.sym} 2280 700 0 0 {name=lMB7g lab=XP}
C {lab_pin.sym} 2320 730 0 1 {name=lMB7s lab=VSS}
C {lab_pin.sym} 2320 700 0 1 {name=lMB7b lab=VSS}
T {matches OM side} 2240 750 0 0 0.2 0.2 {}

T {----------------------------
 NAND SR latch
----------------------------} 2640 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 100 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 70 0 1 {name=lMS1s lab=VDD}
C {lab_pin.sym} 2680 100 0 0 {name=lMS1g lab=SM}
C {lab_pin.sym} 2720 130 0 1 {name=lMS1d lab=SQ}
C {lab_pin.sym} 2720 100 0 1 {name=lMS1b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2900 100 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 70 0 1 {name=lMS2s lab=VDD}
C {lab_pin.sym} 2880 100 0 0 {name=lMS2g lab=SQB}
C {lab_pin.sym} 2920 130 0 1 {name=lMS2d lab=SQ}
C {lab_pin.sym} 2920 100 0 1 {name=lMS2b lab=VDD}
T {set NAND, unit size} 2840 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 300 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 270 0 1 {name=lMS3d lab=SQ}
C {lab_pin.sym} 2680 300 0 0 {name=lMS3g lab=SM}
C {lab_pin.sym} 2720 330 0 1 {name=lMS3s lab=NS1}
C {lab_pin.sym} 2720 300 0 1 {name=lMS3b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 500 0 0 {name=MS4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 470 0 1 {name=lMS4d lab=NS1}
C {lab_pin.sym} 2680 500 0 0 {name=lMS4g lab=SQB}
C {lab_pin.sym} 2720 530 0 1 {name=lMS4s lab=VSS}
C {lab_pin.sym} 2720 500 0 1 {name=lMS4b lab=VSS}
T {series stack, W=1} 2640 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 100 0 0 {name=MS5 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 70 0 1 {name=lMS5s lab=VDD}
C {lab_pin.sym} 3080 100 0 0 {name=lMS5g lab=SP}
C {lab_pin.sym} 3120 130 0 1 {name=lMS5d lab=SQB}
C {lab_pin.sym} 3120 100 0 1 {name=lMS5b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3300 100 0 0 {name=MS6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 70 0 1 {name=lMS6s lab=VDD}
C {lab_pin.sym} 3280 100 0 0 {name=lMS6g lab=SQ}
C {lab_pin.sym} 3320 130 0 1 {name=lMS6d lab=SQB}
C {lab_pin.sym} 3320 100 0 1 {name=lMS6b lab=VDD}
T {reset NAND, unit size} 3240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 300 0 0 {name=MS7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 270 0 1 {name=lMS7d lab=SQB}
C {lab_pin.sym} 3080 300 0 0 {name=lMS7g lab=SP}
C {lab_pin.sym} 3120 330 0 1 {name=lMS7s lab=NS2}
C {lab_pin.sym} 3120 300 0 1 {name=lMS7b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 500 0 0 {name=MS8 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 470 0 1 {name=lMS8d lab=NS2}
C {lab_pin.sym} 3080 500 0 0 {name=lMS8g lab=SQ}
C {lab_pin.sym} 3120 530 0 1 {name=lMS8s lab=VSS}
C {lab_pin.sym} 3120 500 0 1 {name=lMS8b lab=VSS}
T {series stack, W=1} 3040 550 0 0 0.2 0.2 {}

T {----------------------------
 Master latch
----------------------------} 3640 -170 0 0 0.3 0.3 {}
T {Master and slave are mirrored pairs, so Q and QB switch through equal
paths and CK sees the same load whatever the bit. A single-ended master
or slave makes the DAC switch earlier for one direction than the other.} 3640 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 100 0 0 {name=MF2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 70 0 1 {name=lMF2s lab=MA}
C {lab_pin.sym} 3680 100 0 0 {name=lMF2g lab=CKB}
C {lab_pin.sym} 3720 130 0 1 {name=lMF2d lab=SQ}
C {lab_pin.sym} 3720 100 0 1 {name=lMF2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3700 300 0 0 {name=MF1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 270 0 1 {name=lMF1d lab=SQ}
C {lab_pin.sym} 3680 300 0 0 {name=lMF1g lab=CK}
C {lab_pin.sym} 3720 330 0 1 {name=lMF1s lab=MA}
C {lab_pin.sym} 3720 300 0 1 {name=lMF1b lab=VSS}
T {small TG, open on CK high} 3640 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 100 0 0 {name=MF4 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 70 0 1 {name=lMF4s lab=VDD}
C {lab_pin.sym} 3880 100 0 0 {name=lMF4g lab=MA}
C {lab_pin.sym} 3920 130 0 1 {name=lMF4d lab=MAB}
C {lab_pin.sym} 3920 100 0 1 {name=lMF4b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3900 300 0 0 {name=MF3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 270 0 1 {name=lMF3d lab=MAB}
C {lab_pin.sym} 3880 300 0 0 {name=lMF3g lab=MA}
C {lab_pin.sym} 3920 330 0 1 {name=lMF3s lab=VSS}
C {lab_pin.sym} 3920 300 0 1 {name=lMF3b lab=VSS}
T {MA inverter, drives SA} 3840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 100 0 0 {name=MF6 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 70 0 1 {name=lMF6s lab=VDD}
C {lab_pin.sym} 4080 100 0 0 {name=lMF6g lab=MAN}
C {lab_pin.sym} 4120 130 0 1 {name=lMF6d lab=MAF}
C {lab_pin.sym} 4120 100 0 1 {name=lMF6b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4100 300 0 0 {name=MF5 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 270 0 1 {name=lMF5d lab=MAF}
C {lab_pin.sym} 4080 300 0 0 {name=lMF5g lab=MAN}
C {lab_pin.sym} 4120 330 0 1 {name=lMF5s lab=VSS}
C {lab_pin.sym} 4120 300 0 1 {name=lMF5b lab=VSS}
T {MAN inverter, matches MF3, MF4} 4040 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 100 0 0 {name=MF8 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 70 0 1 {name=lMF8s lab=MA}
C {lab_pin.sym} 4280 100 0 0 {name=lMF8g lab=CK}
C {lab_pin.sym} 4320 130 0 1 {name=lMF8d lab=MAF}
C {lab_pin.sym} 4320 100 0 1 {name=lMF8b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4300 300 0 0 {name=MF7 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 270 0 1 {name=lMF7d lab=MAF}
C {lab_pin.sym} 4280 300 0 0 {name=lMF7g lab=CKB}
C {lab_pin.sym} 4320 330 0 1 {name=lMF7s lab=MA}
C {lab_pin.sym} 4320 300 0 1 {name=lMF7b lab=VSS}
T {MA keeper TG, CK low} 4240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 600 0 0 {name=MF26 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 570 0 1 {name=lMF26s lab=MAN}
C {lab_pin.sym} 3680 600 0 0 {name=lMF26g lab=CKB}
C {lab_pin.sym} 3720 630 0 1 {name=lMF26d lab=SQB}
C {lab_pin.sym} 3720 600 0 1 {name=lMF26b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3700 800 0 0 {name=MF25 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 770 0 1 {name=lMF25d lab=SQB}
C {lab_pin.sym} 3680 800 0 0 {name=lMF25g lab=CK}
C {lab_pin.sym} 3720 830 0 1 {name=lMF25s lab=MAN}
C {lab_pin.sym} 3720 800 0 1 {name=lMF25b lab=VSS}
T {MAN input TG, matches MF1, MF2} 3640 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 600 0 0 {name=MF28 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 570 0 1 {name=lMF28s lab=MAN}
C {lab_pin.sym} 4280 600 0 0 {name=lMF28g lab=CK}
C {lab_pin.sym} 4320 630 0 1 {name=lMF28d lab=MAB}
C {lab_pin.sym} 4320 600 0 1 {name=lMF28b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4300 800 0 0 {name=MF27 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 770 0 1 {name=lMF27d lab=MAB}
C {lab_pin.sym} 4280 800 0 0 {name=lMF27g lab=CKB}
C {lab_pin.sym} 4320 830 0 1 {name=lMF27s lab=MAN}
C {lab_pin.sym} 4320 800 0 1 {name=lMF27b lab=VSS}
T {MAN keeper TG, matches MF7, MF8} 4240 850 0 0 0.2 0.2 {}

T {----------------------------
 Slave latch
----------------------------} 4640 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 100 0 0 {name=MF10 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 70 0 1 {name=lMF10s lab=SA}
C {lab_pin.sym} 4680 100 0 0 {name=lMF10g lab=CK}
C {lab_pin.sym} 4720 130 0 1 {name=lMF10d lab=MAB}
C {lab_pin.sym} 4720 100 0 1 {name=lMF10b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4700 300 0 0 {name=MF9 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 270 0 1 {name=lMF9d lab=MAB}
C {lab_pin.sym} 4680 300 0 0 {name=lMF9g lab=CKB}
C {lab_pin.sym} 4720 330 0 1 {name=lMF9s lab=SA}
C {lab_pin.sym} 4720 300 0 1 {name=lMF9b lab=VSS}
T {small TG, open on CK low} 4640 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 100 0 0 {name=MF12 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 70 0 1 {name=lMF12s lab=VDD}
C {lab_pin.sym} 4880 100 0 0 {name=lMF12g lab=SA}
C {lab_pin.sym} 4920 130 0 1 {name=lMF12d lab=SAX}
C {lab_pin.sym} 4920 100 0 1 {name=lMF12b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4900 300 0 0 {name=MF11 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 270 0 1 {name=lMF11d lab=SAX}
C {lab_pin.sym} 4880 300 0 0 {name=lMF11g lab=SA}
C {lab_pin.sym} 4920 330 0 1 {name=lMF11s lab=VSS}
C {lab_pin.sym} 4920 300 0 1 {name=lMF11b lab=VSS}
T {SA keeper inverter, weak} 4840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 100 0 0 {name=MF14 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 70 0 1 {name=lMF14s lab=VDD}
C {lab_pin.sym} 5080 100 0 0 {name=lMF14g lab=SAB}
C {lab_pin.sym} 5120 130 0 1 {name=lMF14d lab=SBX}
C {lab_pin.sym} 5120 100 0 1 {name=lMF14b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5100 300 0 0 {name=MF13 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 270 0 1 {name=lMF13d lab=SBX}
C {lab_pin.sym} 5080 300 0 0 {name=lMF13g lab=SAB}
C {lab_pin.sym} 5120 330 0 1 {name=lMF13s lab=VSS}
C {lab_pin.sym} 5120 300 0 1 {name=lMF13b lab=VSS}
T {SAB keeper inverter, matches MF11, MF12} 5040 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5300 100 0 0 {name=MF16 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5320 70 0 1 {name=lMF16s lab=SA}
C {lab_pin.sym} 5280 100 0 0 {name=lMF16g lab=CKB}
C {lab_pin.sym} 5320 130 0 1 {name=lMF16d lab=SBX}
C {lab_pin.sym} 5320 100 0 1 {name=lMF16b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5300 300 0 0 {name=MF15 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5320 270 0 1 {name=lMF15d lab=SBX}
C {lab_pin.sym} 5280 300 0 0 {name=lMF15g lab=CK}
C {lab_pin.sym} 5320 330 0 1 {name=lMF15s lab=SA}
C {lab_pin.sym} 5320 300 0 1 {name=lMF15b lab=VSS}
T {SA keeper TG, CK high} 5240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 600 0 0 {name=MF18 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 570 0 1 {name=lMF18s lab=SAB}
C {lab_pin.sym} 4680 600 0 0 {name=lMF18g lab=CK}
C {lab_pin.sym} 4720 630 0 1 {name=lMF18d lab=MAF}
C {lab_pin.sym} 4720 600 0 1 {name=lMF18b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4700 800 0 0 {name=MF17 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 770 0 1 {name=lMF17d lab=MAF}
C {lab_pin.sym} 4680 800 0 0 {name=lMF17g lab=CKB}
C {lab_pin.sym} 4720 830 0 1 {name=lMF17s lab=SAB}
C {lab_pin.sym} 4720 800 0 1 {name=lMF17b lab=VSS}
T {SAB input TG, matches MF9, MF10} 4640 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5300 600 0 0 {name=MF20 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5320 570 0 1 {name=lMF20s lab=SAB}
C {lab_pin.sym} 5280 600 0 0 {name=lMF20g lab=CKB}
C {lab_pin.sym} 5320 630 0 1 {name=lMF20d lab=SAX}
C {lab_pin.sym} 5320 600 0 1 {name=lMF20b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5300 800 0 0 {name=MF19 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5320 770 0 1 {name=lMF19d lab=SAX}
C {lab_pin.sym} 5280 800 0 0 {name=lMF19g lab=CK}
C {lab_pin.sym} 5320 830 0 1 {name=lMF19s lab=SAB}
C {lab_pin.sym} 5320 800 0 1 {name=lMF19b lab=VSS}
T {SAB keeper TG, matches MF15, MF16} 5240 850 0 0 0.2 0.2 {}

T {----------------------------
 Output drivers
----------------------------} 5640 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 100 0 0 {name=MO2 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5720 70 0 1 {name=lMO2s lab=VDD}
C {lab_pin.sym} 5680 100 0 0 {name=lMO2g lab=SA}
C {lab_pin.sym} 5720 130 0 1 {name=lMO2d lab=Q}
C {lab_pin.sym} 5720 100 0 1 {name=lMO2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5700 300 0 0 {name=MO1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5720 270 0 1 {name=lMO1d lab=Q}
C {lab_pin.sym} 5680 300 0 0 {name=lMO1g lab=SA}
C {lab_pin.sym} 5720 330 0 1 {name=lMO1s lab=VSS}
C {lab_pin.sym} 5720 300 0 1 {name=lMO1b lab=VSS}
T {Q to DAC driver, pmos W=3 so that its rise
keeps pace with the nmos fall of QB} 5640 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5900 100 0 0 {name=MO4 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5920 70 0 1 {name=lMO4s lab=VDD}
C {lab_pin.sym} 5880 100 0 0 {name=lMO4g lab=SAB}
C {lab_pin.sym} 5920 130 0 1 {name=lMO4d lab=QB}
C {lab_pin.sym} 5920 100 0 1 {name=lMO4b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5900 300 0 0 {name=MO3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5920 270 0 1 {name=lMO3d lab=QB}
C {lab_pin.sym} 5880 300 0 0 {name=lMO3g lab=SAB}
C {lab_pin.sym} 5920 330 0 1 {name=lMO3s lab=VSS}
C {lab_pin.sym} 5920 300 0 1 {name=lMO3b lab=VSS}
T {matches Q driver} 5840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6100 100 0 0 {name=MO6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6120 70 0 1 {name=lMO6s lab=VDD}
C {lab_pin.sym} 6080 100 0 0 {name=lMO6g lab=SAB}
C {lab_pin.sym} 6120 130 0 1 {name=lMO6d lab=DX}
C {lab_pin.sym} 6120 100 0 1 {name=lMO6b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6100 300 0 0 {name=MO5 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6120 270 0 1 {name=lMO5d lab=DX}
C {lab_pin.sym} 6080 300 0 0 {name=lMO5g lab=SAB}
C {lab_pin.sym} 6120 330 0 1 {name=lMO5s lab=DXN}
C {lab_pin.sym} 6120 300 0 1 {name=lMO5b lab=VSS}
T {light load on SAB} 6040 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 100 0 0 {name=MO8 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 70 0 1 {name=lMO8s lab=VDD}
C {lab_pin.sym} 6280 100 0 0 {name=lMO8g lab=DX}
C {lab_pin.sym} 6320 130 0 1 {name=lMO8d lab=DOUT}
C {lab_pin.sym} 6320 100 0 1 {name=lMO8b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6300 300 0 0 {name=MO7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 270 0 1 {name=lMO7d lab=DOUT}
C {lab_pin.sym} 6280 300 0 0 {name=lMO7g lab=DX}
C {lab_pin.sym} 6320 330 0 1 {name=lMO7s lab=VSS}
C {lab_pin.sym} 6320 300 0 1 {name=lMO7b lab=VSS}
T {DOUT into 50 fF} 6240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6100 600 0 0 {name=MO10 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6120 570 0 1 {name=lMO10s lab=VDD}
C {lab_pin.sym} 6080 600 0 0 {name=lMO10g lab=SA}
C {lab_pin.sym} 6120 630 0 1 {name=lMO10d lab=DXB}
C {lab_pin.sym} 6120 600 0 1 {name=lMO10b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6100 800 0 0 {name=MO9 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6120 770 0 1 {name=lMO9d lab=DXB}
C {lab_pin.sym} 6080 800 0 0 {name=lMO9g lab=SA}
C {lab_pin.sym} 6120 830 0 1 {name=lMO9s lab=DXBN}
C {lab_pin.sym} 6120 800 0 1 {name=lMO9b lab=VSS}
T {dummy, loads SA as MO5, MO6 load SAB} 6040 850 0 0 0.2 0.2 {}

T {----------------------------
 Power-down gating
----------------------------} 40 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=MC2E L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -530 0 1 {name=lMC2Es lab=VDD}
C {lab_pin.sym} 80 -500 0 0 {name=lMC2Eg lab=EN}
C {lab_pin.sym} 120 -470 0 1 {name=lMC2Ed lab=CKB}
C {lab_pin.sym} 120 -500 0 1 {name=lMC2Eb lab=VDD}
T {holds CKB high, so CK low, while EN is low} 40 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -500 0 0 {name=MC1E L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=lMC1Ed lab=CKN}
C {lab_pin.sym} 280 -500 0 0 {name=lMC1Eg lab=EN}
C {lab_pin.sym} 320 -470 0 1 {name=lMC1Es lab=VSS}
C {lab_pin.sym} 320 -500 0 1 {name=lMC1Eb lab=VSS}
T {EN stack, as MC1} 240 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6100 -500 0 0 {name=MO6E L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6120 -530 0 1 {name=lMO6Es lab=VDD}
C {lab_pin.sym} 6080 -500 0 0 {name=lMO6Eg lab=EN}
C {lab_pin.sym} 6120 -470 0 1 {name=lMO6Ed lab=DX}
C {lab_pin.sym} 6120 -500 0 1 {name=lMO6Eb lab=VDD}
T {DX high, DOUT low, while EN is low} 6040 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 -500 0 0 {name=MO5E L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 -530 0 1 {name=lMO5Ed lab=DXN}
C {lab_pin.sym} 6280 -500 0 0 {name=lMO5Eg lab=EN}
C {lab_pin.sym} 6320 -470 0 1 {name=lMO5Es lab=VSS}
C {lab_pin.sym} 6320 -500 0 1 {name=lMO5Eb lab=VSS}
T {EN stack, as MO5} 6240 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6500 -500 0 0 {name=MO10E L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6520 -530 0 1 {name=lMO10Es lab=VDD}
C {lab_pin.sym} 6480 -500 0 0 {name=lMO10Eg lab=EN}
C {lab_pin.sym} 6520 -470 0 1 {name=lMO10Ed lab=DXB}
C {lab_pin.sym} 6520 -500 0 1 {name=lMO10Eb lab=VDD}
T {matches MO6E} 6440 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6700 -500 0 0 {name=MO9E L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6720 -530 0 1 {name=lMO9Ed lab=DXBN}
C {lab_pin.sym} 6680 -500 0 0 {name=lMO9Eg lab=EN}
C {lab_pin.sym} 6720 -470 0 1 {name=lMO9Es lab=VSS}
C {lab_pin.sym} 6720 -500 0 1 {name=lMO9Eb lab=VSS}
T {matches MO5E} 6640 -450 0 0 0.2 0.2 {}
