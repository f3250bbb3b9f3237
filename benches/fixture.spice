* bench fixture around hake_channel: supplies, clock, electrode, lines and controller

* KLU factors this circuit about 7 % faster than the default sparse solver
.options klu

* supply ramp: VREF and VDC rise in proportion with VDD and never pass it
.param t_ramp=4u t_clk=5u t_rstn=8u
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

* electrode: 2 kOhm drive line with a fixed 10 pF, CX between the plates, 2 kOhm sense line with cp
* every capacitor is the 50 fF cell, so readings are ratios to the on-chip units
xrtx tx ke 0 sky130_fd_pr__res_high_po W=1 L=5
xcke ke 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=200
xcx ke re sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={floor((cx - cx_switched)/50f + 0.5)}
xrrx re rx 0 sky130_fd_pr__res_high_po W=1 L=5

* the channel
xdut vdd 0 vref vdc ibias clk tx rx code4 code3 code2 code1 code0 intrst bit hake_channel
cbit bit 0 50f

* controller: Icarus through d_cosim, one vector each way
vrstn rstn_s 0 pwl(0 0 {t_rstn} 0 {t_rstn+2n} {vdd})
vstart start_s 0 {vdd}
aclk [clk rstn_s bit start_s] [d_clk d_rstn d_bit d_start] ctrl_in
* one threshold: a band between in_low and in_high gives Icarus 0-x-1 steps, each counted as a clock edge
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2}
ancyc [ncyc_s8 ncyc_s7 ncyc_s6 ncyc_s5 ncyc_s4 ncyc_s3 ncyc_s2 ncyc_s1 ncyc_s0] [d_n8 d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0] ctrl_in
vn8 ncyc_s8 0 {vdd*floor(ncyc/256)}
vn7 ncyc_s7 0 {vdd*(floor(ncyc/128)-2*floor(ncyc/256))}
vn6 ncyc_s6 0 {vdd*(floor(ncyc/64)-2*floor(ncyc/128))}
vn5 ncyc_s5 0 {vdd*(floor(ncyc/32)-2*floor(ncyc/64))}
vn4 ncyc_s4 0 {vdd*(floor(ncyc/16)-2*floor(ncyc/32))}
vn3 ncyc_s3 0 {vdd*(floor(ncyc/8)-2*floor(ncyc/16))}
vn2 ncyc_s2 0 {vdd*(floor(ncyc/4)-2*floor(ncyc/8))}
vn1 ncyc_s1 0 {vdd*(floor(ncyc/2)-2*floor(ncyc/4))}
vn0 ncyc_s0 0 {vdd*(ncyc-2*floor(ncyc/2))}
actrl [d_n8 d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_start d_bit d_rstn d_clk]
+ [d_ones8 d_ones7 d_ones6 d_ones5 d_ones4 d_ones3 d_ones2 d_ones1 d_ones0 d_conv_done d_cal_done d_intrst
+ d_code4 d_code3 d_code2 d_code1 d_code0] hake_ctrl
.model hake_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hake_ctrl.vvp"]
actrl_out [d_code4 d_code3 d_code2 d_code1 d_code0 d_intrst] [code4_s code3_s code2_s code1_s code0_s intrst_s] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
rc4 code4_s code4 1k
rc3 code3_s code3 1k
rc2 code2_s code2 1k
rc1 code1_s code1 1k
rc0 code0_s code0 1k
rrst intrst_s intrst 1k

* controller status for the record
astat [d_cal_done d_conv_done d_ones8 d_ones7 d_ones6 d_ones5 d_ones4 d_ones3 d_ones2 d_ones1 d_ones0]
+ [cal_done conv_done ones8 ones7 ones6 ones5 ones4 ones3 ones2 ones1 ones0] stat_out
.model stat_out dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
