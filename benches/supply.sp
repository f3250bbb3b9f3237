* hake-sense supply current: 20 converting cycles after the search, at fclk
.param ncyc=128 cx_switched=0 cx=1.55p cp=10p
.param tper={1/fclk}
.include benches/fixture.spice
.include spice/hake_channel.spice

* sense-line parasitic at the electrode end
xcp re 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={floor(cp/50f + 0.5)}

.control
save v(cal_done) i(vsup)
tran 10n 125u 0 50n
meas tran t_cal when v(cal_done)=0.5 rise=1
let t_from = t_cal + 3u
let t_to = t_from + 20u
meas tran idd avg i(vsup) from=$&t_from to=$&t_to
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
