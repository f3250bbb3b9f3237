* hake-sense model: the channel at a fixed code with one reset, no controller
* The model sets cp, code4 to code0 and t_reset, and writes the electrode lines and the record.
.param tper=1u t_ramp=4u t_clk=5u
* Gear integration, with shorter steps where the charge in flight is read. With the trapezoidal
* rule the drive plate and the array rails ring by 0.3 mV from point to point, and under signoff's
* ngspice settings a 10 ns / 50 ns run at tt had hake_phases hold R high through one phase 1 with
* INTRST low, which the same run with gear did not.
* reltol is 1e-4 because at the default 1e-3 the comparator's latch stayed on its balance point through
* a whole phase 1 whenever O ended phase 2 within about 1 mV of VTRIP (the transistors decide that
* in 4 ns), so the feedback plate and BIT took different decisions.
.options klu method=@METHOD@ reltol=1e-4
.include spice/hake_channel.spice

* supply ramp as in the channel benches
vsup vdd_s 0 pwl(0 0 {t_ramp} {vdd})
rsup vdd_s vdd 0.5
vref_s vref_s 0 pwl(0 0 {t_ramp} {vref})
rref vref_s vref 10
vdc_s vdc_s 0 pwl(0 0 {t_ramp} {vdc})
rdc vdc_s vdc 10
ibias vdd ibias pwl(0 0 {t_ramp} 5u)
rbias vdd ibias 10meg

* clock: 2 ns edges through 50 Ohm, high in phase 1
vclk clk_s 0 pulse(0 {vdd} {t_clk} 2n 2n {tper/2-2n} {tper})
rclk clk_s clk 50

* code and one integrator reset, as the controller drives them: 2 ns edges through 1 kOhm,
* INTRST launched just after a rising clock edge
vc4 code4_s 0 {vdd*code4}
vc3 code3_s 0 {vdd*code3}
vc2 code2_s 0 {vdd*code2}
vc1 code1_s 0 {vdd*code1}
vc0 code0_s 0 {vdd*code0}
rc4 code4_s code4 1k
rc3 code3_s code3 1k
rc2 code2_s code2 1k
rc1 code1_s code1 1k
rc0 code0_s code0 1k
vrst intrst_s 0 pwl(0 0 {t_reset+1n} 0 {t_reset+3n} {vdd} {t_reset+tper+1n} {vdd} {t_reset+tper+3n} 0)
rrst intrst_s intrst 1k

* electrode: 2 kOhm drive line with 10 pF, CX, 2 kOhm sense line with cp
xrtx tx ke 0 sky130_fd_pr__res_high_po W=1 L=5
xcke ke 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=200
@ELECTRODE@
xrrx re rx 0 sky130_fd_pr__res_high_po W=1 L=5
xcp re 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={floor(cp/50f + 0.5)}

xdut vdd 0 vref vdc ibias clk tx rx code4 code3 code2 code1 code0 intrst bit hake_channel
cbit bit 0 50f

.control
set num_threads=1
save @VECTORS@
tran @STEP@ @T_STOP@ 0 @MAX_STEP@
set wr_singlescale
set wr_vecnames
wrdata @RECORD@ @VECTORS@
.endc
.end
