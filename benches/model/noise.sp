* hake-sense model: output noise of the closed integrator in the hold and integrate phases
* The model sets cells, cp and code4 to code0. The switches sit at the static levels of each phase,
* and a DC servo from O to G stands in for the charge that sets the working point in a clocked run.
* It reaches G through 1e12 H, so it is open from 1 kHz up.
.param p1=1
.options itl1=500 itl6=500
.include spice/hake_txdrive.spice
vsup vdd 0 {vdd}
vref_s vref_s 0 dc {vref} ac 1
rref vref_s vref 10
vdc_s vdc_s 0 {vdc}
rdc vdc_s vdc 10
ibias vdd ibias 5u
rbias vdd ibias 10meg

* switch drives at their phase levels; the last decision was a one
vdp1 dp1 0 {vdd*p1}
vdp2b dp2b 0 {vdd*p1}
vi1 i1 0 {vdd*p1}
vv2 v2 0 {vdd*(1-p1)}
vr r 0 0
vfbupb fbupb 0 {vdd*p1}
vfbdn fbdn 0 {vdd*p1}
vc4 c4 0 {vdd*code4}
vc3 c3 0 {vdd*code3}
vc2 c2 0 {vdd*code2}
vc1 c1 0 {vdd*code1}
vc0 c0 0 {vdd*code0}

* the channel's blocks as hake_channel wires them
xbias vdd 0 ibias vbp vbpc vbnc hake_bias
xint vdd 0 g o o vtrip vref vdc vbp vbpc vbnc i1 v2 r fbupb fbdn hake_integrator
xarr vdd 0 g vrefa vdca dp1 dp2b c4 c3 c2 c1 c0 hake_array
xrar vref vrefa 0 sky130_fd_pr__res_high_po W=1 L=25
xrad vdc vdca 0 sky130_fd_pr__res_high_po W=1 L=25
xtx vdd 0 vref vdc dp1 dp2b tx hake_txdrive
xcmp vdd 0 o vtrip 0 vdd q qb hake_comparator
cw_rx g 0 150f
cw_tx tx 0 150f
cw_vtrip vtrip 0 30f

* electrode and its lines
xrtx tx ke 0 sky130_fd_pr__res_high_po W=1 L=5
xcke ke 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=200
xcx ke re sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={cells}
xrrx re g 0 sky130_fd_pr__res_high_po W=1 L=5
xcp re 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={floor(cp/50f + 0.5)}

* DC servo: G follows O - VTRIP, within 0.25 V of the trip point
bserv gs 0 v = v(vtrip) + 0.25*tanh(40*(v(o) - v(vtrip)))
lserv gs g 1e12
.nodeset v(g)=0.57 v(o)=0.57 v(vtrip)=0.57

.control
set num_threads=1
* a failed operating point must stop the run, not turn into a transient
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
op
let o_hold_v = v(o) - v(vtrip)
noise v(o) vref_s dec 20 1k 10g
setplot noise1
wrdata noise_hold.dat onoise_spectrum
setplot noise2
let hold_total_uv = onoise_total * 1e6
print hold_total_uv
alterparam p1=0
reset
op
let o_integrate_v = v(o) - v(vtrip)
noise v(o) vref_s dec 20 1k 10g
setplot noise3
wrdata noise_integrate.dat onoise_spectrum
setplot noise4
let integrate_total_uv = onoise_total * 1e6
print integrate_total_uv
.endc
.end
