hake_bias start-up with hake_amp as its load
* VDD ramps from 0 to {vdd} in 1 us; IBIAS is 5 uA from a bench source with 100 MOhm across it,
* flowing from t = 0. The amplifier sits in its reset connection (OUT tied to IN) with 5 pF on IN
* (array, feedback capacitor and electrode) and 2 pF on OUT, so it draws its working current.
* Each cell has its own zero-volt supply sensor. Printed at 20 us:
*   idd_ua (all VDD current), idd_amp_ua (amplifier and VTRIP replica), idd_bias_ua (mirror),
*   vibias_v (the IBIAS pin: the bench source's compliance), vbp_v, vbpc_v, vbnc_v,
*   vtrip_v, out_v (the trip point in unity gain, equal to VTRIP but for mismatch: same connection),
*   vx_v and vy_v (the amplifier's input drain X and PMOS drain Y with OUT at its trip point),
*   headroom_below_v = vtrip - vx and headroom_above_v = vy - vtrip, the room that the two cascodes
*   leave for the output window on either side of VTRIP, source_drop_v = vdd - vy across M4,
*   settle_us: the last time any of VBP, VBPC, VBNC, VTRIP and OUT is more than 1 mV from its
*   value at 20 us, counted from the start of the ramp.

vsup vdd 0 pwl(0 0 1u {vdd})
vsa vdd vdda 0
vsb vdd vddb 0
ib 0 ibias 5u
rib ibias 0 100meg
xb vddb 0 ibias vbp vbpc vbnc hake_bias
xa vdda 0 g g vtrip vbp vbpc vbnc hake_amp
cg g 0 5p
.save v(vbp) v(vbpc) v(vbnc) v(vtrip) v(g) v(ibias) v(vdd) v(xa.x) v(xa.y) i(vsup) i(vsa) i(vsb)

.control
set num_threads=1
tran 10n 20u
let n = length(time) - 1
let idd_ua = -i(vsup)[n] * 1e6
let idd_amp_ua = i(vsa)[n] * 1e6
let idd_bias_ua = i(vsb)[n] * 1e6
let vibias_v = v(ibias)[n]
let vbp_v = v(vbp)[n]
let vbpc_v = v(vbpc)[n]
let vbnc_v = v(vbnc)[n]
let vtrip_v = v(vtrip)[n]
let out_v = v(g)[n]
let vx_v = v(xa.x)[n]
let vy_v = v(xa.y)[n]
let headroom_below_v = vtrip_v - vx_v
let headroom_above_v = vy_v - vtrip_v
let source_drop_v = v(vdd)[n] - vy_v
let off = (abs(v(vbp) - vbp_v) gt 1m) or (abs(v(vbpc) - vbpc_v) gt 1m) or (abs(v(vbnc) - vbnc_v) gt 1m)
let off = off or (abs(v(vtrip) - vtrip_v) gt 1m) or (abs(v(g) - out_v) gt 1m)
let settle_us = vecmax(off * time) * 1e6
print idd_ua
print idd_amp_ua
print idd_bias_ua
print vibias_v
print vbp_v
print vbpc_v
print vbnc_v
print vtrip_v
print out_v
print vx_v
print vy_v
print headroom_below_v
print headroom_above_v
print source_drop_v
print settle_us
.endc
.end
