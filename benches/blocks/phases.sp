hake_phases: gaps, switch order, strobe and SETB placement, reset window, supply current

vsupply vdd 0 {vdd}

* clock through 1 kOhm, high in phase 1
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
rclock clock_source clk 1k
cclock clk 0 30f

* INTRST for cycle 4 alone, 3 ns after the clock edge as from the controller
vreset reset_source 0 pwl(0 0 4.003u 0 4.004u {vdd} 5.003u {vdd} 5.004u 0)
rreset reset_source intrst 2k

* decision changes at the strobe of cycles 2 and 3
vdecision decision_source 0 pwl(0 0 2.008u 0 2.009u {vdd} 3.008u {vdd} 3.009u 0)
rdecision decision_source d 2k
xinv db d vdd 0 decision_inverter
.subckt decision_inverter out in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
.ends

xdut vdd 0 clk intrst d db i1 v2 r dp1 dp1b dp2 dp2b fbupb fbdn strobe setb hake_phases

* loads: switch gates, array and wire, comparator
* DP1B and DP2 leave the generator for nothing in the channel, so they carry wire alone
ci1 i1 0 5f
cv2 v2 0 15f
cr r 0 15f
cdp1 dp1 0 25f
cdp1b dp1b 0 5f
cdp2 dp2 0 5f
cdp2b dp2b 0 30f
cfbupb fbupb 0 5f
cfbdn fbdn 0 5f
cstrobe strobe 0 30f
csetb setb 0 10f

.include benches/blocks/tx_load.spice

.control
save all @m.xtx.xtxp.msky130_fd_pr__pfet_01v8[id] @m.xtx.xtxn.msky130_fd_pr__nfet_01v8[id]
tran 0.1n 6u
let half = {vdd}/2

* gaps in cycle 2: drive phases and integrator switches
meas tran dp2_fall when v(dp2)=half fall=1 from=2u > /dev/null
meas tran dp1_rise when v(dp1)=half rise=1 from=2u > /dev/null
meas tran dp1_fall when v(dp1)=half fall=1 from=2.5u > /dev/null
meas tran dp2_rise when v(dp2)=half rise=1 from=2.5u > /dev/null
meas tran i1_fall when v(i1)=half fall=1 from=2.5u > /dev/null
meas tran v2_fall when v(v2)=half fall=1 from=2u > /dev/null
meas tran v2_rise when v(v2)=half rise=1 from=2.5u > /dev/null
meas tran strobe_rise when v(strobe)=half rise=1 from=2u > /dev/null
meas tran strobe_fall when v(strobe)=half fall=1 from=2u > /dev/null
let gap21_ns = (dp1_rise - dp2_fall)*1e9
let gap12_ns = (dp2_rise - dp1_fall)*1e9
let order1_ns = (dp1_fall - i1_fall)*1e9
let order2_ns = (dp2_fall - v2_fall)*1e9
let strobe_after_ns = (strobe_rise - dp2_fall)*1e9
let strobe_clear_ns = (v2_rise - strobe_fall)*1e9
echo "gap21_ns = $&gap21_ns"
echo "gap12_ns = $&gap12_ns"
echo "order1_ns = $&order1_ns"
echo "order2_ns = $&order2_ns"
echo "strobe_after_ns = $&strobe_after_ns"
echo "strobe_clear_ns = $&strobe_clear_ns"

* SETB low from phase 2 of the reset cycle to phase 2 of the next
meas tran set_on when v(setb)=half fall=1 from=4u > /dev/null
meas tran set_off when v(setb)=half rise=1 from=4u > /dev/null
let set_on_ns = (set_on - 4u)*1e9
let set_off_ns = (set_off - 5u)*1e9
echo "set_on_ns = $&set_on_ns"
echo "set_off_ns = $&set_off_ns"

* R follows INTRST sampled on the falling edge, and settles before PHI2 opens the set latch
meas tran clock_fall when v(clk)=half fall=1 from=4.4u > /dev/null
meas tran phi2_rise when v(xdut.phi2)=half rise=1 from=4.4u > /dev/null
meas tran r_rise when v(r)=half rise=1 from=4u > /dev/null
let r_delay_ns = (r_rise - clock_fall)*1e9
let r_lead_ns = (phi2_rise - r_rise)*1e9
echo "r_delay_ns = $&r_delay_ns"
echo "r_lead_ns = $&r_lead_ns"

* the reset holds R high and the drives at their phase-1 levels until the next falling edge
meas tran r_min min v(r) from=4.52u to=5.5u > /dev/null
meas tran dp2_reset max v(dp2) from=4.1u to=5.5u > /dev/null
meas tran dp1_reset min v(dp1) from=4.05u to=5.5u > /dev/null
meas tran i1_reset max v(i1) from=4.52u to=5.6u > /dev/null
echo "r_min_v = $&r_min"
echo "dp2_reset_v = $&dp2_reset"
echo "dp1_reset_v = $&dp1_reset"
echo "i1_reset_v = $&i1_reset"

* leaving the reset, R and V2 open before DP1 releases the plates
meas tran r_fall when v(r)=half fall=1 from=5.4u > /dev/null
meas tran v2_exit when v(v2)=half fall=1 from=5.4u > /dev/null
meas tran dp1_exit when v(dp1)=half fall=1 from=5.4u > /dev/null
let order_reset_ns = (dp1_exit - max(r_fall, v2_exit))*1e9
echo "order_reset_ns = $&order_reset_ns"

* feedback plate switches never on together
let overlap = (v(fbdn) gt half) * (v(fbupb) lt half)
let fb_overlap = vecmax(overlap)
echo "fb_overlap = $&fb_overlap"

* Both TX switches conducting at once is read from their channel currents, against 1 uA, 0.1 % of
* the 1 mA or so that either carries into the electrode. A switch at rest carries nothing, so the
* dead time is taken from the gates.
let pmos_current = abs(@m.xtx.xtxp.msky130_fd_pr__pfet_01v8[id])
let nmos_current = abs(@m.xtx.xtxn.msky130_fd_pr__nfet_01v8[id])
let through = (pmos_current lt nmos_current)*pmos_current + (pmos_current ge nmos_current)*nmos_current
let tx_through_ua = vecmax(through)/1u
let tx_overlap = tx_through_ua gt 1
echo "tx_through_ua = $&tx_through_ua"
echo "tx_overlap = $&tx_overlap"


meas tran idd avg i(vsupply) from=1u to=4u > /dev/null
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
.endc

.include benches/blocks/tx_dead.control
.end
