* hake-sense charge transfer: search at cx, then the per-cycle step at cx-100 to cx+100 fF
.param ncyc=400 cx_switched=100f tper=1u
.include benches/fixture.spice
.include benches/switched_cells.spice
.include spice/hake_channel.spice

* sense-line parasitic at the electrode end
xcp re 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={floor(cp/50f + 0.5)}

* four switched cells: two on through the search, then 0, 1, 2, 3 and 4 on, 12 cycles each
vsel1 sel1 0 pwl(0 0 {t_ramp} {vdd} 102.75u {vdd} 102.752u 0 114.75u 0 114.752u {vdd})
vsel2 sel2 0 pwl(0 0 {t_ramp} {vdd} 102.75u {vdd} 102.752u 0 126.75u 0 126.752u {vdd})
vsel3 sel3 0 pwl(0 0 138.75u 0 138.752u {vdd})
vsel4 sel4 0 pwl(0 0 150.75u 0 150.752u {vdd})
xsw1 ke re vdc sel1 vdd switched_cell
xsw2 ke re vdc sel2 vdd switched_cell
xsw3 ke re vdc sel3 vdd switched_cell
xsw4 ke re vdc sel4 vdd switched_cell

.control
save v(clk) v(xdut.o) v(bit) v(intrst) v(cal_done) v(code4) v(code3) v(code2) v(code1) v(code0) v(sel1) v(sel2) v(sel3) v(sel4)
tran 10n 163u 0 50n
linearize
set wr_singlescale
set wr_vecnames
wrdata charge.dat v(clk) v(xdut.o) v(bit) v(intrst) v(cal_done) v(code4) v(code3) v(code2) v(code1) v(code0) v(sel1) v(sel2) v(sel3) v(sel4)
.endc
.end
