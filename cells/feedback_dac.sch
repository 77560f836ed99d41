v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------------
 feedback_dac.sch   reference switches for the two feedback DACs
--------------------------------------------------------------------------} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 100 0 0 {name=p1 lab=Q}
C {iopin.sym} -400 120 0 0 {name=p2 lab=QB}
C {iopin.sym} -400 130 0 0 {name=p11 lab=EN}
C {iopin.sym} -400 140 0 0 {name=p3 lab=VREFP}
C {iopin.sym} -400 160 0 0 {name=p4 lab=VREFN}
C {iopin.sym} -400 180 0 0 {name=p5 lab=YP1}
C {iopin.sym} -400 200 0 0 {name=p6 lab=YN1}
C {iopin.sym} -400 220 0 0 {name=p7 lab=YP2}
C {iopin.sym} -400 240 0 0 {name=p8 lab=YN2}
C {iopin.sym} -400 260 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p10 lab=VSS}

T {----------------------------
 Gate drivers
----------------------------} 40 -170 0 0 0.3 0.3 {}
T {Both chains are identical and equally loaded to avoid skew
between the four outputs. Each gate net has its own driver, gated by EN,
so that every transmission gate opens while EN is low.} 40 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MD2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=lMD2s lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=lMD2g lab=Q}
C {lab_pin.sym} 120 130 0 1 {name=lMD2d lab=QX}
C {lab_pin.sym} 120 100 0 1 {name=lMD2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MD1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=lMD1d lab=QX}
C {lab_pin.sym} 80 300 0 0 {name=lMD1g lab=Q}
C {lab_pin.sym} 120 330 0 1 {name=lMD1s lab=VSS}
C {lab_pin.sym} 120 300 0 1 {name=lMD1b lab=VSS}
T {light load on Q} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MD4 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=lMD4s lab=QNM}
C {lab_pin.sym} 280 100 0 0 {name=lMD4g lab=QX}
C {lab_pin.sym} 320 130 0 1 {name=lMD4d lab=QN}
C {lab_pin.sym} 320 100 0 1 {name=lMD4b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MD3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=lMD3d lab=QN}
C {lab_pin.sym} 280 300 0 0 {name=lMD3g lab=QX}
C {lab_pin.sym} 320 330 0 1 {name=lMD3s lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=lMD3b lab=VSS}
T {NOR with ENB, drives four nmos TG gates} 240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=MD6 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=lMD6s lab=VDD}
C {lab_pin.sym} 480 100 0 0 {name=lMD6g lab=QB}
C {lab_pin.sym} 520 130 0 1 {name=lMD6d lab=QBX}
C {lab_pin.sym} 520 100 0 1 {name=lMD6b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MD5 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=lMD5d lab=QBX}
C {lab_pin.sym} 480 300 0 0 {name=lMD5g lab=QB}
C {lab_pin.sym} 520 330 0 1 {name=lMD5s lab=VSS}
C {lab_pin.sym} 520 300 0 1 {name=lMD5b lab=VSS}
T {matches MD1, MD2} 440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=MD8 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=lMD8s lab=QBNM}
C {lab_pin.sym} 680 100 0 0 {name=lMD8g lab=QBX}
C {lab_pin.sym} 720 130 0 1 {name=lMD8d lab=QBN}
C {lab_pin.sym} 720 100 0 1 {name=lMD8b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MD7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=lMD7d lab=QBN}
C {lab_pin.sym} 680 300 0 0 {name=lMD7g lab=QBX}
C {lab_pin.sym} 720 330 0 1 {name=lMD7s lab=VSS}
C {lab_pin.sym} 720 300 0 1 {name=lMD7b lab=VSS}
T {matches MD3, MD4} 640 350 0 0 0.2 0.2 {}

T {----------------------------
 YP1 switch
----------------------------} 1040 -170 0 0 0.3 0.3 {}
T {The pmos W=6 sets the on-resistance at 1.3 V, the worst
case (1.65 kOhm at ss_cold against a 2.5 kOhm limit).} 1040 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MT2 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=lMT2s lab=YP1}
C {lab_pin.sym} 1080 100 0 0 {name=lMT2g lab=QP}
C {lab_pin.sym} 1120 130 0 1 {name=lMT2d lab=VREFP}
C {lab_pin.sym} 1120 100 0 1 {name=lMT2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MT1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=lMT1d lab=VREFP}
C {lab_pin.sym} 1080 300 0 0 {name=lMT1g lab=QN}
C {lab_pin.sym} 1120 330 0 1 {name=lMT1s lab=YP1}
C {lab_pin.sym} 1120 300 0 1 {name=lMT1b lab=VSS}
T {VREFP leg, Q high} 1040 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MT4 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=lMT4s lab=YP1}
C {lab_pin.sym} 1280 100 0 0 {name=lMT4g lab=QBP}
C {lab_pin.sym} 1320 130 0 1 {name=lMT4d lab=VREFN}
C {lab_pin.sym} 1320 100 0 1 {name=lMT4b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MT3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=lMT3d lab=VREFN}
C {lab_pin.sym} 1280 300 0 0 {name=lMT3g lab=QBN}
C {lab_pin.sym} 1320 330 0 1 {name=lMT3s lab=YP1}
C {lab_pin.sym} 1320 300 0 1 {name=lMT3b lab=VSS}
T {VREFN leg, Q low} 1240 350 0 0 0.2 0.2 {}

T {----------------------------
 YN1 switch
----------------------------} 1640 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=MT6 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=lMT6s lab=YN1}
C {lab_pin.sym} 1680 100 0 0 {name=lMT6g lab=QP}
C {lab_pin.sym} 1720 130 0 1 {name=lMT6d lab=VREFN}
C {lab_pin.sym} 1720 100 0 1 {name=lMT6b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MT5 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=lMT5d lab=VREFN}
C {lab_pin.sym} 1680 300 0 0 {name=lMT5g lab=QN}
C {lab_pin.sym} 1720 330 0 1 {name=lMT5s lab=YN1}
C {lab_pin.sym} 1720 300 0 1 {name=lMT5b lab=VSS}
T {VREFN leg, Q high} 1640 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=MT8 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=lMT8s lab=YN1}
C {lab_pin.sym} 1880 100 0 0 {name=lMT8g lab=QBP}
C {lab_pin.sym} 1920 130 0 1 {name=lMT8d lab=VREFP}
C {lab_pin.sym} 1920 100 0 1 {name=lMT8b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=MT7 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 270 0 1 {name=lMT7d lab=VREFP}
C {lab_pin.sym} 1880 300 0 0 {name=lMT7g lab=QBN}
C {lab_pin.sym} 1920 330 0 1 {name=lMT7s lab=YN1}
C {lab_pin.sym} 1920 300 0 1 {name=lMT7b lab=VSS}
T {VREFP leg, Q low} 1840 350 0 0 0.2 0.2 {}

T {----------------------------
 YP2 switch
----------------------------} 2240 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 100 0 0 {name=MT10 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=lMT10s lab=YP2}
C {lab_pin.sym} 2280 100 0 0 {name=lMT10g lab=QP}
C {lab_pin.sym} 2320 130 0 1 {name=lMT10d lab=VREFP}
C {lab_pin.sym} 2320 100 0 1 {name=lMT10b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=MT9 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=lMT9d lab=VREFP}
C {lab_pin.sym} 2280 300 0 0 {name=lMT9g lab=QN}
C {lab_pin.sym} 2320 330 0 1 {name=lMT9s lab=YP2}
C {lab_pin.sym} 2320 300 0 1 {name=lMT9b lab=VSS}
T {same as YP1} 2240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 100 0 0 {name=MT12 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 70 0 1 {name=lMT12s lab=YP2}
C {lab_pin.sym} 2480 100 0 0 {name=lMT12g lab=QBP}
C {lab_pin.sym} 2520 130 0 1 {name=lMT12d lab=VREFN}
C {lab_pin.sym} 2520 100 0 1 {name=lMT12b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=MT11 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 270 0 1 {name=lMT11d lab=VREFN}
C {lab_pin.sym} 2480 300 0 0 {name=lMT11g lab=QBN}
C {lab_pin.sym} 2520 330 0 1 {name=lMT11s lab=YP2}
C {lab_pin.sym} 2520 300 0 1 {name=lMT11b lab=VSS}
T {same as YP1} 2440 350 0 0 0.2 0.2 {}

T {----------------------------
 YN2 switch
----------------------------} 2840 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 100 0 0 {name=MT14 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 70 0 1 {name=lMT14s lab=YN2}
C {lab_pin.sym} 2880 100 0 0 {name=lMT14g lab=QP}
C {lab_pin.sym} 2920 130 0 1 {name=lMT14d lab=VREFN}
C {lab_pin.sym} 2920 100 0 1 {name=lMT14b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2900 300 0 0 {name=MT13 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 270 0 1 {name=lMT13d lab=VREFN}
C {lab_pin.sym} 2880 300 0 0 {name=lMT13g lab=QN}
C {lab_pin.sym} 2920 330 0 1 {name=lMT13s lab=YN2}
C {lab_pin.sym} 2920 300 0 1 {name=lMT13b lab=VSS}
T {same as YN1} 2840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 100 0 0 {name=MT16 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 70 0 1 {name=lMT16s lab=YN2}
C {lab_pin.sym} 3080 100 0 0 {name=lMT16g lab=QBP}
C {lab_pin.sym} 3120 130 0 1 {name=lMT16d lab=VREFP}
C {lab_pin.sym} 3120 100 0 1 {name=lMT16b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3100 300 0 0 {name=MT15 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 270 0 1 {name=lMT15d lab=VREFP}
C {lab_pin.sym} 3080 300 0 0 {name=lMT15g lab=QBN}
C {lab_pin.sym} 3120 330 0 1 {name=lMT15s lab=YN2}
C {lab_pin.sym} 3120 300 0 1 {name=lMT15b lab=VSS}
T {same as YN1} 3040 350 0 0 0.2 0.2 {}

T {----------------------------
 Power-down gating
----------------------------} 40 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -600 0 0 {name=MD4E L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -630 0 1 {name=lMD4Es lab=VDD}
C {lab_pin.sym} 80 -600 0 0 {name=lMD4Eg lab=ENB}
C {lab_pin.sym} 120 -570 0 1 {name=lMD4Ed lab=QNM}
C {lab_pin.sym} 120 -600 0 1 {name=lMD4Eb lab=VDD}
T {series with MD4} 40 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=MD3E L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -630 0 1 {name=lMD3Ed lab=QN}
C {lab_pin.sym} 280 -600 0 0 {name=lMD3Eg lab=ENB}
C {lab_pin.sym} 320 -570 0 1 {name=lMD3Es lab=VSS}
C {lab_pin.sym} 320 -600 0 1 {name=lMD3Eb lab=VSS}
T {pulls QN low while EN is low} 240 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=MD8E L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -630 0 1 {name=lMD8Es lab=VDD}
C {lab_pin.sym} 480 -600 0 0 {name=lMD8Eg lab=ENB}
C {lab_pin.sym} 520 -570 0 1 {name=lMD8Ed lab=QBNM}
C {lab_pin.sym} 520 -600 0 1 {name=lMD8Eb lab=VDD}
T {matches MD4E} 440 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -600 0 0 {name=MD7E L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -630 0 1 {name=lMD7Ed lab=QBN}
C {lab_pin.sym} 680 -600 0 0 {name=lMD7Eg lab=ENB}
C {lab_pin.sym} 720 -570 0 1 {name=lMD7Es lab=VSS}
C {lab_pin.sym} 720 -600 0 1 {name=lMD7Eb lab=VSS}
T {matches MD3E} 640 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=MD10 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -630 0 1 {name=lMD10s lab=VDD}
C {lab_pin.sym} 880 -600 0 0 {name=lMD10g lab=QX}
C {lab_pin.sym} 920 -570 0 1 {name=lMD10d lab=QBP}
C {lab_pin.sym} 920 -600 0 1 {name=lMD10b lab=VDD}
T {NAND with EN, four pmos TG gates} 840 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -600 0 0 {name=MD10E L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 1 {name=lMD10Es lab=VDD}
C {lab_pin.sym} 1080 -600 0 0 {name=lMD10Eg lab=EN}
C {lab_pin.sym} 1120 -570 0 1 {name=lMD10Ed lab=QBP}
C {lab_pin.sym} 1120 -600 0 1 {name=lMD10Eb lab=VDD}
T {holds QBP high while EN is low} 1040 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -600 0 0 {name=MD9 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -630 0 1 {name=lMD9d lab=QBP}
C {lab_pin.sym} 1280 -600 0 0 {name=lMD9g lab=QX}
C {lab_pin.sym} 1320 -570 0 1 {name=lMD9s lab=QBPM}
C {lab_pin.sym} 1320 -600 0 1 {name=lMD9b lab=VSS}
T {stack of two at W=6, as the old W=3} 1240 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -600 0 0 {name=MD9E L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 1 {name=lMD9Ed lab=QBPM}
C {lab_pin.sym} 1480 -600 0 0 {name=lMD9Eg lab=EN}
C {lab_pin.sym} 1520 -570 0 1 {name=lMD9Es lab=VSS}
C {lab_pin.sym} 1520 -600 0 1 {name=lMD9Eb lab=VSS}
T {EN stack} 1440 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -600 0 0 {name=MD12 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -630 0 1 {name=lMD12s lab=VDD}
C {lab_pin.sym} 1680 -600 0 0 {name=lMD12g lab=QBX}
C {lab_pin.sym} 1720 -570 0 1 {name=lMD12d lab=QP}
C {lab_pin.sym} 1720 -600 0 1 {name=lMD12b lab=VDD}
T {matches MD10} 1640 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -600 0 0 {name=MD12E L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -630 0 1 {name=lMD12Es lab=VDD}
C {lab_pin.sym} 1880 -600 0 0 {name=lMD12Eg lab=EN}
C {lab_pin.sym} 1920 -570 0 1 {name=lMD12Ed lab=QP}
C {lab_pin.sym} 1920 -600 0 1 {name=lMD12Eb lab=VDD}
T {matches MD10E} 1840 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -600 0 0 {name=MD11 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 1 {name=lMD11d lab=QP}
C {lab_pin.sym} 2080 -600 0 0 {name=lMD11g lab=QBX}
C {lab_pin.sym} 2120 -570 0 1 {name=lMD11s lab=QPM}
C {lab_pin.sym} 2120 -600 0 1 {name=lMD11b lab=VSS}
T {matches MD9} 2040 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -600 0 0 {name=MD11E L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -630 0 1 {name=lMD11Ed lab=QPM}
C {lab_pin.sym} 2280 -600 0 0 {name=lMD11Eg lab=EN}
C {lab_pin.sym} 2320 -570 0 1 {name=lMD11Es lab=VSS}
C {lab_pin.sym} 2320 -600 0 1 {name=lMD11Eb lab=VSS}
T {matches MD9E} 2240 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -600 0 0 {name=MD14 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -630 0 1 {name=lMD14s lab=VDD}
C {lab_pin.sym} 2480 -600 0 0 {name=lMD14g lab=EN}
C {lab_pin.sym} 2520 -570 0 1 {name=lMD14d lab=ENB}
C {lab_pin.sym} 2520 -600 0 1 {name=lMD14b lab=VDD}
T {ENB for both NORs} 2440 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -600 0 0 {name=MD13 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -630 0 1 {name=lMD13d lab=ENB}
C {lab_pin.sym} 2680 -600 0 0 {name=lMD13g lab=EN}
C {lab_pin.sym} 2720 -570 0 1 {name=lMD13s lab=VSS}
C {lab_pin.sym} 2720 -600 0 1 {name=lMD13b lab=VSS}
T {static, small} 2640 -550 0 0 0.2 0.2 {}
