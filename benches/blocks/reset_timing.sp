hake_phases with hake_comparator: decisions around an integrator reset, against INTRST's arrival

vsupply vdd 0 {vdd}

* clock through 1 kOhm, high in phase 1
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
rclock clock_source clk 1k
cclock clk 0 30f

* INTRST: one cycle high in every second cycle from cycle 2, with a 0.1 ns edge through 1 kOhm.
* Its period is the step longer than two clock cycles, so case k arrives k steps after the
* clock edge, from 0 to 5 ns. The first edge starts 0.485 ns in, so that its 50 % point at the
* pin meets the clock's, which lies 0.5 ns into a 1 ns ramp behind 30 ps of RC.
.param step=0.1n cases=51
.csparam cases={cases}
vreset reset_source 0 pulse(0 {vdd} {2u + 0.485n} 0.1n 0.1n {1u - 0.1n} {2u + step})
rreset reset_source intrst 1k

* Breakpoints every 1 ns over the first 35 ns after each clock edge, where every drive and TX
* edge falls (27 ns at most, at ss_cold). Under the 10 ns step limit alone one step could span a
* whole TX gate edge, and the dead time read up to 6 ns short at ss_cold.
vgrid grid 0 pwl(0 0 1n 1 2n 0 3n 1 4n 0 5n 1 6n 0 7n 1 8n 0 9n 1 10n 0 11n 1 12n 0 13n 1
+ 14n 0 15n 1 16n 0 17n 1 18n 0 19n 1 20n 0 21n 1 22n 0 23n 1 24n 0 25n 1 26n 0 27n 1
+ 28n 0 29n 1 30n 0 31n 1 32n 0 33n 1 34n 0 35n 1 500n 0) r=0
rgrid grid 0 1k

* VTRIP from the replica and O from the amplifier, as in the comparator bench, with O 30 mV
* below the trip point, so every decision that the set latch does not force is a zero
vtrip trip_source 0 0.6
rtrip trip_source vtrip 90k
ctrip vtrip 0 50f
voutput output_source 0 0.57
routput output_source o 50k
coutput o 0 2p

xcmp vdd 0 o vtrip strobe setb q qb hake_comparator
xdut vdd 0 clk intrst q qb i1 v2 r dp1 dp1b dp2 dp2b fbupb fbdn strobe setb hake_phases

* decision output as in the channel: inverter pair into 50 fF
xbp0 nq q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xbn0 nq q 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xbp1 bit nq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xbn1 bit nq 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
cbit bit 0 50f
cq q 0 10f

* loads: switch gates, array and wire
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

.include benches/blocks/tx_load.spice

.control
let stop = 3u + 2u*cases
save all @m.xtx.xtxp.msky130_fd_pr__pfet_01v8[id] @m.xtx.xtxn.msky130_fd_pr__nfet_01v8[id]
tran 1n $&stop 0 10n
let supply = v(vdd)[0]
let half = supply/2

* Both TX switches conducting at once is read from their channel currents, against 1 uA, 0.1 % of
* the 1 mA or so that either carries into the electrode.
let pmos_current = abs(@m.xtx.xtxp.msky130_fd_pr__pfet_01v8[id])
let nmos_current = abs(@m.xtx.xtxn.msky130_fd_pr__nfet_01v8[id])
let through = (pmos_current lt nmos_current)*pmos_current + (pmos_current ge nmos_current)*nmos_current

* Case k resets in cycle 2 + 2k. BIT is read 1 ns after the falling edges where the controller
* samples it: the last decision before the reset must still be a zero, and the first one after
* it must be forced to one. Each value starts out failing, since a failed measure keeps it.
let failures = 0
let tx_overlaps = 0
let arrival_first = 1
let arrival_last = -1
let k = 0
while k lt cases
  let start = 2u + 2u*k
  let early = start - 20n
  let late = start + 20n
  let clock_rise = 0
  let reset_rise = 1
  meas tran clock_rise when v(clk)=$&half rise=1 from=$&early to=$&late > /dev/null
  meas tran reset_rise when v(intrst)=$&half rise=1 from=$&early to=$&late > /dev/null
  let arrival = reset_rise - clock_rise
  let arrival_first = min(arrival_first, arrival)
  let arrival_last = max(arrival_last, arrival)

  let from = start + 0.4u
  let to = start + 0.6u
  meas tran reset_fall when v(clk)=$&half fall=1 from=$&from to=$&to > /dev/null
  let from = start + 1.4u
  let to = start + 1.6u
  meas tran after_fall when v(clk)=$&half fall=1 from=$&from to=$&to > /dev/null
  let last_read = reset_fall + 1n
  let first_read = after_fall + 1n
  let last_bit = supply
  let first_bit = 0
  meas tran last_bit find v(bit) at=$&last_read > /dev/null
  meas tran first_bit find v(bit) at=$&first_read > /dev/null
  let failures = failures + ((last_bit gt half) or (first_bit lt half))

  let overlap = 1
  meas tran overlap max through from=$&early to=$&first_read > /dev/null
  let tx_overlaps = tx_overlaps + (overlap gt 1u)
  let k = k + 1
end


let arrival_first_ns = arrival_first/1n
let arrival_last_ns = arrival_last/1n
echo "cases = $&cases"
echo "arrival_first_ns = $&arrival_first_ns"
echo "arrival_last_ns = $&arrival_last_ns"
echo "failures = $&failures"
echo "tx_overlaps = $&tx_overlaps"
.endc

.include benches/blocks/tx_dead.control
.end
