v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------------
 integrator_second.sch   second active-RC integrator with Miller OTA
--------------------------------------------------------------------------} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=INP}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=D2P}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=D2N}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=VCM}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=IBIAS}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -20 0 0 {name=p10 lab=VSS}

T {-- Integrator passives -------------------------------------------------} 100 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=RZP L=61.83 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l13 lab=XP}
C {lab_pin.sym} 1000 30 0 1 {name=l14 lab=ZP}
C {lab_pin.sym} 980 0 0 0 {name=l15 lab=VSS}
T {62.5 kOhm, sets K0. One unit, as drawn, because the
model's amplifier bench needs one device from XP to ZP.} 940 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=RZN L=61.83 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l16 lab=XN}
C {lab_pin.sym} 1200 30 0 1 {name=l17 lab=ZN}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=VSS}
T {62.5 kOhm, sets K0} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C2P model=cap_mim_m3_1 W=11.19 L=11.19 MF=7 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l19 lab=ZP}
C {lab_pin.sym} 1400 30 0 1 {name=l20 lab=OUTN}
T {1.80 pF, from Rd2 and kd2} 1340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C2N model=cap_mim_m3_1 W=11.19 L=11.19 MF=7 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l21 lab=ZN}
C {lab_pin.sym} 1600 30 0 1 {name=l22 lab=OUTP}
T {1.80 pF, from Rd2 and kd2} 1540 60 0 0 0.2 0.2 {}
T {C2 keeps its bottom plate on the output to hold the plate parasitic off the summing node.} 1340 100 0 0 0.2 0.2 {}

T {-- Bias ----------------------------------------------------------------} 100 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=MPB L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l23 lab=IBIAS}
C {lab_pin.sym} 180 400 0 0 {name=l24 lab=IBIAS}
C {lab_pin.sym} 220 370 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 220 400 0 1 {name=l26 lab=VDD}
T {IBIAS diode, 10 uA} 140 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=MPM L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 430 0 1 {name=l27 lab=NBIAS}
C {lab_pin.sym} 380 400 0 0 {name=l28 lab=IBIAS}
C {lab_pin.sym} 420 370 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 420 400 0 1 {name=l30 lab=VDD}
T {half mirror, about 5.6 uA} 340 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNB L=1 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l31 lab=NBIAS}
C {lab_pin.sym} 580 400 0 0 {name=l32 lab=NBIAS}
C {lab_pin.sym} 620 430 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l34 lab=VSS}
T {NMOS unit finger} 540 470 0 0 0.2 0.2 {}

T {-- First stage ---------------------------------------------------------} 100 650 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 800 0 0 {name=M1 L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l35 lab=MIDP}
C {lab_pin.sym} 180 800 0 0 {name=l36 lab=XP}
C {lab_pin.sym} 220 830 0 1 {name=l37 lab=TAIL}
C {lab_pin.sym} 220 800 0 1 {name=l38 lab=VSS}
T {lvt pair, weak inversion} 140 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=M2 L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l39 lab=MIDN}
C {lab_pin.sym} 380 800 0 0 {name=l40 lab=XN}
C {lab_pin.sym} 420 830 0 1 {name=l41 lab=TAIL}
C {lab_pin.sym} 420 800 0 1 {name=l42 lab=VSS}
T {lvt pair, weak inversion} 340 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MTAIL L=1 W=36 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l43 lab=TAIL}
C {lab_pin.sym} 580 800 0 0 {name=l44 lab=NBIAS}
C {lab_pin.sym} 620 830 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 620 800 0 1 {name=l46 lab=VSS}
T {tail, 6 units} 540 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=M3 L=1 W=30 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 830 0 1 {name=l47 lab=MIDP}
C {lab_pin.sym} 780 800 0 0 {name=l48 lab=PLOAD}
C {lab_pin.sym} 820 770 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 820 800 0 1 {name=l50 lab=VDD}
T {Wide loads stay saturated at ff_hot,
where M5 leaves them only 0.3 V.} 740 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 800 0 0 {name=M4 L=1 W=30 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 830 0 1 {name=l51 lab=MIDN}
C {lab_pin.sym} 980 800 0 0 {name=l52 lab=PLOAD}
C {lab_pin.sym} 1020 770 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1020 800 0 1 {name=l54 lab=VDD}
T {load, 3 fingers} 940 920 0 0 0.2 0.2 {}

T {-- Second stage and compensation --------------------------------------} 100 1050 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1200 0 0 {name=M5 L=0.8 W=54 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1230 0 1 {name=l55 lab=OUTP}
C {lab_pin.sym} 180 1200 0 0 {name=l56 lab=MIDP}
C {lab_pin.sym} 220 1170 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 220 1200 0 1 {name=l58 lab=VDD}
T {driver, wide for swing} 140 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 0 {name=M6 L=0.8 W=54 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l59 lab=OUTN}
C {lab_pin.sym} 380 1200 0 0 {name=l60 lab=MIDN}
C {lab_pin.sym} 420 1170 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 420 1200 0 1 {name=l62 lab=VDD}
T {driver, wide for swing} 340 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M7 L=1 W=36 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l63 lab=OUTP}
C {lab_pin.sym} 580 1200 0 0 {name=l64 lab=NBIAS}
C {lab_pin.sym} 620 1230 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 620 1200 0 1 {name=l66 lab=VSS}
T {sink, 6 units} 540 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M8 L=1 W=36 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l67 lab=OUTN}
C {lab_pin.sym} 780 1200 0 0 {name=l68 lab=NBIAS}
C {lab_pin.sym} 820 1230 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l70 lab=VSS}
T {sink, 6 units} 740 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1200 0 0 {name=RCP L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1170 0 1 {name=l71 lab=MIDP}
C {lab_pin.sym} 1000 1230 0 1 {name=l72 lab=COMPP}
C {lab_pin.sym} 980 1200 0 0 {name=l73 lab=VSS}
T {Rc (about 5.2 kOhm) keeps the loop crossing near 40 MHz. At 11 kOhm the
gain through Rz stays flat near 0 dB and crosses above 100 MHz with 55 degrees.} 940 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1200 0 0 {name=RCN L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1170 0 1 {name=l74 lab=MIDN}
C {lab_pin.sym} 1200 1230 0 1 {name=l75 lab=COMPN}
C {lab_pin.sym} 1180 1200 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1200 0 0 {name=CCP model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 1 {name=l77 lab=COMPP}
C {lab_pin.sym} 1400 1230 0 1 {name=l78 lab=OUTP}
T {Miller cap, 0.9 pF} 1340 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1200 0 0 {name=CCN model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 1 {name=l79 lab=COMPN}
C {lab_pin.sym} 1600 1230 0 1 {name=l80 lab=OUTN}

T {-- Common-mode feedback ------------------------------------------------} 100 1450 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1600 0 0 {name=MC1 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l81 lab=PLOAD}
C {lab_pin.sym} 180 1600 0 0 {name=l82 lab=CMS}
C {lab_pin.sym} 220 1630 0 1 {name=l83 lab=CMTAIL}
C {lab_pin.sym} 220 1600 0 1 {name=l84 lab=VSS}
T {A long, narrow pair keeps the CM crossover
well below the PLOAD pole.} 140 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1600 0 0 {name=MC2 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l85 lab=CMREF}
C {lab_pin.sym} 380 1600 0 0 {name=l86 lab=VCM}
C {lab_pin.sym} 420 1630 0 1 {name=l87 lab=CMTAIL}
C {lab_pin.sym} 420 1600 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=MTAILCM L=1 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l89 lab=CMTAIL}
C {lab_pin.sym} 580 1600 0 0 {name=l90 lab=NBIAS}
C {lab_pin.sym} 620 1630 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 620 1600 0 1 {name=l92 lab=VSS}
T {CMFB tail, 2 units} 540 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1600 0 0 {name=MC3 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1630 0 1 {name=l93 lab=PLOAD}
C {lab_pin.sym} 780 1600 0 0 {name=l94 lab=PLOAD}
C {lab_pin.sym} 820 1570 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 820 1600 0 1 {name=l96 lab=VDD}
T {one load finger} 740 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1600 0 0 {name=MC4 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1630 0 1 {name=l97 lab=CMREF}
C {lab_pin.sym} 980 1600 0 0 {name=l98 lab=CMREF}
C {lab_pin.sym} 1020 1570 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1020 1600 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1600 0 0 {name=RSP L=430 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1570 0 1 {name=l101 lab=OUTP}
C {lab_pin.sym} 1200 1630 0 1 {name=l102 lab=CMS}
C {lab_pin.sym} 1180 1600 0 0 {name=l103 lab=VSS}
T {CM sense, 400 kOhm} 1140 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1600 0 0 {name=RSN L=430 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1570 0 1 {name=l104 lab=OUTN}
C {lab_pin.sym} 1400 1630 0 1 {name=l105 lab=CMS}
C {lab_pin.sym} 1380 1600 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1600 0 0 {name=CSP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1570 0 1 {name=l107 lab=CMS}
C {lab_pin.sym} 1600 1630 0 1 {name=l108 lab=OUTP}
T {sense lead, 50 fF} 1540 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1600 0 0 {name=CSN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1570 0 1 {name=l109 lab=CMS}
C {lab_pin.sym} 1800 1630 0 1 {name=l110 lab=OUTN}
T {Keep every other gate off CMS, because the CM stability bench breaks the loop at the MC1 gate.} 1140 1720 0 0 0.2 0.2 {}

T {-- Rd2 chains ----------------------------------------------------------} 100 1850 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 2000 0 0 {name=RD2P1 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 160 1970 0 1 {name=l200 lab=D2P}
C {lab_pin.sym} 160 2030 0 1 {name=l201 lab=rd2p_1}
C {lab_pin.sym} 140 2000 0 0 {name=l202 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 2000 0 0 {name=RD2P2 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 220 1970 0 1 {name=l203 lab=rd2p_1}
C {lab_pin.sym} 220 2030 0 1 {name=l204 lab=rd2p_2}
C {lab_pin.sym} 200 2000 0 0 {name=l205 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 2000 0 0 {name=RD2P3 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 280 1970 0 1 {name=l206 lab=rd2p_2}
C {lab_pin.sym} 280 2030 0 1 {name=l207 lab=rd2p_3}
C {lab_pin.sym} 260 2000 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 2000 0 0 {name=RD2P4 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 340 1970 0 1 {name=l209 lab=rd2p_3}
C {lab_pin.sym} 340 2030 0 1 {name=l210 lab=rd2p_4}
C {lab_pin.sym} 320 2000 0 0 {name=l211 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 2000 0 0 {name=RD2P5 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1970 0 1 {name=l212 lab=rd2p_4}
C {lab_pin.sym} 400 2030 0 1 {name=l213 lab=rd2p_5}
C {lab_pin.sym} 380 2000 0 0 {name=l214 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 2000 0 0 {name=RD2P6 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 460 1970 0 1 {name=l215 lab=rd2p_5}
C {lab_pin.sym} 460 2030 0 1 {name=l216 lab=rd2p_6}
C {lab_pin.sym} 440 2000 0 0 {name=l217 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 2000 0 0 {name=RD2P7 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 1970 0 1 {name=l218 lab=rd2p_6}
C {lab_pin.sym} 520 2030 0 1 {name=l219 lab=rd2p_7}
C {lab_pin.sym} 500 2000 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 2000 0 0 {name=RD2P8 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 580 1970 0 1 {name=l221 lab=rd2p_7}
C {lab_pin.sym} 580 2030 0 1 {name=l222 lab=rd2p_8}
C {lab_pin.sym} 560 2000 0 0 {name=l223 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 2000 0 0 {name=RD2P9 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 1970 0 1 {name=l224 lab=rd2p_8}
C {lab_pin.sym} 640 2030 0 1 {name=l225 lab=rd2p_9}
C {lab_pin.sym} 620 2000 0 0 {name=l226 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 2000 0 0 {name=RD2P10 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 1970 0 1 {name=l227 lab=rd2p_9}
C {lab_pin.sym} 700 2030 0 1 {name=l228 lab=rd2p_10}
C {lab_pin.sym} 680 2000 0 0 {name=l229 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 2000 0 0 {name=RD2P11 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 760 1970 0 1 {name=l230 lab=rd2p_10}
C {lab_pin.sym} 760 2030 0 1 {name=l231 lab=rd2p_11}
C {lab_pin.sym} 740 2000 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 2000 0 0 {name=RD2P12 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 820 1970 0 1 {name=l233 lab=rd2p_11}
C {lab_pin.sym} 820 2030 0 1 {name=l234 lab=rd2p_12}
C {lab_pin.sym} 800 2000 0 0 {name=l235 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 2000 0 0 {name=RD2P13 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 880 1970 0 1 {name=l236 lab=rd2p_12}
C {lab_pin.sym} 880 2030 0 1 {name=l237 lab=rd2p_13}
C {lab_pin.sym} 860 2000 0 0 {name=l238 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 2000 0 0 {name=RD2P14 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 940 1970 0 1 {name=l239 lab=rd2p_13}
C {lab_pin.sym} 940 2030 0 1 {name=l240 lab=rd2p_14}
C {lab_pin.sym} 920 2000 0 0 {name=l241 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 2000 0 0 {name=RD2P15 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1970 0 1 {name=l242 lab=rd2p_14}
C {lab_pin.sym} 1000 2030 0 1 {name=l243 lab=rd2p_15}
C {lab_pin.sym} 980 2000 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1060 2000 0 0 {name=RD2P16 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 1970 0 1 {name=l245 lab=rd2p_15}
C {lab_pin.sym} 1060 2030 0 1 {name=l246 lab=rd2p_16}
C {lab_pin.sym} 1040 2000 0 0 {name=l247 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 2000 0 0 {name=RD2P17 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 1970 0 1 {name=l248 lab=rd2p_16}
C {lab_pin.sym} 1120 2030 0 1 {name=l249 lab=rd2p_17}
C {lab_pin.sym} 1100 2000 0 0 {name=l250 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1180 2000 0 0 {name=RD2P18 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1180 1970 0 1 {name=l251 lab=rd2p_17}
C {lab_pin.sym} 1180 2030 0 1 {name=l252 lab=rd2p_18}
C {lab_pin.sym} 1160 2000 0 0 {name=l253 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 2000 0 0 {name=RD2P19 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 1970 0 1 {name=l254 lab=rd2p_18}
C {lab_pin.sym} 1240 2030 0 1 {name=l255 lab=rd2p_19}
C {lab_pin.sym} 1220 2000 0 0 {name=l256 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 2000 0 0 {name=RD2P20 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1970 0 1 {name=l257 lab=rd2p_19}
C {lab_pin.sym} 1300 2030 0 1 {name=l258 lab=rd2p_20}
C {lab_pin.sym} 1280 2000 0 0 {name=l259 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 2000 0 0 {name=RD2P21 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 1970 0 1 {name=l260 lab=rd2p_20}
C {lab_pin.sym} 1360 2030 0 1 {name=l261 lab=rd2p_21}
C {lab_pin.sym} 1340 2000 0 0 {name=l262 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1420 2000 0 0 {name=RD2P22 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1420 1970 0 1 {name=l263 lab=rd2p_21}
C {lab_pin.sym} 1420 2030 0 1 {name=l264 lab=rd2p_22}
C {lab_pin.sym} 1400 2000 0 0 {name=l265 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 2000 0 0 {name=RD2P23 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 1970 0 1 {name=l266 lab=rd2p_22}
C {lab_pin.sym} 1480 2030 0 1 {name=l267 lab=rd2p_23}
C {lab_pin.sym} 1460 2000 0 0 {name=l268 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1540 2000 0 0 {name=RD2P24 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1540 1970 0 1 {name=l269 lab=rd2p_23}
C {lab_pin.sym} 1540 2030 0 1 {name=l270 lab=rd2p_24}
C {lab_pin.sym} 1520 2000 0 0 {name=l271 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 2000 0 0 {name=RD2P25 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1970 0 1 {name=l272 lab=rd2p_24}
C {lab_pin.sym} 1600 2030 0 1 {name=l273 lab=XP}
C {lab_pin.sym} 1580 2000 0 0 {name=l274 lab=VSS}
T {684 kOhm, RC line limit: 25 units of 26.54 um in series, as drawn,
684.1 kOhm at tt with their heads (686.85 um as one device).} 160 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 2250 0 0 {name=RD2N1 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 160 2220 0 1 {name=l275 lab=D2N}
C {lab_pin.sym} 160 2280 0 1 {name=l276 lab=rd2n_1}
C {lab_pin.sym} 140 2250 0 0 {name=l277 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 2250 0 0 {name=RD2N2 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 220 2220 0 1 {name=l278 lab=rd2n_1}
C {lab_pin.sym} 220 2280 0 1 {name=l279 lab=rd2n_2}
C {lab_pin.sym} 200 2250 0 0 {name=l280 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 2250 0 0 {name=RD2N3 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 280 2220 0 1 {name=l281 lab=rd2n_2}
C {lab_pin.sym} 280 2280 0 1 {name=l282 lab=rd2n_3}
C {lab_pin.sym} 260 2250 0 0 {name=l283 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 2250 0 0 {name=RD2N4 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 340 2220 0 1 {name=l284 lab=rd2n_3}
C {lab_pin.sym} 340 2280 0 1 {name=l285 lab=rd2n_4}
C {lab_pin.sym} 320 2250 0 0 {name=l286 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 2250 0 0 {name=RD2N5 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 2220 0 1 {name=l287 lab=rd2n_4}
C {lab_pin.sym} 400 2280 0 1 {name=l288 lab=rd2n_5}
C {lab_pin.sym} 380 2250 0 0 {name=l289 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 2250 0 0 {name=RD2N6 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 460 2220 0 1 {name=l290 lab=rd2n_5}
C {lab_pin.sym} 460 2280 0 1 {name=l291 lab=rd2n_6}
C {lab_pin.sym} 440 2250 0 0 {name=l292 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 2250 0 0 {name=RD2N7 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 2220 0 1 {name=l293 lab=rd2n_6}
C {lab_pin.sym} 520 2280 0 1 {name=l294 lab=rd2n_7}
C {lab_pin.sym} 500 2250 0 0 {name=l295 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 2250 0 0 {name=RD2N8 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 580 2220 0 1 {name=l296 lab=rd2n_7}
C {lab_pin.sym} 580 2280 0 1 {name=l297 lab=rd2n_8}
C {lab_pin.sym} 560 2250 0 0 {name=l298 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 2250 0 0 {name=RD2N9 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 2220 0 1 {name=l299 lab=rd2n_8}
C {lab_pin.sym} 640 2280 0 1 {name=l300 lab=rd2n_9}
C {lab_pin.sym} 620 2250 0 0 {name=l301 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 2250 0 0 {name=RD2N10 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 2220 0 1 {name=l302 lab=rd2n_9}
C {lab_pin.sym} 700 2280 0 1 {name=l303 lab=rd2n_10}
C {lab_pin.sym} 680 2250 0 0 {name=l304 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 2250 0 0 {name=RD2N11 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 760 2220 0 1 {name=l305 lab=rd2n_10}
C {lab_pin.sym} 760 2280 0 1 {name=l306 lab=rd2n_11}
C {lab_pin.sym} 740 2250 0 0 {name=l307 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 2250 0 0 {name=RD2N12 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 820 2220 0 1 {name=l308 lab=rd2n_11}
C {lab_pin.sym} 820 2280 0 1 {name=l309 lab=rd2n_12}
C {lab_pin.sym} 800 2250 0 0 {name=l310 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 2250 0 0 {name=RD2N13 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 880 2220 0 1 {name=l311 lab=rd2n_12}
C {lab_pin.sym} 880 2280 0 1 {name=l312 lab=rd2n_13}
C {lab_pin.sym} 860 2250 0 0 {name=l313 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 2250 0 0 {name=RD2N14 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 940 2220 0 1 {name=l314 lab=rd2n_13}
C {lab_pin.sym} 940 2280 0 1 {name=l315 lab=rd2n_14}
C {lab_pin.sym} 920 2250 0 0 {name=l316 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 2250 0 0 {name=RD2N15 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2220 0 1 {name=l317 lab=rd2n_14}
C {lab_pin.sym} 1000 2280 0 1 {name=l318 lab=rd2n_15}
C {lab_pin.sym} 980 2250 0 0 {name=l319 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1060 2250 0 0 {name=RD2N16 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 2220 0 1 {name=l320 lab=rd2n_15}
C {lab_pin.sym} 1060 2280 0 1 {name=l321 lab=rd2n_16}
C {lab_pin.sym} 1040 2250 0 0 {name=l322 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 2250 0 0 {name=RD2N17 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 2220 0 1 {name=l323 lab=rd2n_16}
C {lab_pin.sym} 1120 2280 0 1 {name=l324 lab=rd2n_17}
C {lab_pin.sym} 1100 2250 0 0 {name=l325 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1180 2250 0 0 {name=RD2N18 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1180 2220 0 1 {name=l326 lab=rd2n_17}
C {lab_pin.sym} 1180 2280 0 1 {name=l327 lab=rd2n_18}
C {lab_pin.sym} 1160 2250 0 0 {name=l328 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 2250 0 0 {name=RD2N19 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 2220 0 1 {name=l329 lab=rd2n_18}
C {lab_pin.sym} 1240 2280 0 1 {name=l330 lab=rd2n_19}
C {lab_pin.sym} 1220 2250 0 0 {name=l331 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 2250 0 0 {name=RD2N20 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 2220 0 1 {name=l332 lab=rd2n_19}
C {lab_pin.sym} 1300 2280 0 1 {name=l333 lab=rd2n_20}
C {lab_pin.sym} 1280 2250 0 0 {name=l334 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 2250 0 0 {name=RD2N21 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 2220 0 1 {name=l335 lab=rd2n_20}
C {lab_pin.sym} 1360 2280 0 1 {name=l336 lab=rd2n_21}
C {lab_pin.sym} 1340 2250 0 0 {name=l337 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1420 2250 0 0 {name=RD2N22 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1420 2220 0 1 {name=l338 lab=rd2n_21}
C {lab_pin.sym} 1420 2280 0 1 {name=l339 lab=rd2n_22}
C {lab_pin.sym} 1400 2250 0 0 {name=l340 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 2250 0 0 {name=RD2N23 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 2220 0 1 {name=l341 lab=rd2n_22}
C {lab_pin.sym} 1480 2280 0 1 {name=l342 lab=rd2n_23}
C {lab_pin.sym} 1460 2250 0 0 {name=l343 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1540 2250 0 0 {name=RD2N24 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1540 2220 0 1 {name=l344 lab=rd2n_23}
C {lab_pin.sym} 1540 2280 0 1 {name=l345 lab=rd2n_24}
C {lab_pin.sym} 1520 2250 0 0 {name=l346 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 2250 0 0 {name=RD2N25 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2220 0 1 {name=l347 lab=rd2n_24}
C {lab_pin.sym} 1600 2280 0 1 {name=l348 lab=XN}
C {lab_pin.sym} 1580 2250 0 0 {name=l349 lab=VSS}
T {684 kOhm, RC line limit: 25 units of 26.54 um in series, as drawn,
684.1 kOhm at tt with their heads (686.85 um as one device).} 160 2310 0 0 0.2 0.2 {}

T {-- R21 chains ----------------------------------------------------------} 100 2250 0 0 0.3 0.3 {}
T {356 kOhm, from k21: 13 units of 26.54 um, 355.8 kOhm at tt with their heads} 100 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 2400 0 0 {name=R21P1 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 160 2370 0 1 {name=lr300 lab=INP}
C {lab_pin.sym} 160 2430 0 1 {name=lr301 lab=r21p_1}
C {lab_pin.sym} 140 2400 0 0 {name=lr302 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 2400 0 0 {name=R21P2 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 220 2370 0 1 {name=lr303 lab=r21p_1}
C {lab_pin.sym} 220 2430 0 1 {name=lr304 lab=r21p_2}
C {lab_pin.sym} 200 2400 0 0 {name=lr305 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 2400 0 0 {name=R21P3 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 280 2370 0 1 {name=lr306 lab=r21p_2}
C {lab_pin.sym} 280 2430 0 1 {name=lr307 lab=r21p_3}
C {lab_pin.sym} 260 2400 0 0 {name=lr308 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 2400 0 0 {name=R21P4 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 340 2370 0 1 {name=lr309 lab=r21p_3}
C {lab_pin.sym} 340 2430 0 1 {name=lr310 lab=r21p_4}
C {lab_pin.sym} 320 2400 0 0 {name=lr311 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 2400 0 0 {name=R21P5 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 2370 0 1 {name=lr312 lab=r21p_4}
C {lab_pin.sym} 400 2430 0 1 {name=lr313 lab=r21p_5}
C {lab_pin.sym} 380 2400 0 0 {name=lr314 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 2400 0 0 {name=R21P6 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 460 2370 0 1 {name=lr315 lab=r21p_5}
C {lab_pin.sym} 460 2430 0 1 {name=lr316 lab=r21p_6}
C {lab_pin.sym} 440 2400 0 0 {name=lr317 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 2400 0 0 {name=R21P7 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 2370 0 1 {name=lr318 lab=r21p_6}
C {lab_pin.sym} 520 2430 0 1 {name=lr319 lab=r21p_7}
C {lab_pin.sym} 500 2400 0 0 {name=lr320 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 2400 0 0 {name=R21P8 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 580 2370 0 1 {name=lr321 lab=r21p_7}
C {lab_pin.sym} 580 2430 0 1 {name=lr322 lab=r21p_8}
C {lab_pin.sym} 560 2400 0 0 {name=lr323 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 2400 0 0 {name=R21P9 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 2370 0 1 {name=lr324 lab=r21p_8}
C {lab_pin.sym} 640 2430 0 1 {name=lr325 lab=r21p_9}
C {lab_pin.sym} 620 2400 0 0 {name=lr326 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 2400 0 0 {name=R21P10 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 2370 0 1 {name=lr327 lab=r21p_9}
C {lab_pin.sym} 700 2430 0 1 {name=lr328 lab=r21p_10}
C {lab_pin.sym} 680 2400 0 0 {name=lr329 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 2400 0 0 {name=R21P11 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 760 2370 0 1 {name=lr330 lab=r21p_10}
C {lab_pin.sym} 760 2430 0 1 {name=lr331 lab=r21p_11}
C {lab_pin.sym} 740 2400 0 0 {name=lr332 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 2400 0 0 {name=R21P12 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 820 2370 0 1 {name=lr333 lab=r21p_11}
C {lab_pin.sym} 820 2430 0 1 {name=lr334 lab=r21p_12}
C {lab_pin.sym} 800 2400 0 0 {name=lr335 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 2400 0 0 {name=R21P13 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 880 2370 0 1 {name=lr336 lab=r21p_12}
C {lab_pin.sym} 880 2430 0 1 {name=lr337 lab=XP}
C {lab_pin.sym} 860 2400 0 0 {name=lr338 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 2600 0 0 {name=R21N1 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 160 2570 0 1 {name=lr339 lab=INN}
C {lab_pin.sym} 160 2630 0 1 {name=lr340 lab=r21n_1}
C {lab_pin.sym} 140 2600 0 0 {name=lr341 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 2600 0 0 {name=R21N2 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 220 2570 0 1 {name=lr342 lab=r21n_1}
C {lab_pin.sym} 220 2630 0 1 {name=lr343 lab=r21n_2}
C {lab_pin.sym} 200 2600 0 0 {name=lr344 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 2600 0 0 {name=R21N3 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 280 2570 0 1 {name=lr345 lab=r21n_2}
C {lab_pin.sym} 280 2630 0 1 {name=lr346 lab=r21n_3}
C {lab_pin.sym} 260 2600 0 0 {name=lr347 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 2600 0 0 {name=R21N4 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 340 2570 0 1 {name=lr348 lab=r21n_3}
C {lab_pin.sym} 340 2630 0 1 {name=lr349 lab=r21n_4}
C {lab_pin.sym} 320 2600 0 0 {name=lr350 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 2600 0 0 {name=R21N5 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 2570 0 1 {name=lr351 lab=r21n_4}
C {lab_pin.sym} 400 2630 0 1 {name=lr352 lab=r21n_5}
C {lab_pin.sym} 380 2600 0 0 {name=lr353 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 2600 0 0 {name=R21N6 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 460 2570 0 1 {name=lr354 lab=r21n_5}
C {lab_pin.sym} 460 2630 0 1 {name=lr355 lab=r21n_6}
C {lab_pin.sym} 440 2600 0 0 {name=lr356 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 2600 0 0 {name=R21N7 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 2570 0 1 {name=lr357 lab=r21n_6}
C {lab_pin.sym} 520 2630 0 1 {name=lr358 lab=r21n_7}
C {lab_pin.sym} 500 2600 0 0 {name=lr359 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 2600 0 0 {name=R21N8 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 580 2570 0 1 {name=lr360 lab=r21n_7}
C {lab_pin.sym} 580 2630 0 1 {name=lr361 lab=r21n_8}
C {lab_pin.sym} 560 2600 0 0 {name=lr362 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 2600 0 0 {name=R21N9 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 2570 0 1 {name=lr363 lab=r21n_8}
C {lab_pin.sym} 640 2630 0 1 {name=lr364 lab=r21n_9}
C {lab_pin.sym} 620 2600 0 0 {name=lr365 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 2600 0 0 {name=R21N10 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 2570 0 1 {name=lr366 lab=r21n_9}
C {lab_pin.sym} 700 2630 0 1 {name=lr367 lab=r21n_10}
C {lab_pin.sym} 680 2600 0 0 {name=lr368 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 2600 0 0 {name=R21N11 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 760 2570 0 1 {name=lr369 lab=r21n_10}
C {lab_pin.sym} 760 2630 0 1 {name=lr370 lab=r21n_11}
C {lab_pin.sym} 740 2600 0 0 {name=lr371 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 2600 0 0 {name=R21N12 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 820 2570 0 1 {name=lr372 lab=r21n_11}
C {lab_pin.sym} 820 2630 0 1 {name=lr373 lab=r21n_12}
C {lab_pin.sym} 800 2600 0 0 {name=lr374 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 2600 0 0 {name=R21N13 L=26.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 880 2570 0 1 {name=lr375 lab=r21n_12}
C {lab_pin.sym} 880 2630 0 1 {name=lr376 lab=XN}
C {lab_pin.sym} 860 2600 0 0 {name=lr377 lab=VSS}
