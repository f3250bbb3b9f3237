hake_comparator: input offset at the trip point, decision time, kickback, SETB override

* supply, with a sensor for the comparator alone
vsupply vdd 0 {vdd}
vsense vdd vddc 0

* INN is VTRIP from the amplifier's replica, biased and wired as in the channel, with the
* amplifier in its reset connection so that it draws its working current
ib 0 ibias 5u
rib ibias 0 100meg
xb vdd 0 ibias vbp vbpc vbnc hake_bias
xa vdd 0 g g vtrip vbp vbpc vbnc hake_amp
cg g 0 5p
cwire vtrip 0 30f

* INP stands in for O: a level that the control block sets from VTRIP, plus the test steps
* 0.16 mV is 1 fF of electrode charge at the 0.8 V drive step on the 5 pF CF1
.param overdrive=0.16m
* ends of the O range, VTRIP - 0.4 V and VTRIP + 0.75 V
.param low=-0.4
.param high=0.75
vlevel o_level 0 0
* strobe 0 sees the level alone, strobes 1 to 12 the overdrive either way, strobes 13 to 15 the
* ends of the O range
vinp drive o_level pwl(
+ 0      0
+ 0.75u  0             0.751u  {-overdrive}
+ 1.75u  {-overdrive}  1.751u  {overdrive}
+ 2.75u  {overdrive}   2.751u  {-overdrive}
+ 3.75u  {-overdrive}  3.751u  {overdrive}
+ 5.75u  {overdrive}   5.751u  {-overdrive}
+ 7.75u  {-overdrive}  7.751u  {overdrive}
+ 8.75u  {overdrive}   8.751u  {-overdrive}
+ 12.75u {-overdrive}  12.751u {high}
+ 13.75u {high}        13.751u {low}
+ 14.75u {low}         14.751u {high})
rinp drive inp 50k
cinp inp 0 2p

* STROBE and SETB as from the phase generator
vstrobe strobe_source 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
rstrobe strobe_source strobe 1k
* SETB sets the latch at start, holds strobe 10 and is pulsed while strobe 12 holds a zero
vsetb setb_source 0 pwl(
+ 0 {vdd}  0.1u {vdd}  0.101u 0  0.3u 0  0.301u {vdd}
+ 10.1u {vdd}  10.101u 0  11.1u 0  11.101u {vdd}
+ 12.7u {vdd}  12.701u 0  12.9u 0  12.901u {vdd})
rsetb setb_source setb 2k

xdut vddc 0 inp vtrip strobe setb q qb hake_comparator

* controller buffer and the D input of hake_phases
cq q 0 55f
cqb qb 0 50f

* at the default reltol of 1e-3 a decision near the trip point follows the integration error
.option reltol=1e-5

.control
set num_threads=1
* no transient fallback: a failed operating point must stop the run
optran 1 1 1 0 0 0

* every vector is made here, in the constants plot, so that the analyses below update it
let supply = 0
let half = 0
let vtrip_v = 0
let range_end = 32m
let trials = 15
let trial = 0
let level = 0
let low_side = 0
let high_side = 0
let higher_v = 0
let lower_v = 0
let inp_v = 0
let inn_v = 0
let decision = 0
let undecided = 0
let range_errors = 0
let offset_mv = 0
let trip_level = 0
let errors = 0
let set_errors = 0
let k = 0
let t = 0
let want = 0
let wrong = 0
let q_level = 0
let qb_level = 0
let start = 0
let stop = 0
let ts = 0
let tq = 0
let tqb = 0
let delay = 0
let delay_range = 0
let delay_ns = 0
let delay_range_ns = 0
let supply_average = 0
let idd_ua = 0
let o_base = 0
let o_high = 1
let o_low = -1
let vtrip_base = 0
let vtrip_high = 1
let vtrip_low = -1
let kick_o_uv = 0
let kick_vtrip_uv = 0

op
let supply = v(vdd)
let half = supply/2
let vtrip_v = v(vtrip)

* Offset: bisection on INP - INN, one strobe a trial. The decision is read on the latch's own
* outputs, so that a strobe which decides nothing is seen. The first two trials check that the
* trip point lies inside +/-32 mV, which covers the row's limit.
let trial = 0
while trial lt trials
  if trial eq 0
    let level = -range_end
  else
    if trial eq 1
      let level = range_end
    else
      let level = (low_side + high_side)/2
    end
  end
  let trip_level = vtrip_v + level
  alter vlevel dc = trip_level
  tran 1n 0.62u
  let higher_v = -1
  let lower_v = -1
  meas tran higher_v find v(xdut.higher) at=0.6u > /dev/null
  meas tran lower_v find v(xdut.lower) at=0.6u > /dev/null
  meas tran inp_v find v(inp) at=0.49u > /dev/null
  meas tran inn_v find v(vtrip) at=0.49u > /dev/null
  let decision = higher_v gt half
  let undecided = undecided + ((lower_v gt half) eq decision) + (higher_v lt -0.5) + (lower_v lt -0.5)
  if trial eq 0
    let range_errors = range_errors + decision
  end
  if trial eq 1
    let range_errors = range_errors + (decision eq 0)
  end
  if decision
    let high_side = inp_v - inn_v
  else
    let low_side = inp_v - inn_v
  end
  let trial = trial + 1
end
let offset_mv = (low_side + high_side)/2/1m

* decisions, SETB and delays around the trip point just found
let trip_level = vtrip_v + offset_mv*1m
alter vlevel dc = trip_level
tran 1n 15.7u

* expected Q after strobes 1 to 15, strobe k rising at k us + 0.5 us (SETB holds strobe 10 at one)
compose expected values 0 1 0 1 1 0 0 1 0 1 0 0 1 0 1

* decisions, read 100 ns after each strobe rises
let k = 1
while k le 15
  let t = k*1u + 0.6u
  meas tran q_level find v(q) at=$&t > /dev/null
  meas tran qb_level find v(qb) at=$&t > /dev/null
  let want = expected[k-1]
  let wrong = ((q_level gt half) ne want) or ((qb_level gt half) eq want)
  if k eq 10
    let set_errors = set_errors + wrong
  else
    let errors = errors + wrong
  end
  let k = k + 1
end

* Q stays one after SETB is released, and SETB wins over a held zero
compose checks values 11.4u 12.85u
let k = 0
while k lt length(checks)
  let t = checks[k]
  meas tran q_level find v(q) at=$&t > /dev/null
  meas tran qb_level find v(qb) at=$&t > /dev/null
  let set_errors = set_errors + ((q_level lt half) or (qb_level gt half))
  let k = k + 1
end

* worst delay from STROBE to the later output, at the overdrive and at the ends of the O range
* a failed meas keeps its old value, so each one starts from 1 s and a missing edge shows as a huge delay
* strobe 0 decides at the trip point itself, so Q before strobe 1 is either level and strobe 1 is no flip
compose flips values 2 3 4 6 8 9 13 14 15
compose small values 1 1 1 1 1 1 0 0 0
let k = 0
while k lt length(flips)
  let start = flips[k]*1u + 0.45u
  let stop = flips[k]*1u + 0.95u
  let ts = 0
  let tq = 1
  let tqb = 1
  meas tran ts when v(strobe)=$&half rise=1 from=$&start to=$&stop > /dev/null
  meas tran tq when v(q)=$&half cross=1 from=$&start to=$&stop > /dev/null
  meas tran tqb when v(qb)=$&half cross=1 from=$&start to=$&stop > /dev/null
  if small[k]
    let delay = max(delay, max(tq, tqb) - ts)
  else
    let delay_range = max(delay_range, max(tq, tqb) - ts)
  end
  let k = k + 1
end
let delay_ns = delay/1n
let delay_range_ns = delay_range/1n

* kickback on O and VTRIP over the strobe at 4.5 us and its release, with INP held since 3.751 us
* the limits start 1 V out, so a failed meas shows as a kick of 1 V
meas tran o_base find v(inp) at=4.45u > /dev/null
meas tran o_high max v(inp) from=4.45u to=5.45u > /dev/null
meas tran o_low min v(inp) from=4.45u to=5.45u > /dev/null
meas tran vtrip_base find v(vtrip) at=4.45u > /dev/null
meas tran vtrip_high max v(vtrip) from=4.45u to=5.45u > /dev/null
meas tran vtrip_low min v(vtrip) from=4.45u to=5.45u > /dev/null
let kick_o_uv = max(o_high - o_base, o_base - o_low)/1u
let kick_vtrip_uv = max(vtrip_high - vtrip_base, vtrip_base - vtrip_low)/1u

* average comparator current over ten strobes
meas tran supply_average avg i(vsense) from=1u to=11u > /dev/null
let idd_ua = supply_average/1u

* a trip point outside the range, or a strobe that decided nothing, leaves no offset to report
if (range_errors + undecided) gt 0
  let offset_mv = 1000
end
echo "offset_mv = $&offset_mv"
echo "vtrip_v = $&vtrip_v"
echo "delay_ns = $&delay_ns"
echo "delay_range_ns = $&delay_range_ns"
echo "errors = $&errors"
echo "set_errors = $&set_errors"
echo "idd_ua = $&idd_ua"
echo "kick_o_uv = $&kick_o_uv"
echo "kick_vtrip_uv = $&kick_vtrip_uv"
.endc
.end
