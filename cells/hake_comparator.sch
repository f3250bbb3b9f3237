v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input filters} -40 -130 0 0 0.25 0.25 {}
T {110 um of poly (108 kOhm) and 200 fF per side: the kick lands on equal capacitors, not on O and VTRIP} -40 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=INP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=gate_p}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 0 0 0 {name=R2 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 -30 0 1 {name=l4 lab=INN}
C {lab_pin.sym} 120 30 0 1 {name=l5 lab=gate_n}
C {lab_pin.sym} 100 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=C1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l7 lab=gate_p}
C {lab_pin.sym} 260 30 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 0 0 0 {name=C2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l9 lab=gate_n}
C {lab_pin.sym} 380 30 0 1 {name=l10 lab=VSS}
T {clock buffer, minimum} 480 -130 0 0 0.25 0.25 {}
T {clock drives only the dummies and the output precharge} 480 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=STROBE}
C {lab_pin.sym} 540 30 0 1 {name=l13 lab=clock_n}
C {lab_pin.sym} 540 0 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 140 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 110 0 1 {name=l15 lab=clock_n}
C {lab_pin.sym} 500 140 0 0 {name=l16 lab=STROBE}
C {lab_pin.sym} 540 170 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 540 140 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 760 0 0 0 {name=l20 lab=clock_n}
C {lab_pin.sym} 800 30 0 1 {name=l21 lab=clock}
C {lab_pin.sym} 800 0 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 140 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 110 0 1 {name=l23 lab=clock}
C {lab_pin.sym} 760 140 0 0 {name=l24 lab=clock_n}
C {lab_pin.sym} 800 170 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 800 140 0 1 {name=l26 lab=VSS}
T {StrongARM latch} -40 180 0 0 0.25 0.25 {}
T {At VTRIP the pair runs in weak inversion, so its width sets the speed: 0.16 mV is decided in 3.9 ns at tt,} -40 210 0 0 0.2 0.2 {}
T {5.7 ns at ss_cold and 2.8 ns at ff_hot. A PMOS pair resolved within a single time step of the reset timing bench} -40 230 0 0 0.2 0.2 {}
T {at ff_hot and got decisions 30 mV from the trip point wrong, so the input stays NMOS.} -40 250 0 0 0.2 0.2 {}
T {The dummies lift both gates by about 24 mV as the strobe rises, which speeds up the pair, and cancel most of} -40 280 0 0 0.2 0.2 {}
T {the kick of the falling drains, leaving 0.4 to 0.7 mV on O and 0.8 to 1.6 mV on VTRIP.} -40 300 0 0 0.2 0.2 {}
T {18/0.35 input pair, four fingers: 4.5 mV offset sigma over 20 samples at tt} -40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=M5 L=0.35 W=18 nf=4 mult=1 ad=2.61 as=3.915 pd=19.16 ps=28.74
nrd=0.0161 nrs=0.0161 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l27 lab=drain_p}
C {lab_pin.sym} -20 420 0 0 {name=l28 lab=gate_p}
C {lab_pin.sym} 20 450 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 20 420 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 420 0 0 {name=M6 L=0.35 W=18 nf=4 mult=1 ad=2.61 as=3.915 pd=19.16 ps=28.74
nrd=0.0161 nrs=0.0161 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 390 0 1 {name=l31 lab=drain_n}
C {lab_pin.sym} 100 420 0 0 {name=l32 lab=gate_n}
C {lab_pin.sym} 140 450 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 140 420 0 1 {name=l34 lab=VSS}
T {2/0.15 tail, straight from STROBE} 280 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 420 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 390 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 300 420 0 0 {name=l36 lab=STROBE}
C {lab_pin.sym} 340 450 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 340 420 0 1 {name=l38 lab=VSS}
T {10/0.35 dummies, source and drain on clock} 480 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 420 0 0 {name=M8 L=0.35 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16
nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 390 0 1 {name=l39 lab=clock}
C {lab_pin.sym} 500 420 0 0 {name=l40 lab=gate_p}
C {lab_pin.sym} 540 450 0 1 {name=l41 lab=clock}
C {lab_pin.sym} 540 420 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 420 0 0 {name=M9 L=0.35 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16
nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 390 0 1 {name=l43 lab=clock}
C {lab_pin.sym} 620 420 0 0 {name=l44 lab=gate_n}
C {lab_pin.sym} 660 450 0 1 {name=l45 lab=clock}
C {lab_pin.sym} 660 420 0 1 {name=l46 lab=VSS}
T {0.5/0.15 cross-coupled pairs, small to keep the outputs light} -40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 740 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l47 lab=out_p}
C {lab_pin.sym} -20 740 0 0 {name=l48 lab=out_n}
C {lab_pin.sym} 20 770 0 1 {name=l49 lab=drain_p}
C {lab_pin.sym} 20 740 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 740 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 710 0 1 {name=l51 lab=out_n}
C {lab_pin.sym} 100 740 0 0 {name=l52 lab=out_p}
C {lab_pin.sym} 140 770 0 1 {name=l53 lab=drain_n}
C {lab_pin.sym} 140 740 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l56 lab=out_n}
C {lab_pin.sym} 20 630 0 1 {name=l57 lab=out_p}
C {lab_pin.sym} 20 600 0 1 {name=l58 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 120 600 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 570 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 100 600 0 0 {name=l60 lab=out_p}
C {lab_pin.sym} 140 630 0 1 {name=l61 lab=out_n}
C {lab_pin.sym} 140 600 0 1 {name=l62 lab=VDD}
T {precharge: drains at 1/0.15 from STROBE, outputs at minimum from clock} 280 520 0 0 0.2 0.2 {}
T {The drains are charged first, so an output left high never shares its charge with an empty drain} 280 540 0 0 0.2 0.2 {}
T {and pulses the set-reset latch at the end of a strobe.} 280 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 640 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 610 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 300 640 0 0 {name=l64 lab=clock}
C {lab_pin.sym} 340 670 0 1 {name=l65 lab=out_p}
C {lab_pin.sym} 340 640 0 1 {name=l66 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 640 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 610 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 420 640 0 0 {name=l68 lab=clock}
C {lab_pin.sym} 460 670 0 1 {name=l69 lab=out_n}
C {lab_pin.sym} 460 640 0 1 {name=l70 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 560 640 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 610 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 540 640 0 0 {name=l72 lab=STROBE}
C {lab_pin.sym} 580 670 0 1 {name=l73 lab=drain_p}
C {lab_pin.sym} 580 640 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 680 640 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 610 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 660 640 0 0 {name=l76 lab=STROBE}
C {lab_pin.sym} 700 670 0 1 {name=l77 lab=drain_n}
C {lab_pin.sym} 700 640 0 1 {name=l78 lab=VDD}
T {set-reset latch, minimum gates} -40 860 0 0 0.25 0.25 {}
T {equal minimum inverters keep both latch outputs light and loaded alike} -40 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 980 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} -20 980 0 0 {name=l80 lab=out_p}
C {lab_pin.sym} 20 1010 0 1 {name=l81 lab=higher}
C {lab_pin.sym} 20 980 0 1 {name=l82 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l83 lab=higher}
C {lab_pin.sym} -20 1120 0 0 {name=l84 lab=out_p}
C {lab_pin.sym} 20 1150 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 20 1120 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 980 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 950 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 240 980 0 0 {name=l88 lab=out_n}
C {lab_pin.sym} 280 1010 0 1 {name=l89 lab=lower}
C {lab_pin.sym} 280 980 0 1 {name=l90 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 1120 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1090 0 1 {name=l91 lab=lower}
C {lab_pin.sym} 240 1120 0 0 {name=l92 lab=out_n}
C {lab_pin.sym} 280 1150 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 280 1120 0 1 {name=l94 lab=VSS}
T {SETB low forces Q high} 480 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 980 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 950 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 500 980 0 0 {name=l96 lab=SETB}
C {lab_pin.sym} 540 1010 0 1 {name=l97 lab=set_active}
C {lab_pin.sym} 540 980 0 1 {name=l98 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 1120 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1090 0 1 {name=l99 lab=set_active}
C {lab_pin.sym} 500 1120 0 0 {name=l100 lab=SETB}
C {lab_pin.sym} 540 1150 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 540 1120 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 850 0 0 {name=M24 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 820 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 760 850 0 0 {name=l104 lab=higher}
C {lab_pin.sym} 800 880 0 1 {name=l105 lab=hold_n_pullup1}
C {lab_pin.sym} 800 850 0 1 {name=l106 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 860 920 0 0 {name=M25 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 890 0 1 {name=l107 lab=hold_n_pullup1}
C {lab_pin.sym} 840 920 0 0 {name=l108 lab=set_active}
C {lab_pin.sym} 880 950 0 1 {name=l109 lab=hold_n_pullup2}
C {lab_pin.sym} 880 920 0 1 {name=l110 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 940 990 0 0 {name=M26 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 960 0 1 {name=l111 lab=hold_n_pullup2}
C {lab_pin.sym} 920 990 0 0 {name=l112 lab=hold}
C {lab_pin.sym} 960 1020 0 1 {name=l113 lab=hold_n}
C {lab_pin.sym} 960 990 0 1 {name=l114 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 1120 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1090 0 1 {name=l115 lab=hold_n}
C {lab_pin.sym} 760 1120 0 0 {name=l116 lab=higher}
C {lab_pin.sym} 800 1150 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 800 1120 0 1 {name=l118 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 1120 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1090 0 1 {name=l119 lab=hold_n}
C {lab_pin.sym} 840 1120 0 0 {name=l120 lab=set_active}
C {lab_pin.sym} 880 1150 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 880 1120 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 940 1120 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1090 0 1 {name=l123 lab=hold_n}
C {lab_pin.sym} 920 1120 0 0 {name=l124 lab=hold}
C {lab_pin.sym} 960 1150 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 960 1120 0 1 {name=l126 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 920 0 0 {name=M30 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 890 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 1020 920 0 0 {name=l128 lab=lower}
C {lab_pin.sym} 1060 950 0 1 {name=l129 lab=hold_pullup}
C {lab_pin.sym} 1060 920 0 1 {name=l130 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1120 920 0 0 {name=M31 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 890 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 1100 920 0 0 {name=l132 lab=SETB}
C {lab_pin.sym} 1140 950 0 1 {name=l133 lab=hold_pullup}
C {lab_pin.sym} 1140 920 0 1 {name=l134 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1030 0 0 {name=M32 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1000 0 1 {name=l135 lab=hold_pullup}
C {lab_pin.sym} 1060 1030 0 0 {name=l136 lab=hold_n}
C {lab_pin.sym} 1100 1060 0 1 {name=l137 lab=hold}
C {lab_pin.sym} 1100 1030 0 1 {name=l138 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1150 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1120 0 1 {name=l139 lab=hold}
C {lab_pin.sym} 1020 1150 0 0 {name=l140 lab=lower}
C {lab_pin.sym} 1060 1180 0 1 {name=l141 lab=hold_pulldown}
C {lab_pin.sym} 1060 1150 0 1 {name=l142 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1220 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1190 0 1 {name=l143 lab=hold_pulldown}
C {lab_pin.sym} 1020 1220 0 0 {name=l144 lab=SETB}
C {lab_pin.sym} 1060 1250 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 1060 1220 0 1 {name=l146 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1150 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1120 0 1 {name=l147 lab=hold}
C {lab_pin.sym} 1100 1150 0 0 {name=l148 lab=hold_n}
C {lab_pin.sym} 1140 1180 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 1140 1150 0 1 {name=l150 lab=VSS}
T {outputs} -40 1300 0 0 0.25 0.25 {}
T {1.68/0.84 for 55 fF (controller buffer and the D input of hake_phases)} -40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1430 0 0 {name=M36 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1400 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} -20 1430 0 0 {name=l152 lab=hold_n}
C {lab_pin.sym} 20 1460 0 1 {name=l153 lab=Q}
C {lab_pin.sym} 20 1430 0 1 {name=l154 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1570 0 0 {name=M37 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1540 0 1 {name=l155 lab=Q}
C {lab_pin.sym} -20 1570 0 0 {name=l156 lab=hold_n}
C {lab_pin.sym} 20 1600 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 20 1570 0 1 {name=l158 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 1430 0 0 {name=M38 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1400 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 240 1430 0 0 {name=l160 lab=hold}
C {lab_pin.sym} 280 1460 0 1 {name=l161 lab=QB}
C {lab_pin.sym} 280 1430 0 1 {name=l162 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 1570 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1540 0 1 {name=l163 lab=QB}
C {lab_pin.sym} 240 1570 0 0 {name=l164 lab=hold}
C {lab_pin.sym} 280 1600 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 280 1570 0 1 {name=l166 lab=VSS}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -980 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -960 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -940 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -920 0 0 {name=p5 lab=STROBE}
C {ipin.sym} -400 -900 0 0 {name=p6 lab=SETB}
C {opin.sym} -400 -880 0 0 {name=p7 lab=Q}
C {opin.sym} -400 -860 0 0 {name=p8 lab=QB}
