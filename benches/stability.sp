* hake_integrator loop gain in both phases by Tian's method: CX 2.9 pF, full array, cp behind 2 kOhm
.param p1=1 vac=1 iac=0
vsup vdd 0 {vdd}
vref_s vref_s 0 {vref}
rref vref_s vref 10
vdc_s vdc_s 0 {vdc}
rdc vdc_s vdc 10
ibias vdd ibias 5u
rbias vdd ibias 10meg

* static switch drives: p1 = 1 is the hold phase, p1 = 0 the integrate phase; the last decision was a one
vdp1 dp1 0 {vdd*p1}
vdp2b dp2b 0 {vdd*p1}
vi1 i1 0 {vdd*p1}
vv2 v2 0 {vdd*(1-p1)}
vr r 0 0
vfbupb fbupb 0 {vdd*p1}
vfbdn fbdn 0 {vdd*p1}
vcode code 0 {vdd}

xbias vdd 0 ibias vbp vbpc vbnc hake_bias
xint vdd 0 g oa o vtrip vref vdc vbp vbpc vbnc i1 v2 r fbupb fbdn hake_integrator
xarr vdd 0 g vref vdc dp1 dp2b code code code code code hake_array
xcmp vdd 0 o vtrip 0 vdd q qb hake_comparator

* loop opened between the amplifier output and O
vinj o oa dc 0 ac {vac}
iinj 0 o dc 0 ac {iac}

* electrode: sense line to re with cp, CX 2.9 pF, drive line with 10 pF, TX switch as 1.5 kOhm to its level
xrrx g re 0 sky130_fd_pr__res_high_po W=1 L=5
xcp re 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={floor(cp/50f + 0.5)}
xcx ke re sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=58
xcke ke 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=200
xrtx tx ke 0 sky130_fd_pr__res_high_po W=1 L=5
rsw tx klevel 1.5k
vk klevel 0 {p1*vref + (1-p1)*vdc}

* DC servo holds O at VTRIP, where the integrator leaves reset: G follows O - VTRIP through 1e12 H,
* open at every test frequency, and stays within 0.25 V of 0.6 V so that no false operating point appears
bserv gs 0 v = 0.6 + 0.25*tanh(4e3*(v(o) - v(vtrip)))
lserv gs g 1e12
.nodeset v(g)=0.6 v(o)=0.6

.include benches/loop_gain.control
.end
