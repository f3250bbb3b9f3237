* hake_txdrive: drive electrode switches and their gate inverters

.subckt hake_txdrive VDD VSS VREF VDC DP1 DP2B TX

* switches, sized for a 2.9 pF electrode at ss, 1.62 V, -40 C
* The PMOS alone passes VREF, since a gate at 1.62 V leaves an NMOS nearly off at 1.2 V. It sits in
* its own well on VREF, so its source is not 0.4 V under its body; at 8 um in a well on VDD the drive
* plate ended phase 1 1.27 mV short, about 12 fF of conversion error at 1.55 pF.
xtxp TX TXP VREF VREF sky130_fd_pr__pfet_01v8 L=0.15 W=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 nrd=0.048 nrs=0.048
* NMOS to VDC has 1.2 V of drive; 8 um ends phase 2 within 0.1 mV at 2.9 pF
xtxn TX TXN VDC VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.145 nrs=0.145

* gate inverters: one each from the phase generator, for about 90 fF and 20 fF of gate
xtxbp TXP DP1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.145 nrs=0.145
xtxbn TXP DP1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xtxcp TXN DP2B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xtxcn TXN DP2B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends hake_txdrive
