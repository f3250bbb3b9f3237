* hake-sense channel: power-up, start-up search and one 128-cycle conversion
.param ncyc=128 cx_switched=0 tper=1u
.include benches/fixture.spice
.include spice/hake_channel.spice

* sense-line parasitic at the electrode end
xcp re 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={floor(cp/50f + 0.5)}

.control
save v(clk) v(xdut.o) v(xdut.vtrip) v(bit) v(intrst) v(rstn_s) v(cal_done) v(conv_done) v(code4) v(code3) v(code2) v(code1) v(code0) v(ones8) v(ones7) v(ones6) v(ones5) v(ones4) v(ones3) v(ones2) v(ones1) v(ones0)
tran 10n 236u 0 50n
linearize
set wr_singlescale
set wr_vecnames
wrdata channel.dat v(clk) v(xdut.o) v(xdut.vtrip) v(bit) v(intrst) v(rstn_s) v(cal_done) v(conv_done) v(code4) v(code3) v(code2) v(code1) v(code0) v(ones8) v(ones7) v(ones6) v(ones5) v(ones4) v(ones3) v(ones2) v(ones1) v(ones0)
.endc
.end
