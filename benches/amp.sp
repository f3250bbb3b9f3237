hake_amp open-loop gain and output swing around the trip point
* hake_bias feeds hake_amp. IBIAS is 5 uA from a bench source with 100 MOhm across it; OUT carries 2 pF.
* A DC-only servo holds OUT at VTRIP + dv: IN = VTRIP + 0.1 V tanh(1e3 (OUT - target)), a slope of 100
* kept within 100 mV of VTRIP so that no operating point strays to a false solution, reaches IN through
* 1 GH; the AC test signal enters IN through 1 F. At 10 Hz the servo path carries 1e-11 of the drive,
* far below the open-loop gain, so v(out)/v(in) is the open-loop gain at that output level.
* The integrator leaves reset with O at the trip point, so every figure is taken around VTRIP.
* gain_db: gain with OUT at VTRIP. swing_v: twice the smaller distance from VTRIP to the first output
* level on either side where the gain falls 6 dB below its peak over the sweep (so the window must be
* centred on VTRIP); swing_lo_v and swing_hi_v are those edges, swing_width_v the whole contiguous width.
* gm_ms: the short-circuit transconductance at VTRIP, output current over input voltage with OUT shorted.
* vtrip_v: the replica's voltage; trip_v: IN with OUT held at VTRIP; trip_offset_mv = vtrip - trip.
* vx_v: the input device's drain with OUT at VTRIP.

vdd vdd 0 {vdd}
ib 0 ibias 5u
rib ibias 0 100meg
xb vdd 0 ibias vbp vbpc vbnc hake_bias
xa vdd 0 in out vtrip vbp vbpc vbnc hake_amp
cl out 0 2p
* for gm only: OUT shorted to AC ground through a capacitor made 1 F (1 fF otherwise)
cgm out gmx 1f
vgm gmx 0 0
.param dv=0
vdv t vtrip {dv}
bs s 0 v = v(vtrip) + 0.1 * tanh(1e3 * (v(out) - v(t)))
ls s in 1e9
cin in acin 1
vac acin 0 dc 0 ac 1

* starting point of every operating point
* Every solution after the first starts from the circuit's own bias: the mirror's outputs, and the
* replica, whose nodes are IN, X and Y of the amplifier at its trip point (OUT is VTRIP + dv).
* Started from nothing, plain Newton failed on every operating point of this bench, and one faulted
* sample was lost even to gmin and source stepping. The first values are design estimates for the
* first solution alone.
.param vbp_start={vdd - 0.9} vbpc_start={vdd - 1.25} vbnc_start=0.7
.param trip_start=0.6 x_start=0.12 y_start={vdd - 0.25}
.nodeset v(vbp)={vbp_start} v(vbpc)={vbpc_start} v(vbnc)={vbnc_start}
.nodeset v(in)={trip_start} v(vtrip)={trip_start} v(out)={trip_start + dv}
.nodeset v(xa.x)={x_start} v(xa.xr)={x_start} v(xa.y)={y_start} v(xa.yr)={y_start}

.control
set num_threads=1
* no transient fallback: an operating point that Newton and its gmin and source stepping miss must
* stop the run at once, not turn into a transient of minutes
optran 1 1 1 0 0 0

* output levels from VTRIP - 0.6 V to VTRIP + 0.6 V in 20 mV steps
* every vector is made here, in the constants plot, so that the analyses below update it
let npt = 61
let dvs = (vector(npt) - 30) * 0.02
let gdb = vector(npt) * 0
let k = 0
let dvk = 0
let gpk = 0
let thr = 0
let ilo = 30
let ihi = 30
let lo_ok = 1
let hi_ok = 1
let vtrip_v = 0
let trip_v = 0
let trip_offset_mv = 0
let vbp_v = 0
let vbpc_v = 0
let vbnc_v = 0
let vx_v = 0
let idd_ua = 0
let gain_db = 0
let swing_lo_v = 0
let swing_hi_v = 0
let swing_width_v = 0
let swing_v = 0
let peak_gain_db = 0
let gm_ms = 0
let mirror_vbp = 0
let mirror_vbpc = 0
let mirror_vbnc = 0
let replica_trip = 0
let replica_x = 0
let replica_y = 0

* first solution, then the mirror and the replica as the starting point of every later one
op
let mirror_vbp = v(vbp)
let mirror_vbpc = v(vbpc)
let mirror_vbnc = v(vbnc)
let replica_trip = v(vtrip)
let replica_x = v(xa.xr)
let replica_y = v(xa.yr)
alterparam vbp_start = $&mirror_vbp
alterparam vbpc_start = $&mirror_vbpc
alterparam vbnc_start = $&mirror_vbnc
alterparam trip_start = $&replica_trip
alterparam x_start = $&replica_x
alterparam y_start = $&replica_y
reset
op
let vtrip_v = v(vtrip)
let trip_v = v(in)
let trip_offset_mv = (vtrip_v - trip_v) * 1000
let vbp_v = v(vbp)
let vbpc_v = v(vbpc)
let vbnc_v = v(vbnc)
let vx_v = v(xa.x)
let idd_ua = -i(vdd) * 1e6
ac lin 1 10 10
let gain_db = db(mag(v(out) / v(in)))

alter cgm c = 1
ac lin 1 10 10
let gm_ms = mag(i(vgm) / v(in)) * 1000
alter cgm c = 1f

let k = 0
while k < npt
  let dvk = dvs[k]
  alterparam dv = $&dvk
  reset
  ac lin 1 10 10
  let gdb[k] = db(mag(v(out) / v(in)))
  let k = k + 1
end

* peak over the sweep and the contiguous window around VTRIP (index 30) within 6 dB of it
let gpk = vecmax(gdb)
let thr = gpk - 6
if gdb[30] < thr
  let lo_ok = 0
  let hi_ok = 0
end
while lo_ok > 0
  if ilo < 1
    let lo_ok = 0
  else
    if gdb[ilo - 1] < thr
      let lo_ok = 0
    else
      let ilo = ilo - 1
    end
  end
end
while hi_ok > 0
  if ihi > npt - 2
    let hi_ok = 0
  else
    if gdb[ihi + 1] < thr
      let hi_ok = 0
    else
      let ihi = ihi + 1
    end
  end
end
* edges interpolated between the last point inside and the first outside
let swing_lo_v = dvs[ilo]
if ilo > 0
  let swing_lo_v = dvs[ilo] - 0.02 * (gdb[ilo] - thr) / (gdb[ilo] - gdb[ilo - 1])
end
let swing_hi_v = dvs[ihi]
if ihi < npt - 1
  let swing_hi_v = dvs[ihi] + 0.02 * (gdb[ihi] - thr) / (gdb[ihi] - gdb[ihi + 1])
end
let swing_width_v = swing_hi_v - swing_lo_v
let swing_v = 2 * swing_hi_v
if -swing_lo_v < swing_hi_v
  let swing_v = -2 * swing_lo_v
end
if gdb[30] < thr
  let swing_v = 0
  let swing_width_v = 0
end
let peak_gain_db = gpk

print gain_db
print swing_v
print swing_lo_v
print swing_hi_v
print swing_width_v
print peak_gain_db
print gm_ms
print vtrip_v
print trip_v
print trip_offset_mv
print vbp_v
print vbpc_v
print vbnc_v
print vx_v
print idd_ua
.endc
.end
