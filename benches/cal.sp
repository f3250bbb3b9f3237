* hake-sense start-up: supply ramp, reset and the five-step search at cx
.param ncyc=128 cx_switched=0 tper=1u
.include benches/fixture.spice
.include spice/hake_channel.spice

* sense-line parasitic at the electrode end
xcp re 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={floor(cp/50f + 0.5)}

.control
save v(clk) v(xdut.o) v(xdut.vtrip) v(xdut.r) v(bit) v(intrst) v(rstn_s) v(cal_done) v(code4) v(code3) v(code2) v(code1) v(code0) v(vref) v(vdc) v(vdd)
tran 10n 101u 0 50n
linearize
set wr_singlescale
set wr_vecnames
wrdata cal.dat v(clk) v(xdut.o) v(xdut.vtrip) v(xdut.r) v(bit) v(intrst) v(rstn_s) v(cal_done) v(code4) v(code3) v(code2) v(code1) v(code0) v(vref) v(vdc) v(vdd)
.endc
.end
