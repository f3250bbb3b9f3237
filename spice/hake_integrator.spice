* hake_integrator: CDS switched-capacitor integrator around hake_amp

* G is the summing node (the RX pin), O the output to the comparator and VTRIP the amplifier's trip
* point, which is also the comparator's reference. OA is the amplifier output; the channel ties it
* to O, and the stability bench opens the loop between the two.
.subckt hake_integrator VDD VSS G OA O VTRIP VREF VDC VBP VBPC VBNC I1 V2 R FBUPB FBDN

* amplifier and trip-point replica
xamp VDD VSS G OA VTRIP VBP VBPC VBNC hake_amp

* Every switch sits at G or VTRIP, 0.52 to 0.64 V. A switch on O would need to pass 0.7 to 1.0 V,
* where both devices of a transmission gate are below threshold at ss, 1.62 V, -40 C. Even at G an
* NMOS has only 0.2 V of overdrive at that corner, so the switches in the feedback paths are wide.

* CF1 stays on O and its other plate L joins G in phase 2 and during reset, floating in phase 1
* 2 fF/um2 x (49.85 + 0.15)^2 = 5 pF, top plate on L: twice the first value raises the feedback
* factor, which shortens the tail of the charge behind the sense line's 2 kOhm at ss, -40 C
xcf1 L O sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85
* 12 minimum devices: about 3 kOhm at ss, 1.62 V, -40 C, so CF1's path settles in tens of ns
xs_lg L V2 G VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 m=12

* CF2 holds G in phase 1 and is parked on VTRIP, tracking O, in phase 2 and reset
* 2 fF/um2 x (31.47 + 0.15)^2 = 2.0 pF, top plate on the switched side
xcf2 F2 O sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
xs_f2g F2 I1 G VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 m=12
xs_f2t F2 V2 VTRIP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 m=4

* unity-gain reset: with L on G as well, CF1 is emptied and O leaves reset at the trip point
* With its source on G the switch has only 0.98 V of gate drive at ss, 1.62 V, -40 C, and sits near
* threshold, where a minimum finger passes 2 uA. A finger of 1.26 um passes 20 uA, so 8 of them
* empty CF1 from a rail in about 0.3 us of R's 1 us, with mismatch
xs_rst O R G VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.23 nrs=0.23 m=8

* CFB: five 50 fF cells, one instance each so that each draws its own mismatch
xcfb1 G FBP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xcfb2 G FBP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xcfb3 G FBP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xcfb4 G FBP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xcfb5 G FBP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

* plate driver: a PMOS passes VREF and an NMOS passes VDC, each with 1.2 V of drive at 1.62 V
xs_fbr FBP FBUPB VREF VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
xs_fbd FBP FBDN VDC VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

.ends hake_integrator
