* ------------------------------------------------------------------------------
* integrator_first_flat.spice   flat integrator_first in extracted form
* ------------------------------------------------------------------------------
* Written by hand in the form of an extracted netlist: devices renumbered,
* fingers split with drain and source in either order, C1 and the Miller
* capacitors in their units, long resistors in series units joined at
* unlabelled nets, and wiring capacitors, two of them across the breaks.

.subckt integrator_first VINP VINN D1P D1N OUTP OUTN VCM IBIAS VDD VSS
X0 XP OUTN sky130_fd_pr__cap_mim_m3_1 l=11.7 w=11.7
X1 XN OUTP sky130_fd_pr__cap_mim_m3_1 l=11.7 w=11.7
X2 XP OUTN sky130_fd_pr__cap_mim_m3_1 l=11.7 w=11.7
X3 XN OUTP sky130_fd_pr__cap_mim_m3_1 l=11.7 w=11.7
X4 XP OUTN sky130_fd_pr__cap_mim_m3_1 l=11.7 w=11.7
X5 XN OUTP sky130_fd_pr__cap_mim_m3_1 l=11.7 w=11.7
X6 XP OUTN sky130_fd_pr__cap_mim_m3_1 l=11.7 w=11.7
X7 XN OUTP sky130_fd_pr__cap_mim_m3_1 l=11.7 w=11.7
X8 XP OUTN sky130_fd_pr__cap_mim_m3_1 l=11.7 w=11.7
X9 XN OUTP sky130_fd_pr__cap_mim_m3_1 l=11.7 w=11.7
X10 XP OUTN sky130_fd_pr__cap_mim_m3_1 l=11.7 w=11.7
X11 XN OUTP sky130_fd_pr__cap_mim_m3_1 l=11.7 w=11.7
X12 XP OUTN sky130_fd_pr__cap_mim_m3_1 l=11.7 w=11.7
X13 XN OUTP sky130_fd_pr__cap_mim_m3_1 l=11.7 w=11.7
X14 XP OUTN sky130_fd_pr__cap_mim_m3_1 l=11.7 w=11.7
X15 XN OUTP sky130_fd_pr__cap_mim_m3_1 l=11.7 w=11.7
X16 AP XP TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X17 AN XN TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X18 TAIL XP AP VSS sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=2.9 ps=20.58 w=10 l=2
X19 TAIL XN AN VSS sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=2.9 ps=20.58 w=10 l=2
X20 AP XP TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=2.9 ps=20.58 w=10 l=2
X21 AN XN TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=2.9 ps=20.58 w=10 l=2
X22 TAIL XP AP VSS sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=2.9 ps=20.58 w=10 l=2
X23 TAIL XN AN VSS sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=2.9 ps=20.58 w=10 l=2
X24 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2 m=6
X25 VSS VBN TAIL VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=2.9 ps=20.58 w=10 l=2 m=6
X26 TAILC VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X27 VSS VBN TAILC VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=2.9 ps=20.58 w=10 l=2
X28 TAILC VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=2.9 ps=20.58 w=10 l=2
X29 VSS VBN TAILC VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=2.9 ps=20.58 w=10 l=2
X30 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=4
X31 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0 pd=0 as=2.9 ps=20.58 w=10 l=4
X32 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0 pd=0 as=2.9 ps=20.58 w=10 l=4
X33 VBN IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=2.175 pd=15.58 as=2.175 ps=15.58 w=7.5 l=4
X34 VBN IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0 pd=0 as=2.175 ps=15.58 w=7.5 l=4
X35 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X36 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=2.9 ps=20.58 w=10 l=2
X37 AP IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=4
X38 AN IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=4
X39 AP IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0 pd=0 as=2.9 ps=20.58 w=10 l=4
X40 AN IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0 pd=0 as=2.9 ps=20.58 w=10 l=4
X41 AP IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0 pd=0 as=2.9 ps=20.58 w=10 l=4
X42 AN IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0 pd=0 as=2.9 ps=20.58 w=10 l=4
X43 VDD CMC AP VDD sky130_fd_pr__pfet_01v8_lvt ad=2.175 pd=15.58 as=2.175 ps=15.58 w=7.5 l=2
X44 AN CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=2.175 pd=15.58 as=2.175 ps=15.58 w=7.5 l=2
X45 OUTP AP VDD VDD sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.8
X46 OUTN AN VDD VDD sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.8
X47 OUTP AP VDD VDD sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=3.48 ps=24.58 w=12 l=0.8
X48 OUTN AN VDD VDD sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=3.48 ps=24.58 w=12 l=0.8
X49 OUTP AP VDD VDD sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=3.48 ps=24.58 w=12 l=0.8
X50 OUTN AN VDD VDD sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=3.48 ps=24.58 w=12 l=0.8
X51 OUTP AP VDD VDD sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=3.48 ps=24.58 w=12 l=0.8
X52 OUTN AN VDD VDD sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=3.48 ps=24.58 w=12 l=0.8
X53 OUTP AP VDD VDD sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=3.48 ps=24.58 w=12 l=0.8
X54 OUTN AN VDD VDD sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=3.48 ps=24.58 w=12 l=0.8
X55 OUTP AP VDD VDD sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=3.48 ps=24.58 w=12 l=0.8
X56 OUTN AN VDD VDD sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=3.48 ps=24.58 w=12 l=0.8
X57 OUTP AP VDD VDD sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=3.48 ps=24.58 w=12 l=0.8
X58 OUTN AN VDD VDD sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=3.48 ps=24.58 w=12 l=0.8
X59 OUTP AP VDD VDD sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=3.48 ps=24.58 w=12 l=0.8
X60 OUTN AN VDD VDD sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=3.48 ps=24.58 w=12 l=0.8
X61 OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X62 VSS VBN OUTN VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X63 OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=2.9 ps=20.58 w=10 l=2
X64 VSS VBN OUTN VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=2.9 ps=20.58 w=10 l=2
X65 OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=2.9 ps=20.58 w=10 l=2
X66 VSS VBN OUTN VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=2.9 ps=20.58 w=10 l=2
X67 OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=2.9 ps=20.58 w=10 l=2
X68 VSS VBN OUTN VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=2.9 ps=20.58 w=10 l=2
X69 OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=2.9 ps=20.58 w=10 l=2
X70 VSS VBN OUTN VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=2.9 ps=20.58 w=10 l=2
X71 OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=2.9 ps=20.58 w=10 l=2
X72 VSS VBN OUTN VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=2.9 ps=20.58 w=10 l=2
X73 OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=2.9 ps=20.58 w=10 l=2
X74 VSS VBN OUTN VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=2.9 ps=20.58 w=10 l=2
X75 OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=2.9 ps=20.58 w=10 l=2
X76 VSS VBN OUTN VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=2.9 ps=20.58 w=10 l=2
X77 ZP AP VSS sky130_fd_pr__res_high_po_0p35 l=7
X78 ZN AN VSS sky130_fd_pr__res_high_po_0p35 l=7
X79 ZP OUTP sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X80 ZN OUTN sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X81 ZP OUTP sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X82 ZN OUTN sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X83 ZP OUTP sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X84 ZN OUTN sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X85 XP a_1210_4400# VSS sky130_fd_pr__res_high_po_0p35 l=180.12
X86 a_1210_4400# VINP VSS sky130_fd_pr__res_high_po_0p35 l=180.12
X87 XN a_1990_4400# VSS sky130_fd_pr__res_high_po_0p35 l=180.12
X88 a_1990_4400# VINN VSS sky130_fd_pr__res_high_po_0p35 l=180.12
X89 D1P a_1210_6100# VSS sky130_fd_pr__res_high_po_0p35 l=180.12
X90 a_1210_6100# XP VSS sky130_fd_pr__res_high_po_0p35 l=180.12
X91 D1N a_1990_6100# VSS sky130_fd_pr__res_high_po_0p35 l=180.12
X92 a_1990_6100# XN VSS sky130_fd_pr__res_high_po_0p35 l=180.12
X93 CMS a_5020_300# VSS sky130_fd_pr__res_high_po_0p35 l=179
X94 a_5020_300# a_5020_1900# VSS sky130_fd_pr__res_high_po_0p35 l=179
X95 a_5020_1900# OUTP VSS sky130_fd_pr__res_high_po_0p35 l=179
X96 OUTN a_5540_1900# VSS sky130_fd_pr__res_high_po_0p35 l=179
X97 a_5540_1900# a_5540_300# VSS sky130_fd_pr__res_high_po_0p35 l=179
X98 a_5540_300# CMS VSS sky130_fd_pr__res_high_po_0p35 l=179
X99 CMS OUTP sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X100 CMS OUTN sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X101 CMC CMS TAILC VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X102 TAILC VCM a_4410_2750# VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X103 CMC CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=2.175 pd=15.58 as=2.175 ps=15.58 w=7.5 l=2
X104 VDD a_4410_2750# a_4410_2750# VDD sky130_fd_pr__pfet_01v8_lvt ad=2.175 pd=15.58 as=2.175 ps=15.58 w=7.5 l=2
C0 XP VSS 8.42f
C1 XN VSS 8.37f
C2 XP OUTN 1.18f
C3 OUTP XN 1.21f
C4 AP VSS 4.05f
C5 AN VSS 4.11f
C6 AP OUTP 0.62f
C7 AN OUTN 0.6f
C8 OUTP VSS 21.3f
C9 OUTN VSS 21.6f
C10 OUTP OUTN 0.43f
C11 CMS VSS 2.74f
C12 CMS CMC 0.21f
C13 TAIL VSS 3.3f
C14 TAILC VSS 1.02f
C15 VBN VSS 5.9f
C16 IBIAS VDD 3.1f
C17 ZP VSS 1.6f
C18 ZN VSS 1.61f
C19 a_1210_4400# VSS 6.4f
C20 a_1990_4400# VSS 6.4f
C21 VINP VSS 3.2f
C22 VINN VSS 3.2f
.ends

