v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock inputs} 0 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=CLKB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=CLKB}
C {lab_pin.sym} 20 130 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=CLK}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 220 30 0 0 {name=l10 lab=CLKI}
C {lab_pin.sym} 180 0 0 0 {name=l11 lab=CLKB}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=CLKI}
C {lab_pin.sym} 220 130 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 180 100 0 0 {name=l15 lab=CLKB}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=VSS}
T {non-overlap: each phase rises only once the other, delayed, has fallen} 0 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l34 lab=NA}
C {lab_pin.sym} -20 400 0 0 {name=l35 lab=CLKB}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l37 lab=NA}
C {lab_pin.sym} 20 530 0 0 {name=l38 lab=PHI1}
C {lab_pin.sym} -20 500 0 0 {name=l39 lab=P2D}
C {lab_pin.sym} 20 500 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l41 lab=PHI1}
C {lab_pin.sym} 20 630 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l43 lab=CLKB}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 600 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 570 0 0 {name=l45 lab=PHI1}
C {lab_pin.sym} 140 630 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 100 600 0 0 {name=l47 lab=P2D}
C {lab_pin.sym} 140 600 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 320 430 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 280 400 0 0 {name=l51 lab=CLKI}
C {lab_pin.sym} 320 400 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l53 lab=NB}
C {lab_pin.sym} 320 530 0 0 {name=l54 lab=PHI2}
C {lab_pin.sym} 280 500 0 0 {name=l55 lab=P1D}
C {lab_pin.sym} 320 500 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l57 lab=PHI2}
C {lab_pin.sym} 320 630 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 280 600 0 0 {name=l59 lab=CLKI}
C {lab_pin.sym} 320 600 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=l61 lab=PHI2}
C {lab_pin.sym} 440 630 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 400 600 0 0 {name=l63 lab=P1D}
C {lab_pin.sym} 440 600 0 0 {name=l64 lab=VSS}
T {gap delay: poly R and MIM C hold 14 to 26 ns over the corners} 700 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 720 430 0 0 {name=l66 lab=DX1}
C {lab_pin.sym} 680 400 0 0 {name=l67 lab=PHI1}
C {lab_pin.sym} 720 400 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 470 0 0 {name=l69 lab=DX1}
C {lab_pin.sym} 720 530 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 680 500 0 0 {name=l71 lab=PHI1}
C {lab_pin.sym} 720 500 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 850 450 0 0 {name=R1 W=0.35 L=140 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 850 420 0 0 {name=l73 lab=DX1}
C {lab_pin.sym} 850 480 0 0 {name=l74 lab=DY1}
C {lab_pin.sym} 830 450 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 450 0 0 {name=C1 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 950 420 0 0 {name=l76 lab=DY1}
C {lab_pin.sym} 950 480 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1050 400 0 0 {name=M19 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 370 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 1070 430 0 0 {name=l79 lab=P1D}
C {lab_pin.sym} 1030 400 0 0 {name=l80 lab=DY1}
C {lab_pin.sym} 1070 400 0 0 {name=l81 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1050 500 0 0 {name=M20 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 470 0 0 {name=l82 lab=P1D}
C {lab_pin.sym} 1070 530 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1030 500 0 0 {name=l84 lab=DY1}
C {lab_pin.sym} 1070 500 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 1220 430 0 0 {name=l87 lab=DX2}
C {lab_pin.sym} 1180 400 0 0 {name=l88 lab=PHI2}
C {lab_pin.sym} 1220 400 0 0 {name=l89 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l90 lab=DX2}
C {lab_pin.sym} 1220 530 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1180 500 0 0 {name=l92 lab=PHI2}
C {lab_pin.sym} 1220 500 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1350 450 0 0 {name=R2 W=0.35 L=140 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1350 420 0 0 {name=l94 lab=DX2}
C {lab_pin.sym} 1350 480 0 0 {name=l95 lab=DY2}
C {lab_pin.sym} 1330 450 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 450 0 0 {name=C2 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1450 420 0 0 {name=l97 lab=DY2}
C {lab_pin.sym} 1450 480 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1550 400 0 0 {name=M23 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 370 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 1570 430 0 0 {name=l100 lab=P2D}
C {lab_pin.sym} 1530 400 0 0 {name=l101 lab=DY2}
C {lab_pin.sym} 1570 400 0 0 {name=l102 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1550 500 0 0 {name=M24 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 470 0 0 {name=l103 lab=P2D}
C {lab_pin.sym} 1570 530 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 1530 500 0 0 {name=l105 lab=DY2}
C {lab_pin.sym} 1570 500 0 0 {name=l106 lab=VSS}
T {sense inverters at L = 0.5 draw less while the ramp crosses} 700 320 0 0 0.2 0.2 {}
T {integrator switches open first: I1 and V2 follow the phase by two gates, the drives by six} 0 690 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 20 830 0 0 {name=l108 lab=PHI1B}
C {lab_pin.sym} -20 800 0 0 {name=l109 lab=PHI1}
C {lab_pin.sym} 20 800 0 0 {name=l110 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l111 lab=PHI1B}
C {lab_pin.sym} 20 930 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} -20 900 0 0 {name=l113 lab=PHI1}
C {lab_pin.sym} 20 900 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 220 830 0 0 {name=l116 lab=PHI2B}
C {lab_pin.sym} 180 800 0 0 {name=l117 lab=PHI2}
C {lab_pin.sym} 220 800 0 0 {name=l118 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l119 lab=PHI2B}
C {lab_pin.sym} 220 930 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 180 900 0 0 {name=l121 lab=PHI2}
C {lab_pin.sym} 220 900 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 420 830 0 0 {name=l124 lab=PHI1M}
C {lab_pin.sym} 380 800 0 0 {name=l125 lab=PHI1B}
C {lab_pin.sym} 420 800 0 0 {name=l126 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l127 lab=PHI1M}
C {lab_pin.sym} 420 930 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 380 900 0 0 {name=l129 lab=PHI1B}
C {lab_pin.sym} 420 900 0 0 {name=l130 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 1320 1230 0 0 {name=l132 lab=PHI1N}
C {lab_pin.sym} 1280 1200 0 0 {name=l133 lab=PHI1M}
C {lab_pin.sym} 1320 1200 0 0 {name=l134 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1300 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1270 0 0 {name=l135 lab=PHI1N}
C {lab_pin.sym} 1320 1330 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} 1280 1300 0 0 {name=l137 lab=PHI1M}
C {lab_pin.sym} 1320 1300 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 1520 1230 0 0 {name=l140 lab=PHI1L}
C {lab_pin.sym} 1480 1200 0 0 {name=l141 lab=PHI1N}
C {lab_pin.sym} 1520 1200 0 0 {name=l142 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1300 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 0 {name=l143 lab=PHI1L}
C {lab_pin.sym} 1520 1330 0 0 {name=l144 lab=VSS}
C {lab_pin.sym} 1480 1300 0 0 {name=l145 lab=PHI1N}
C {lab_pin.sym} 1520 1300 0 0 {name=l146 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 620 830 0 0 {name=l148 lab=NI1}
C {lab_pin.sym} 580 800 0 0 {name=l149 lab=PHI1B}
C {lab_pin.sym} 620 800 0 0 {name=l150 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l151 lab=NI1}
C {lab_pin.sym} 620 930 0 0 {name=l152 lab=I1}
C {lab_pin.sym} 580 900 0 0 {name=l153 lab=SL}
C {lab_pin.sym} 620 900 0 0 {name=l154 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l155 lab=I1}
C {lab_pin.sym} 620 1030 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} 580 1000 0 0 {name=l157 lab=PHI1B}
C {lab_pin.sym} 620 1000 0 0 {name=l158 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 970 0 0 {name=l159 lab=I1}
C {lab_pin.sym} 740 1030 0 0 {name=l160 lab=VSS}
C {lab_pin.sym} 700 1000 0 0 {name=l161 lab=SL}
C {lab_pin.sym} 740 1000 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 920 830 0 0 {name=l164 lab=NI2}
C {lab_pin.sym} 880 800 0 0 {name=l165 lab=PHI2B}
C {lab_pin.sym} 920 800 0 0 {name=l166 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l167 lab=NI2}
C {lab_pin.sym} 920 930 0 0 {name=l168 lab=I2}
C {lab_pin.sym} 880 900 0 0 {name=l169 lab=R}
C {lab_pin.sym} 920 900 0 0 {name=l170 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l171 lab=I2}
C {lab_pin.sym} 920 1030 0 0 {name=l172 lab=VSS}
C {lab_pin.sym} 880 1000 0 0 {name=l173 lab=PHI2B}
C {lab_pin.sym} 920 1000 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1000 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 970 0 0 {name=l175 lab=I2}
C {lab_pin.sym} 1040 1030 0 0 {name=l176 lab=VSS}
C {lab_pin.sym} 1000 1000 0 0 {name=l177 lab=R}
C {lab_pin.sym} 1040 1000 0 0 {name=l178 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M43 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 1220 830 0 0 {name=l180 lab=I2B}
C {lab_pin.sym} 1180 800 0 0 {name=l181 lab=I2}
C {lab_pin.sym} 1220 800 0 0 {name=l182 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l183 lab=I2B}
C {lab_pin.sym} 1220 930 0 0 {name=l184 lab=VSS}
C {lab_pin.sym} 1180 900 0 0 {name=l185 lab=I2}
C {lab_pin.sym} 1220 900 0 0 {name=l186 lab=VSS}
T {drive phases: DP1 = phi1 or (reset and not DP2), DP2 = phi2 and not reset; TX, array and feedback plates} 0 1090 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M55 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 20 1230 0 0 {name=l228 lab=ND1}
C {lab_pin.sym} -20 1200 0 0 {name=l229 lab=PHI1L}
C {lab_pin.sym} 20 1200 0 0 {name=l230 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=M56 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l231 lab=ND1}
C {lab_pin.sym} 20 1330 0 0 {name=l232 lab=DP1BX}
C {lab_pin.sym} -20 1300 0 0 {name=l233 lab=R}
C {lab_pin.sym} 20 1300 0 0 {name=l234 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M57 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l235 lab=DP1BX}
C {lab_pin.sym} 20 1430 0 0 {name=l236 lab=VSS}
C {lab_pin.sym} -20 1400 0 0 {name=l237 lab=PHI1L}
C {lab_pin.sym} 20 1400 0 0 {name=l238 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 1400 0 0 {name=M58 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 1370 0 0 {name=l239 lab=DP1BX}
C {lab_pin.sym} 140 1430 0 0 {name=l240 lab=NR1}
C {lab_pin.sym} 100 1400 0 0 {name=l241 lab=R}
C {lab_pin.sym} 140 1400 0 0 {name=l242 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=M59 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l243 lab=VDD}
C {lab_pin.sym} 320 1230 0 0 {name=l244 lab=DP1}
C {lab_pin.sym} 280 1200 0 0 {name=l245 lab=DP1BX}
C {lab_pin.sym} 320 1200 0 0 {name=l246 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=M60 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l247 lab=DP1}
C {lab_pin.sym} 320 1330 0 0 {name=l248 lab=VSS}
C {lab_pin.sym} 280 1300 0 0 {name=l249 lab=DP1BX}
C {lab_pin.sym} 320 1300 0 0 {name=l250 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 1200 0 0 {name=M61 L=0.15 W=2.52 nf=1 mult=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nrd=0.1151 nrs=0.1151 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l251 lab=VDD}
C {lab_pin.sym} 520 1230 0 0 {name=l252 lab=DP1B}
C {lab_pin.sym} 480 1200 0 0 {name=l253 lab=DP1}
C {lab_pin.sym} 520 1200 0 0 {name=l254 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 1300 0 0 {name=M62 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1270 0 0 {name=l255 lab=DP1B}
C {lab_pin.sym} 520 1330 0 0 {name=l256 lab=VSS}
C {lab_pin.sym} 480 1300 0 0 {name=l257 lab=DP1}
C {lab_pin.sym} 520 1300 0 0 {name=l258 lab=VSS}
T {DP1B: PMOS TX gate and five NANDs, about 40 fF} 300 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1200 0 0 {name=M63 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1170 0 0 {name=l259 lab=VDD}
C {lab_pin.sym} 1720 1230 0 0 {name=l260 lab=I2C}
C {lab_pin.sym} 1680 1200 0 0 {name=l261 lab=I2B}
C {lab_pin.sym} 1720 1200 0 0 {name=l262 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1300 0 0 {name=M64 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1270 0 0 {name=l263 lab=I2C}
C {lab_pin.sym} 1720 1330 0 0 {name=l264 lab=VSS}
C {lab_pin.sym} 1680 1300 0 0 {name=l265 lab=I2B}
C {lab_pin.sym} 1720 1300 0 0 {name=l266 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1200 0 0 {name=M65 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1170 0 0 {name=l267 lab=VDD}
C {lab_pin.sym} 1920 1230 0 0 {name=l268 lab=I2D}
C {lab_pin.sym} 1880 1200 0 0 {name=l269 lab=I2C}
C {lab_pin.sym} 1920 1200 0 0 {name=l270 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1300 0 0 {name=M66 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1270 0 0 {name=l271 lab=I2D}
C {lab_pin.sym} 1920 1330 0 0 {name=l272 lab=VSS}
C {lab_pin.sym} 1880 1300 0 0 {name=l273 lab=I2C}
C {lab_pin.sym} 1920 1300 0 0 {name=l274 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=M67 L=0.15 W=2.52 nf=1 mult=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nrd=0.1151 nrs=0.1151 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l275 lab=VDD}
C {lab_pin.sym} 820 1230 0 0 {name=l276 lab=DP2}
C {lab_pin.sym} 780 1200 0 0 {name=l277 lab=I2D}
C {lab_pin.sym} 820 1200 0 0 {name=l278 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=M68 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=l279 lab=DP2}
C {lab_pin.sym} 820 1330 0 0 {name=l280 lab=VSS}
C {lab_pin.sym} 780 1300 0 0 {name=l281 lab=I2D}
C {lab_pin.sym} 820 1300 0 0 {name=l282 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=M69 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l283 lab=VDD}
C {lab_pin.sym} 1020 1230 0 0 {name=l284 lab=DP2B}
C {lab_pin.sym} 980 1200 0 0 {name=l285 lab=DP2}
C {lab_pin.sym} 1020 1200 0 0 {name=l286 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1300 0 0 {name=M70 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 0 {name=l287 lab=DP2B}
C {lab_pin.sym} 1020 1330 0 0 {name=l288 lab=VSS}
C {lab_pin.sym} 980 1300 0 0 {name=l289 lab=DP2}
C {lab_pin.sym} 1020 1300 0 0 {name=l290 lab=VSS}
T {DP2: NMOS TX gate and five NANDs, about 35 fF} 800 1150 0 0 0.2 0.2 {}
T {feedback plate: to VREF after a zero in phase 1 and after a one in phase 2, else to VDC} 0 1490 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M71 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l291 lab=VDD}
C {lab_pin.sym} 20 1630 0 0 {name=l292 lab=FU}
C {lab_pin.sym} -20 1600 0 0 {name=l293 lab=DP1}
C {lab_pin.sym} 20 1600 0 0 {name=l294 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 120 1600 0 0 {name=M72 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 1570 0 0 {name=l295 lab=VDD}
C {lab_pin.sym} 140 1630 0 0 {name=l296 lab=FU}
C {lab_pin.sym} 100 1600 0 0 {name=l297 lab=DB}
C {lab_pin.sym} 140 1600 0 0 {name=l298 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=M73 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l299 lab=FU}
C {lab_pin.sym} 20 1730 0 0 {name=l300 lab=FBUPB}
C {lab_pin.sym} -20 1700 0 0 {name=l301 lab=DP2}
C {lab_pin.sym} 20 1700 0 0 {name=l302 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 120 1700 0 0 {name=M74 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 1670 0 0 {name=l303 lab=FU}
C {lab_pin.sym} 140 1730 0 0 {name=l304 lab=FBUPB}
C {lab_pin.sym} 100 1700 0 0 {name=l305 lab=D}
C {lab_pin.sym} 140 1700 0 0 {name=l306 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M75 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l307 lab=FBUPB}
C {lab_pin.sym} 20 1830 0 0 {name=l308 lab=FUN1}
C {lab_pin.sym} -20 1800 0 0 {name=l309 lab=DP1}
C {lab_pin.sym} 20 1800 0 0 {name=l310 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=M76 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l311 lab=FUN1}
C {lab_pin.sym} 20 1930 0 0 {name=l312 lab=VSS}
C {lab_pin.sym} -20 1900 0 0 {name=l313 lab=DB}
C {lab_pin.sym} 20 1900 0 0 {name=l314 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 1800 0 0 {name=M77 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 1770 0 0 {name=l315 lab=FBUPB}
C {lab_pin.sym} 140 1830 0 0 {name=l316 lab=FUN2}
C {lab_pin.sym} 100 1800 0 0 {name=l317 lab=DP2}
C {lab_pin.sym} 140 1800 0 0 {name=l318 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 1900 0 0 {name=M78 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 1870 0 0 {name=l319 lab=FUN2}
C {lab_pin.sym} 140 1930 0 0 {name=l320 lab=VSS}
C {lab_pin.sym} 100 1900 0 0 {name=l321 lab=D}
C {lab_pin.sym} 140 1900 0 0 {name=l322 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=M79 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l323 lab=VDD}
C {lab_pin.sym} 420 1630 0 0 {name=l324 lab=FD}
C {lab_pin.sym} 380 1600 0 0 {name=l325 lab=DP1}
C {lab_pin.sym} 420 1600 0 0 {name=l326 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 1600 0 0 {name=M80 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1570 0 0 {name=l327 lab=VDD}
C {lab_pin.sym} 540 1630 0 0 {name=l328 lab=FD}
C {lab_pin.sym} 500 1600 0 0 {name=l329 lab=D}
C {lab_pin.sym} 540 1600 0 0 {name=l330 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1700 0 0 {name=M81 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1670 0 0 {name=l331 lab=FD}
C {lab_pin.sym} 420 1730 0 0 {name=l332 lab=FBDNB}
C {lab_pin.sym} 380 1700 0 0 {name=l333 lab=DP2}
C {lab_pin.sym} 420 1700 0 0 {name=l334 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 1700 0 0 {name=M82 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1670 0 0 {name=l335 lab=FD}
C {lab_pin.sym} 540 1730 0 0 {name=l336 lab=FBDNB}
C {lab_pin.sym} 500 1700 0 0 {name=l337 lab=DB}
C {lab_pin.sym} 540 1700 0 0 {name=l338 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=M83 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l339 lab=FBDNB}
C {lab_pin.sym} 420 1830 0 0 {name=l340 lab=FDN1}
C {lab_pin.sym} 380 1800 0 0 {name=l341 lab=DP1}
C {lab_pin.sym} 420 1800 0 0 {name=l342 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1900 0 0 {name=M84 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1870 0 0 {name=l343 lab=FDN1}
C {lab_pin.sym} 420 1930 0 0 {name=l344 lab=VSS}
C {lab_pin.sym} 380 1900 0 0 {name=l345 lab=D}
C {lab_pin.sym} 420 1900 0 0 {name=l346 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 1800 0 0 {name=M85 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1770 0 0 {name=l347 lab=FBDNB}
C {lab_pin.sym} 540 1830 0 0 {name=l348 lab=FDN2}
C {lab_pin.sym} 500 1800 0 0 {name=l349 lab=DP2}
C {lab_pin.sym} 540 1800 0 0 {name=l350 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 1900 0 0 {name=M86 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1870 0 0 {name=l351 lab=FDN2}
C {lab_pin.sym} 540 1930 0 0 {name=l352 lab=VSS}
C {lab_pin.sym} 500 1900 0 0 {name=l353 lab=DB}
C {lab_pin.sym} 540 1900 0 0 {name=l354 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=M87 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l355 lab=VDD}
C {lab_pin.sym} 820 1630 0 0 {name=l356 lab=FBDN}
C {lab_pin.sym} 780 1600 0 0 {name=l357 lab=FBDNB}
C {lab_pin.sym} 820 1600 0 0 {name=l358 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1700 0 0 {name=M88 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1670 0 0 {name=l359 lab=FBDN}
C {lab_pin.sym} 820 1730 0 0 {name=l360 lab=VSS}
C {lab_pin.sym} 780 1700 0 0 {name=l361 lab=FBDNB}
C {lab_pin.sym} 820 1700 0 0 {name=l362 lab=VSS}
T {strobe: CLK high and DP2 down, so CF1 is already released} 0 2000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=M89 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l363 lab=VDD}
C {lab_pin.sym} 20 2130 0 0 {name=l364 lab=NS}
C {lab_pin.sym} -20 2100 0 0 {name=l365 lab=CLKB}
C {lab_pin.sym} 20 2100 0 0 {name=l366 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=M90 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l367 lab=NS}
C {lab_pin.sym} 20 2230 0 0 {name=l368 lab=STB0}
C {lab_pin.sym} -20 2200 0 0 {name=l369 lab=DP2}
C {lab_pin.sym} 20 2200 0 0 {name=l370 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2300 0 0 {name=M91 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2270 0 0 {name=l371 lab=STB0}
C {lab_pin.sym} 20 2330 0 0 {name=l372 lab=VSS}
C {lab_pin.sym} -20 2300 0 0 {name=l373 lab=CLKB}
C {lab_pin.sym} 20 2300 0 0 {name=l374 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 2300 0 0 {name=M92 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 2270 0 0 {name=l375 lab=STB0}
C {lab_pin.sym} 140 2330 0 0 {name=l376 lab=VSS}
C {lab_pin.sym} 100 2300 0 0 {name=l377 lab=DP2}
C {lab_pin.sym} 140 2300 0 0 {name=l378 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 2100 0 0 {name=M93 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=l379 lab=VDD}
C {lab_pin.sym} 320 2130 0 0 {name=l380 lab=STB1}
C {lab_pin.sym} 280 2100 0 0 {name=l381 lab=STB0}
C {lab_pin.sym} 320 2100 0 0 {name=l382 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 2200 0 0 {name=M94 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2170 0 0 {name=l383 lab=STB1}
C {lab_pin.sym} 320 2230 0 0 {name=l384 lab=VSS}
C {lab_pin.sym} 280 2200 0 0 {name=l385 lab=STB0}
C {lab_pin.sym} 320 2200 0 0 {name=l386 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 2100 0 0 {name=M95 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2070 0 0 {name=l387 lab=VDD}
C {lab_pin.sym} 520 2130 0 0 {name=l388 lab=STROBE}
C {lab_pin.sym} 480 2100 0 0 {name=l389 lab=STB1}
C {lab_pin.sym} 520 2100 0 0 {name=l390 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 2200 0 0 {name=M96 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2170 0 0 {name=l391 lab=STROBE}
C {lab_pin.sym} 520 2230 0 0 {name=l392 lab=VSS}
C {lab_pin.sym} 480 2200 0 0 {name=l393 lab=STB1}
C {lab_pin.sym} 520 2200 0 0 {name=l394 lab=VSS}
T {set latch: R taken while phase 2 is high, so the strobe that ends the INTRST cycle reads one} 900 2000 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2100 0 0 {name=M97 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2070 0 0 {name=l395 lab=R}
C {lab_pin.sym} 920 2130 0 0 {name=l396 lab=SL}
C {lab_pin.sym} 880 2100 0 0 {name=l397 lab=PHI2}
C {lab_pin.sym} 920 2100 0 0 {name=l398 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2100 0 0 {name=M98 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 2070 0 0 {name=l399 lab=R}
C {lab_pin.sym} 1040 2130 0 0 {name=l400 lab=SL}
C {lab_pin.sym} 1000 2100 0 0 {name=l401 lab=PHI2B}
C {lab_pin.sym} 1040 2100 0 0 {name=l402 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2100 0 0 {name=M99 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l403 lab=VDD}
C {lab_pin.sym} 1220 2130 0 0 {name=l404 lab=SETB}
C {lab_pin.sym} 1180 2100 0 0 {name=l405 lab=SL}
C {lab_pin.sym} 1220 2100 0 0 {name=l406 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2200 0 0 {name=M100 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 0 {name=l407 lab=SETB}
C {lab_pin.sym} 1220 2230 0 0 {name=l408 lab=VSS}
C {lab_pin.sym} 1180 2200 0 0 {name=l409 lab=SL}
C {lab_pin.sym} 1220 2200 0 0 {name=l410 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2100 0 0 {name=M101 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2070 0 0 {name=l411 lab=VDD}
C {lab_pin.sym} 1420 2130 0 0 {name=l412 lab=SLF}
C {lab_pin.sym} 1380 2100 0 0 {name=l413 lab=SETB}
C {lab_pin.sym} 1420 2100 0 0 {name=l414 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2200 0 0 {name=M102 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2170 0 0 {name=l415 lab=SLF}
C {lab_pin.sym} 1420 2230 0 0 {name=l416 lab=VSS}
C {lab_pin.sym} 1380 2200 0 0 {name=l417 lab=SETB}
C {lab_pin.sym} 1420 2200 0 0 {name=l418 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=M103 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 0 {name=l419 lab=SLF}
C {lab_pin.sym} 1620 2130 0 0 {name=l420 lab=SL}
C {lab_pin.sym} 1580 2100 0 0 {name=l421 lab=PHI2B}
C {lab_pin.sym} 1620 2100 0 0 {name=l422 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1720 2100 0 0 {name=M104 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 2070 0 0 {name=l423 lab=SLF}
C {lab_pin.sym} 1740 2130 0 0 {name=l424 lab=SL}
C {lab_pin.sym} 1700 2100 0 0 {name=l425 lab=PHI2}
C {lab_pin.sym} 1740 2100 0 0 {name=l426 lab=VDD}
T {INTRST resampled on the falling clock edge, so R moves only in the gap before phase 2} 400 -160 0 0 0.25 0.25 {}
T {master open in phase 1 and dynamic, since INTRST equals its stored level except in the gap after the rising edge} 400 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l427 lab=RM}
C {lab_pin.sym} 380 100 0 0 {name=l428 lab=PHI1M}
C {lab_pin.sym} 420 130 0 0 {name=l429 lab=INTRST}
C {lab_pin.sym} 420 100 0 0 {name=l430 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l431 lab=RM}
C {lab_pin.sym} 380 0 0 0 {name=l432 lab=PHI1N}
C {lab_pin.sym} 420 -30 0 0 {name=l433 lab=INTRST}
C {lab_pin.sym} 420 0 0 0 {name=l434 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l435 lab=RMB}
C {lab_pin.sym} 580 0 0 0 {name=l436 lab=RM}
C {lab_pin.sym} 620 -30 0 0 {name=l437 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l438 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l439 lab=RMB}
C {lab_pin.sym} 580 100 0 0 {name=l440 lab=RM}
C {lab_pin.sym} 620 130 0 0 {name=l441 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l442 lab=VSS}
T {minimum, one gate load each} 400 170 0 0 0.2 0.2 {}
T {slave, open while CLK is low} 800 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l443 lab=RSB}
C {lab_pin.sym} 780 100 0 0 {name=l444 lab=CLKB}
C {lab_pin.sym} 820 130 0 0 {name=l445 lab=RMB}
C {lab_pin.sym} 820 100 0 0 {name=l446 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M50 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l447 lab=RSB}
C {lab_pin.sym} 780 0 0 0 {name=l448 lab=CLKI}
C {lab_pin.sym} 820 -30 0 0 {name=l449 lab=RMB}
C {lab_pin.sym} 820 0 0 0 {name=l450 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M53 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l451 lab=R}
C {lab_pin.sym} 980 0 0 0 {name=l452 lab=RSB}
C {lab_pin.sym} 1020 -30 0 0 {name=l453 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l454 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M54 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l455 lab=R}
C {lab_pin.sym} 980 100 0 0 {name=l456 lab=RSB}
C {lab_pin.sym} 1020 130 0 0 {name=l457 lab=VSS}
C {lab_pin.sym} 1020 100 0 0 {name=l458 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M51 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l459 lab=RSF}
C {lab_pin.sym} 1180 0 0 0 {name=l460 lab=R}
C {lab_pin.sym} 1220 -30 0 0 {name=l461 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l462 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l463 lab=RSF}
C {lab_pin.sym} 1180 100 0 0 {name=l464 lab=R}
C {lab_pin.sym} 1220 130 0 0 {name=l465 lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l466 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M106 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l467 lab=RSB}
C {lab_pin.sym} 1380 0 0 0 {name=l468 lab=CLKB}
C {lab_pin.sym} 1420 -30 0 0 {name=l469 lab=RSF}
C {lab_pin.sym} 1420 0 0 0 {name=l470 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M105 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l471 lab=RSB}
C {lab_pin.sym} 1380 100 0 0 {name=l472 lab=CLKI}
C {lab_pin.sym} 1420 130 0 0 {name=l473 lab=RSF}
C {lab_pin.sym} 1420 100 0 0 {name=l474 lab=VSS}
T {slave gates and feedback at minimum, one inverter load} 800 170 0 0 0.2 0.2 {}
T {R driver at twice minimum for the eight reset switches and four loads inside} 1000 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=M45 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 830 0 0 {name=l475 lab=V2}
C {lab_pin.sym} 1380 800 0 0 {name=l476 lab=PHI2B}
C {lab_pin.sym} 1420 770 0 0 {name=l477 lab=VDD}
C {lab_pin.sym} 1420 800 0 0 {name=l478 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1520 800 0 0 {name=M46 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 830 0 0 {name=l479 lab=V2}
C {lab_pin.sym} 1500 800 0 0 {name=l480 lab=RSB}
C {lab_pin.sym} 1540 770 0 0 {name=l481 lab=VDD}
C {lab_pin.sym} 1540 800 0 0 {name=l482 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=M47 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l483 lab=V2}
C {lab_pin.sym} 1380 1000 0 0 {name=l484 lab=PHI2B}
C {lab_pin.sym} 1420 1030 0 0 {name=l485 lab=NV2}
C {lab_pin.sym} 1420 1000 0 0 {name=l486 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1000 0 0 {name=M48 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 970 0 0 {name=l487 lab=NV2}
C {lab_pin.sym} 1500 1000 0 0 {name=l488 lab=RSB}
C {lab_pin.sym} 1540 1030 0 0 {name=l489 lab=VSS}
C {lab_pin.sym} 1540 1000 0 0 {name=l490 lab=VSS}
T {V2 NAND drives sixteen switch gates, with its stack as strong as a 1.68/0.84 inverter} 1400 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 1300 0 0 {name=M107 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 1330 0 0 {name=l491 lab=DP1BX}
C {lab_pin.sym} 100 1300 0 0 {name=l492 lab=DP2B}
C {lab_pin.sym} 140 1270 0 0 {name=l493 lab=ND1}
C {lab_pin.sym} 140 1300 0 0 {name=l494 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 1400 0 0 {name=M108 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1370 0 0 {name=l495 lab=NR1}
C {lab_pin.sym} 220 1400 0 0 {name=l496 lab=DP2B}
C {lab_pin.sym} 260 1430 0 0 {name=l497 lab=VSS}
C {lab_pin.sym} 260 1400 0 0 {name=l498 lab=VSS}
T {the reset term waits for DP2 to fall, so the TX switches never conduct together; minimum, as the rest of the gate} 120 1450 0 0 0.2 0.2 {}
T {I1 takes its reset term from the set latch, which moves only at the start of phase 2, so I1 cannot pulse as the reset ends} 0 720 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=INTRST}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=D}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=DB}
C {opin.sym} -400 -80 0 0 {name=p7 lab=I1}
C {opin.sym} -400 -60 0 0 {name=p8 lab=V2}
C {opin.sym} -400 -40 0 0 {name=p9 lab=R}
C {opin.sym} -400 -20 0 0 {name=p10 lab=DP1}
C {opin.sym} -400 0 0 0 {name=p11 lab=DP1B}
C {opin.sym} -400 20 0 0 {name=p12 lab=DP2}
C {opin.sym} -400 40 0 0 {name=p13 lab=DP2B}
C {opin.sym} -400 60 0 0 {name=p14 lab=FBUPB}
C {opin.sym} -400 80 0 0 {name=p15 lab=FBDN}
C {opin.sym} -400 100 0 0 {name=p16 lab=STROBE}
C {opin.sym} -400 120 0 0 {name=p17 lab=SETB}
