* hake-sense conversion: search at cx, then a 96-cycle conversion at cx + 100 fF
.param ncyc=96 cx_switched=0 tper=1u
.include benches/fixture.spice
.include benches/switched_cells.spice
.include spice/hake_channel.spice

* sense-line parasitic at the electrode end
xcp re 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={floor(cp/50f + 0.5)}

* two more cells join in the middle of phase 2 of the conversion's reset cycle, so the search
* sees cx alone and the conversion sees cx + 100 fF from its first cycle
ajoin [d_cal_done d_intrst] d_join_due join_and
.model join_and d_and
ajoinhold [d_join_due d_joined] d_join_next join_or
.model join_or d_or
ajoinff d_join_next ~d_clk NULL NULL d_joined NULL join_ff
.model join_ff d_dff rise_delay=250n fall_delay=1n
ajoinout [d_joined] [sel_extra] join_out
.model join_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
xsw1 ke re vdc sel_extra vdd switched_cell
xsw2 ke re vdc sel_extra vdd switched_cell

.control
save v(clk) v(xdut.o) v(xdut.vtrip) v(bit) v(intrst) v(cal_done) v(conv_done) v(code4) v(code3) v(code2) v(code1) v(code0) v(ones8) v(ones7) v(ones6) v(ones5) v(ones4) v(ones3) v(ones2) v(ones1) v(ones0) v(ke) v(vref) v(vdc) v(sel_extra) v(re) v(rx)
tran 10n 200u 0 50n
linearize
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(clk) v(xdut.o) v(xdut.vtrip) v(bit) v(intrst) v(cal_done) v(conv_done) v(code4) v(code3) v(code2) v(code1) v(code0) v(ones8) v(ones7) v(ones6) v(ones5) v(ones4) v(ones3) v(ones2) v(ones1) v(ones0) v(ke) v(vref) v(vdc) v(sel_extra) v(re) v(rx)
.endc
.end
