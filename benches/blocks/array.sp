* hake_array: charge per phase for single bits and the full code
.param tper=1u
vdd vdd 0 {vdd}
vref vref_s 0 {vref}
rref vref_s vref 10
vdc vdc_s 0 {vdc}
rdc vdc_s vdc 10

* bench integrator holds G at 0.55 V, 10 pF feedback
vgr gref 0 0.55
eint out 0 gref g 1e6
cint g out 10p
rint g out 1g

* drive phases and code from the bench
vdp1 dp1 0 pulse(0 {vdd} 0 2n 2n {tper/2-22n} {tper})
vdp2b dp2b 0 pulse({vdd} 0 {tper/2} 2n 2n {tper/2-22n} {tper})
vc4 c4 0 pwl(0 0 {4*tper} 0 {4*tper+2n} {vdd} {6*tper} {vdd} {6*tper+2n} 0)
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 pwl(0 0 {8*tper} 0 {8*tper+2n} {vdd})

xarr vdd 0 g vref vdc dp1 dp2b c4 c3 c2 c1 c0 hake_array

* Reference of 16 units from the same cell, stepped from VDC to VREF at the start of phase 2 of
* cycle 7 with the code at zero. Every cap corner scales the cell, so the bits are read against it.
* It steps back in phase 1 of cycle 8, because the 1 GOhm leak across CINT reads 0.08 fF in the LSB
* window when OUT starts 0.13 V away from G.
vstep step 0 pwl(0 {vdc} {7.5*tper} {vdc} {7.5*tper+2n} {vref} {8.25*tper} {vref} {8.25*tper+2n} {vdc})
xreference g step sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=32 m=32

.control
tran 0.5n 10u
* Charge into G over phase 2 of cycles 5 (MSB), 7 (reference) and 9 (LSB). Each window starts
* before DP1 releases the plates and ends before DP2B does, as the channel's integrator switches
* do, so the release injection stays out. The channel cancels it over the cycle, and windows that
* started after the DP1 release and ended after the DP2B release read the MSB 4 to 10 fF high.
meas tran o1 find v(out) at=5.47u
meas tran o2 find v(out) at=5.975u
let q_msb = (o2 - o1)*10p
meas tran o3 find v(out) at=9.47u
meas tran o4 find v(out) at=9.975u
let q_lsb = (o4 - o3)*10p
meas tran o5 find v(out) at=2.47u
meas tran o6 find v(out) at=2.975u
let q_none = (o6 - o5)*10p
let drive = v(vref) - v(vdc)
meas tran swing find drive at=2u
meas tran o7 find v(out) at=7.47u
meas tran o8 find v(out) at=7.975u
let q_reference = (o8 - o7)*10p
let c_msb_ff = -(q_msb - q_none)/swing*1e15
let c_lsb_ff = -(q_lsb - q_none)/swing*1e15
let c_unit_ff = -(q_reference - q_none)/swing*1e15/16
echo "c_msb_ff = $&c_msb_ff"
echo "c_lsb_ff = $&c_lsb_ff"
echo "c_unit_ff = $&c_unit_ff"

* bit errors in fF of the nominal 100 fF unit
let msb_error_ff = (c_msb_ff/c_unit_ff - 16)*100
let lsb_error_ff = (c_lsb_ff/c_unit_ff - 1)*100
echo "msb_error_ff = $&msb_error_ff"
echo "lsb_error_ff = $&lsb_error_ff"
.endc
.end
