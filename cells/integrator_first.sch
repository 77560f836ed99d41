v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------------
 integrator_first.sch   first active-RC integrator with OTA1
--------------------------------------------------------------------------} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} 60 -100 0 0 {name=p1 lab=VINP}
C {iopin.sym} 60 -80 0 0 {name=p2 lab=VINN}
C {iopin.sym} 60 -60 0 0 {name=p3 lab=D1P}
C {iopin.sym} 60 -40 0 0 {name=p4 lab=D1N}
C {iopin.sym} 60 -20 0 0 {name=p5 lab=OUTP}
C {iopin.sym} 60 0 0 0 {name=p6 lab=OUTN}
C {iopin.sym} 60 20 0 0 {name=p7 lab=VCM}
C {iopin.sym} 60 40 0 0 {name=p8 lab=IBIAS}
C {iopin.sym} 60 60 0 0 {name=p9 lab=VDD}
C {iopin.sym} 60 80 0 0 {name=p10 lab=VSS}

T {---- bias ------------------------------------------------------------} 160 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MB1 L=4 W=30 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {IBIAS diode, same L as ML} 240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=IBIAS}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MB2 L=4 W=15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {5 uA to VBN} 440 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 420 230 0 1 {name=l7 lab=VBN}
C {lab_pin.sym} 420 200 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MB3 L=2 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NMOS bias diode} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 170 0 1 {name=l9 lab=VBN}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 620 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MTAIL L=2 W=120 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Tail 30 uA. Kept wide so its low Vdsat
leaves margin, because a tail near triode
feeds output CM back into the pair via C1.} 840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 170 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 780 200 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 820 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MTAILCM L=2 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {CMFB tail 10 uA} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 170 0 1 {name=l17 lab=TAILC}
C {lab_pin.sym} 1180 200 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 1220 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l20 lab=VSS}

T {---- input network ---------------------------------------------------} 160 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 500 0 0 {name=RINP L=360.24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 470 0 0 {name=l21 lab=VINP}
C {lab_pin.sym} 200 530 0 0 {name=l22 lab=XP}
C {lab_pin.sym} 180 500 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 500 0 0 {name=RINN L=360.24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 470 0 0 {name=l24 lab=VINN}
C {lab_pin.sym} 400 530 0 0 {name=l25 lab=XN}
C {lab_pin.sym} 380 500 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 500 0 0 {name=RD1P L=360.24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 470 0 0 {name=l27 lab=D1P}
C {lab_pin.sym} 600 530 0 0 {name=l28 lab=XP}
C {lab_pin.sym} 580 500 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 500 0 0 {name=RD1N L=360.24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 470 0 0 {name=l30 lab=D1N}
C {lab_pin.sym} 800 530 0 0 {name=l31 lab=XN}
C {lab_pin.sym} 780 500 0 0 {name=l32 lab=VSS}
T {359 kOhm each, noise budget} 200 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 500 0 0 {name=C1P model=cap_mim_m3_1 W=11.7 L=11.7 MF=8 spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l33 lab=XP}
C {lab_pin.sym} 1000 530 0 0 {name=l34 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 500 0 0 {name=C1N model=cap_mim_m3_1 W=11.7 L=11.7 MF=8 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l35 lab=XN}
C {lab_pin.sym} 1200 530 0 0 {name=l36 lab=OUTP}
T {2.25 pF, top plate on summing node} 1000 570 0 0 0.2 0.2 {}

T {---- OTA1 first stage ------------------------------------------------} 160 720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 800 0 0 {name=M1 L=2 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l37 lab=AP}
C {lab_pin.sym} 180 800 0 0 {name=l38 lab=XP}
C {lab_pin.sym} 220 830 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 220 800 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=M2 L=2 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l41 lab=AN}
C {lab_pin.sym} 380 800 0 0 {name=l42 lab=XN}
C {lab_pin.sym} 420 830 0 1 {name=l43 lab=TAIL}
C {lab_pin.sym} 420 800 0 1 {name=l44 lab=VSS}
T {pair: weak inversion, 80 um2 for 1/f} 200 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=ML1 L=4 W=30 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 580 800 0 0 {name=l46 lab=IBIAS}
C {lab_pin.sym} 620 830 0 1 {name=l47 lab=AP}
C {lab_pin.sym} 620 800 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=ML2 L=4 W=30 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 780 800 0 0 {name=l50 lab=IBIAS}
C {lab_pin.sym} 820 830 0 1 {name=l51 lab=AN}
C {lab_pin.sym} 820 800 0 1 {name=l52 lab=VDD}
T {fixed load 10 uA, long L} 600 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 800 0 0 {name=MLC1 L=2 W=7.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 980 800 0 0 {name=l54 lab=CMC}
C {lab_pin.sym} 1020 830 0 1 {name=l55 lab=AP}
C {lab_pin.sym} 1020 800 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=MLC2 L=2 W=7.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1180 800 0 0 {name=l58 lab=CMC}
C {lab_pin.sym} 1220 830 0 1 {name=l59 lab=AN}
C {lab_pin.sym} 1220 800 0 1 {name=l60 lab=VDD}
T {CMFB share 5 uA, short L for a fast CMC} 1000 870 0 0 0.2 0.2 {}

T {---- OTA1 second stage and compensation -------------------------------} 160 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=M5 L=0.8 W=96 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 180 1100 0 0 {name=l62 lab=AP}
C {lab_pin.sym} 220 1130 0 1 {name=l63 lab=OUTP}
C {lab_pin.sym} 220 1100 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=M6 L=0.8 W=96 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 380 1100 0 0 {name=l66 lab=AN}
C {lab_pin.sym} 420 1130 0 1 {name=l67 lab=OUTN}
C {lab_pin.sym} 420 1100 0 1 {name=l68 lab=VDD}
T {Regular-Vt on purpose, wide for swing. Its larger
Vsg holds AP low enough to keep the LVT loads
saturated at ff_hot.} 200 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=M7 L=2 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l69 lab=OUTP}
C {lab_pin.sym} 580 1100 0 0 {name=l70 lab=VBN}
C {lab_pin.sym} 620 1130 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 620 1100 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=M8 L=2 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l73 lab=OUTN}
C {lab_pin.sym} 780 1100 0 0 {name=l74 lab=VBN}
C {lab_pin.sym} 820 1130 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 820 1100 0 1 {name=l76 lab=VSS}
T {sink 20 uA} 600 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1100 0 0 {name=RZP L=3.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1070 0 0 {name=l77 lab=AP}
C {lab_pin.sym} 1000 1130 0 0 {name=l78 lab=ZP}
C {lab_pin.sym} 980 1100 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1100 0 0 {name=RZN L=3.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1070 0 0 {name=l80 lab=AN}
C {lab_pin.sym} 1200 1130 0 0 {name=l81 lab=ZN}
C {lab_pin.sym} 1180 1100 0 0 {name=l82 lab=VSS}
T {nulling 4.5 kOhm, near 1/gm of M5. From
about 6 kOhm the zero falls below the crossover
at ss_cold and lifts it past 50 MHz.} 1000 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1100 0 0 {name=CCP model=cap_mim_m3_1 W=20 L=20 MF=3 spiceprefix=X}
C {lab_pin.sym} 1400 1070 0 0 {name=l83 lab=ZP}
C {lab_pin.sym} 1400 1130 0 0 {name=l84 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1100 0 0 {name=CCN model=cap_mim_m3_1 W=20 L=20 MF=3 spiceprefix=X}
C {lab_pin.sym} 1600 1070 0 0 {name=l85 lab=ZN}
C {lab_pin.sym} 1600 1130 0 0 {name=l86 lab=OUTN}
T {Miller 2.4 pF, crossover about 15 MHz} 1400 1170 0 0 0.2 0.2 {}

T {---- common-mode feedback --------------------------------------------} 160 1320 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1400 0 0 {name=RSP L=537 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1370 0 0 {name=l87 lab=OUTP}
C {lab_pin.sym} 200 1430 0 0 {name=l88 lab=CMS}
C {lab_pin.sym} 180 1400 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1400 0 0 {name=RSN L=537 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1370 0 0 {name=l90 lab=OUTN}
C {lab_pin.sym} 400 1430 0 0 {name=l91 lab=CMS}
C {lab_pin.sym} 380 1400 0 0 {name=l92 lab=VSS}
T {sense 535 kOhm} 200 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1400 0 0 {name=CSP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=l93 lab=CMS}
C {lab_pin.sym} 600 1430 0 0 {name=l94 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1400 0 0 {name=CSN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l95 lab=CMS}
C {lab_pin.sym} 800 1430 0 0 {name=l96 lab=OUTN}
T {lead, 53 fF} 600 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1400 0 0 {name=MC1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l97 lab=CMC}
C {lab_pin.sym} 980 1400 0 0 {name=l98 lab=CMS}
C {lab_pin.sym} 1020 1430 0 1 {name=l99 lab=TAILC}
C {lab_pin.sym} 1020 1400 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1400 0 0 {name=MC2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l101 lab=CMD}
C {lab_pin.sym} 1180 1400 0 0 {name=l102 lab=VCM}
C {lab_pin.sym} 1220 1430 0 1 {name=l103 lab=TAILC}
C {lab_pin.sym} 1220 1400 0 1 {name=l104 lab=VSS}
T {Keep MC1 the only gate on CMS, because the
CM stability bench breaks the loop there.} 1000 1470 0 0 0.2 0.2 {}
T {CMFB pair, lvt for headroom at a 0.9 V
common mode, L=1 to hold its offset small} 1000 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1400 0 0 {name=MC3 L=2 W=7.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1380 1400 0 0 {name=l106 lab=CMC}
C {lab_pin.sym} 1420 1430 0 1 {name=l107 lab=CMC}
C {lab_pin.sym} 1420 1400 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1400 0 0 {name=MC4 L=2 W=7.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1580 1400 0 0 {name=l110 lab=CMD}
C {lab_pin.sym} 1620 1430 0 1 {name=l111 lab=CMD}
C {lab_pin.sym} 1620 1400 0 1 {name=l112 lab=VDD}
T {diodes, 1:1 into MLC} 1400 1470 0 0 0.2 0.2 {}
