* TX drive into the channel benches' drive line and 10 pF, with a 2.9 pF electrode to a summing node
.include spice/hake_txdrive.spice
vreference reference 0 {vref}
vlow low 0 {vdc}
xtx vdd 0 reference low dp1 dp2b tx hake_txdrive
ctxwire tx 0 150f
xline tx plate 0 sky130_fd_pr__res_high_po W=1 L=5
xplate plate 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=200
xelectrode plate sense sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=58
xsense sense summing 0 sky130_fd_pr__res_high_po W=1 L=5
vsumming summing 0 0.6
