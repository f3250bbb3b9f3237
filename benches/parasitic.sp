* hake-sense parasitic insensitivity: step at cx + 100 fF with cp on the sense line, then without
.param ncyc=400 cx_switched=0 tper=1u
.include benches/fixture.spice
.include benches/switched_cells.spice
.include spice/hake_channel.spice

* cp hangs on re through a wide bench switch, on through the search and the first segment
.param cp_cells={floor(cp/50f + 0.5)}
vsel sel_extra 0 pwl(0 0 {t_clk + 95.75*tper} 0 {t_clk + 95.75*tper + 2n} {vdd})
vselcp sel_cp 0 pwl(0 0 {t_ramp} {vdd} {t_clk + 109.75*tper} {vdd} {t_clk + 109.75*tper + 2n} 0)
xsw1 ke re vdc sel_extra vdd switched_cell
xsw2 ke re vdc sel_extra vdd switched_cell
xcp cpt 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={cp_cells}
xcpsw re sel_cp cpt 0 sky130_fd_pr__nfet_01v8 L=0.15 W=50 nf=10 ad=1.595 as=1.74 pd=16.9 ps=18.6 nrd=0.058 nrs=0.058

* times count clock cycles, so that tper=2u gives the same run at 500 kHz
.csparam t_stop={t_clk + 123*tper}

.control
save v(clk) v(xdut.o) v(bit) v(intrst) v(cal_done) v(sel_extra) v(sel_cp)
tran 10n $&t_stop 0 50n
linearize
set wr_singlescale
set wr_vecnames
wrdata parasitic.dat v(clk) v(xdut.o) v(bit) v(intrst) v(cal_done) v(sel_extra) v(sel_cp)
.endc
.end
