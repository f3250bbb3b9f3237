# hake_integrator core layout, with the transistors of hake_amp, written to build/layout

set root [pwd]
set out [file join $root build layout]
file mkdir $out
drc off
cellname create hake_integrator
load hake_integrator

# geometry helpers, all in um on the 5 nm grid

proc g {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc at {x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] \
        [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    at [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

# via1 with both metals stretched along y, for contact columns 0.44 um apart
proc via1_column {x y} {
    at [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint via1
    at [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    paint m1
    paint m2
}

proc via2 {x y} {
    at [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc via3 {x y} {
    at [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

# m2 to m4 through a pad of m3
proc via23 {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via2 $x $y
    via3 $x $y
}

# wires 0.5 um wide
proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
}

proc hwire {layer y x1 x2} {
    rect $layer $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# substrate and well taps: a strip of contacts from x1 to x2 with m1 on top
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    rect $diffusion [expr {$x1 - 0.2}] [expr {$y - 0.205}] [expr {$x2 + 0.2}] [expr {$y + 0.205}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.1}] [expr {$y - 0.17}] [expr {$x2 + 0.1}] [expr {$y + 0.17}]
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect m1 [expr {$x1 - 0.1}] [expr {$y - 0.2}] [expr {$x2 + 0.1}] [expr {$y + 0.2}]
}

proc label_pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# kit devices, one generated cell for each size

proc device {type args} {
    global devices
    set key [list $type {*}$args]
    if {![info exists devices($key)]} {
        set devices($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
        load hake_integrator
    }
    return $devices($key)
}

proc place {cell x y {orientation ""}} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [g $x] [g $y] {*}$orientation
}

# Contact columns of a MOS unit sit one pitch apart, drain first. The pitch is
# the gate length plus 0.29 um of shared contact.
proc pitch {l nf} {
    if {$nf > 1 && $l < 0.185} {
        return [expr {0.185 + 0.29}]
    }
    return [expr {$l + 0.29}]
}

proc mos {type l w nf x0 y} {
    set p [pitch $l $nf]
    set cell [device ${type}_01v8 w $w l $l nf $nf m 1 guard 0]
    place $cell [expr {$x0 + $nf * $p / 2.0}] $y
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x0 + $k * $p}]
    }
    return $columns
}

# Gate contacts lie 0.275 um (nfet) or 0.32 um (pfet) beyond the channel. The
# bar is m1 from the contact row outward, 0.16 um clear of the contact columns.
proc gate_offset {type w} {
    if {$type eq "pfet"} {
        return [expr {$w / 2.0 + 0.32 - 0.115}]
    }
    return [expr {$w / 2.0 + 0.275 - 0.115}]
}

proc gate_bar {type w x1 x2 y side} {
    set inner [expr {$y + $side * [gate_offset $type $w]}]
    set outer [expr {$inner + $side * 0.5}]
    rect m1 $x1 $inner $x2 $outer
    return [expr {($inner + $outer) / 2.0}]
}

# tracks: horizontal m2 wires whose length follows what lands on them

proc track {name y} {
    global track_y track_x
    set track_y($name) $y
    set track_x($name) {}
}

proc hook {name x} {
    global track_x
    lappend track_x($name) $x
}

proc land {name x} {
    global track_y
    via1 $x $track_y($name)
    hook $name $x
}

proc paint_tracks {} {
    global track_y track_x
    foreach name [array names track_y] {
        set xs $track_x($name)
        if {[llength $xs] == 0} {
            error "track $name has nothing on it"
        }
        set y $track_y($name)
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.2}]
    }
}

# m3 strap joining tracks of one net at x
proc strap {x names {top ""}} {
    global track_y
    set ys {}
    foreach name $names {
        via2 $x $track_y($name)
        hook $name $x
        lappend ys $track_y($name)
    }
    if {$top ne ""} {
        lappend ys $top
    }
    vwire m3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
}

# a row of units centred on x = 0, each unit given as {role nf}
set unit_gap 0.8

proc row {type l w y units} {
    global unit_gap
    set p [pitch $l 2]
    set width [expr {-$unit_gap}]
    foreach unit $units {
        set width [expr {$width + [lindex $unit 1] * $p + $unit_gap}]
    }
    set x [expr {-$width / 2.0}]
    set placed {}
    foreach unit $units {
        lassign $unit role nf
        set columns [mos $type $l $w $nf $x $y]
        lappend placed [list $role $columns]
        set x [expr {[lindex $columns end] + $unit_gap}]
    }
    return $placed
}

# Each contact column lands on the track of its net: drains on even
# columns, sources on odd ones.
proc wire_row {prefix placed nets} {
    foreach unit $placed {
        lassign $unit role columns
        set k 0
        foreach x $columns {
            set side [expr {$k % 2 == 0 ? "drain" : "source"}]
            land $prefix.[dict get $nets $role $side] $x
            incr k
        }
    }
}

proc unit_span {unit} {
    set columns [lindex $unit 1]
    return [list [lindex $columns 0] [lindex $columns end]]
}

proc unit_middle {unit} {
    lassign [unit_span $unit] x1 x2
    return [expr {($x1 + $x2) / 2.0}]
}

# gate bars of every unit of the given roles, landed on one track
proc wire_gates {type w y placed roles side name} {
    foreach unit $placed {
        if {[lindex $unit 0] ni $roles} {
            continue
        }
        lassign [unit_span $unit] x1 x2
        gate_bar $type $w $x1 $x2 $y $side
        land $name [unit_middle $unit]
    }
}

proc gate_track {type w y side name} {
    set inner [expr {$y + $side * [gate_offset $type $w]}]
    track $name [expr {$inner + $side * 0.25}]
}

# floorplan: the amplifier rows from the bottom (PMOS load, PMOS cascode, two
# rows of NMOS cascode, input row), then the switches and CFB, then CF1 and CF2

set left -63.0
set right 61.0
set tap_gap 1.2

set y_n1 42.0
set w_n1 5.0
set w_n2 8.0
set w_p3 2.5
set w_p4 5.0

set y_tap_n1n2 [expr {$y_n1 - $w_n1 / 2 - $tap_gap}]
set y_n2a [expr {$y_tap_n1n2 - $tap_gap - $w_n2 / 2}]
set y_tap_n2 [expr {$y_n2a - $w_n2 / 2 - $tap_gap}]
set y_n2b [expr {$y_tap_n2 - $tap_gap - $w_n2 / 2}]
set y_tap_n2p [expr {$y_n2b - $w_n2 / 2 - $tap_gap}]
set y_well_top [expr {$y_tap_n2p - 1.2}]
set y_tap_p3top [expr {$y_well_top - 0.6}]
set y_p3 [expr {$y_tap_p3top - $tap_gap - $w_p3 / 2}]
set y_tap_p3p4 [expr {$y_p3 - $w_p3 / 2 - $tap_gap}]
set y_p4 [expr {$y_tap_p3p4 - $tap_gap - $w_p4 / 2}]
set y_tap_p4 [expr {$y_p4 - $w_p4 / 2 - $tap_gap}]
set y_well_bottom [expr {$y_tap_p4 - 0.6}]

# amplifier rows
# The replica (R) sits in the middle of every row. In the input row it is split
# into two units at equal distances from the centre, among 16 units of M1, with
# a dummy (D) at each end.

set amp_units_p4 {{A 16} {A 16} {A 16} {A 16} {R 16} {A 16} {A 16} {A 16} {A 16}}
set amp_units_p3 {{A 4} {A 4} {A 4} {A 4} {R 4} {A 4} {A 4} {A 4} {A 4}}
set amp_units_n2 {{A 8} {A 8} {A 8} {A 8} {R 8} {A 8} {A 8} {A 8} {A 8}}
set amp_units_n1 {{D 2} {A 4} {A 4} {A 4} {A 4} {R 4} {A 4} {A 4} {A 4}
    {A 4} {A 4} {A 4} {A 4} {A 4} {R 4} {A 4} {A 4} {A 4} {A 4} {D 2}}

set p4 [row pfet 0.42 $w_p4 $y_p4 $amp_units_p4]
set p3 [row pfet 0.25 $w_p3 $y_p3 $amp_units_p3]
set n2b [row nfet 1 $w_n2 $y_n2b $amp_units_n2]
set n2a [row nfet 1 $w_n2 $y_n2a $amp_units_n2]
set n1 [row nfet 1 $w_n1 $y_n1 $amp_units_n1]

# tracks over the channels
track P4.Y [expr {$y_p4 + 1.5}]
track P4.YR $y_p4
track P4.VDD [expr {$y_p4 - 1.5}]
track P3.VTRIP [expr {$y_p3 + 0.9}]
track P3.OUT [expr {$y_p3 + 0.3}]
track P3.YR [expr {$y_p3 - 0.3}]
track P3.Y [expr {$y_p3 - 0.9}]
foreach name {N2b N2a} y [list $y_n2b $y_n2a] {
    track $name.OUT [expr {$y + 2.7}]
    track $name.VTRIP [expr {$y + 0.9}]
    track $name.X [expr {$y - 0.9}]
    track $name.XR [expr {$y - 2.7}]
}
track N1.X [expr {$y_n1 + 1.5}]
track N1.XR $y_n1
track N1.VSS [expr {$y_n1 - 1.5}]

wire_row P4 $p4 {A {drain Y source VDD} R {drain YR source VDD}}
wire_row P3 $p3 {A {drain OUT source Y} R {drain VTRIP source YR}}
wire_row N2b $n2b {A {drain OUT source X} R {drain VTRIP source XR}}
wire_row N2a $n2a {A {drain OUT source X} R {drain VTRIP source XR}}
wire_row N1 $n1 {A {drain X source VSS} R {drain XR source VSS} D {drain VSS source VSS}}

# gate tracks beside the rows
gate_track pfet $w_p4 $y_p4 1 P4.VBP
gate_track pfet $w_p3 $y_p3 1 P3.VBPC_top
gate_track pfet $w_p3 $y_p3 -1 P3.VBPC_bottom
gate_track nfet $w_n2 $y_n2b 1 N2b.VBNC
gate_track nfet $w_n2 $y_n2a 1 N2a.VBNC
gate_track nfet $w_n1 $y_n1 1 N1.G
gate_track nfet $w_n1 $y_n1 -1 N1.VTRIP

wire_gates pfet $w_p4 $y_p4 $p4 {A R} 1 P4.VBP
# L = 0.25 um puts the gate contacts of alternate fingers on alternate sides
wire_gates pfet $w_p3 $y_p3 $p3 {A R} 1 P3.VBPC_top
wire_gates pfet $w_p3 $y_p3 $p3 {A R} -1 P3.VBPC_bottom
wire_gates nfet $w_n2 $y_n2b $n2b {A R} 1 N2b.VBNC
wire_gates nfet $w_n2 $y_n2a $n2a {A R} 1 N2a.VBNC
wire_gates nfet $w_n1 $y_n1 $n1 {A} 1 N1.G
wire_gates nfet $w_n1 $y_n1 $n1 {R} -1 N1.VTRIP

# input-row dummies: gate, drain and source all on VSS
foreach unit $n1 {
    if {[lindex $unit 0] ne "D"} {
        continue
    }
    lassign [unit_span $unit] x1 x2
    set bar_inner [expr {$y_n1 + [gate_offset nfet $w_n1]}]
    gate_bar nfet $w_n1 [expr {$x1 - 0.115}] [expr {$x2 + 0.115}] $y_n1 1
    foreach x [lindex $unit 1] {
        rect m1 [expr {$x - 0.115}] [expr {$y_n1 + $w_n1 / 2}] [expr {$x + 0.115}] $bar_inner
    }
}

# straps between rows
foreach x {-11.5 -7.5 7.5 11.5} {
    strap $x {P4.Y P3.Y}
}
strap 0 {P4.YR P3.YR}
foreach x {-5.5 -2.5 2.5 5.5} {
    strap $x {P3.OUT N2b.OUT N2a.OUT}
}
strap 0 {N2b.XR N2a.XR N1.XR}
foreach x {-46 -26 26 46} {
    strap $x {N2b.X N2a.X N1.X}
}
strap 14.5 {P3.VBPC_top P3.VBPC_bottom}

# taps and well
set amp_half 57.5
tap n [expr {-$amp_half + 2}] [expr {$amp_half - 2}] $y_tap_p4
tap n [expr {-$amp_half + 2}] [expr {$amp_half - 2}] $y_tap_p3p4
tap n [expr {-$amp_half + 2}] [expr {$amp_half - 2}] $y_tap_p3top
rect nwell [expr {-$amp_half}] $y_well_bottom [expr {$amp_half}] $y_well_top
foreach y [list $y_tap_p4 $y_tap_p3p4 $y_tap_p3top] {
    rect m1 [expr {$amp_half - 2}] [expr {$y - 0.2}] [expr {$right - 1}] [expr {$y + 0.2}]
}
set y_tap_n1top [expr {$y_n1 + $w_n1 / 2 + 1.1}]
foreach y [list $y_tap_n2p $y_tap_n2 $y_tap_n1n2 $y_tap_n1top] {
    tap p [expr {-$amp_half}] [expr {$amp_half}] $y
    rect m1 [expr {$left + 1}] [expr {$y - 0.2}] [expr {-$amp_half}] [expr {$y + 0.2}]
}

# switches at the summing node
# Each switch is a row of single fingers, all minimum but the reset switch's.
# Drains and sources drop on m2 to their wires below the row: G on the input
# row's gate track, the others on short m3 bars. Gates are joined by an m1 bar
# above the row and leave upward, so the clock lines never run beside G.

set y_bar_vtrip [expr {$y_n1 + 4.3}]
set y_bar_plate [expr {$y_n1 + 5.2}]
set y_switch [expr {$y_n1 + 6.5}]
set switch_pitch 1.2
set y_clock_r [expr {$y_switch + 0.62}]
set y_clock_i1 [expr {$y_n1 + 8.0}]
set y_clock_v2 [expr {$y_n1 + 8.8}]
set y_jog_f2 [expr {$y_n1 + 9.8}]
set y_caps [expr {$y_n1 + 11.1}]

# Switch fingers have their gate contact on the upper side only, so nothing of
# the clock lies beside the drops to G. Without the lower contact the kit's cell
# is no longer centred on its channel, so the cell is placed higher by the lift.
set switch_lift(nfet) 0.155
set switch_lift(pfet) 0.18

proc switch_group {x count drain source {width 0.42}} {
    global y_switch switch_pitch y_bar_vtrip y_bar_plate track_y switch_lift
    set xs {}
    set cell [device nfet_01v8 w $width l 0.15 nf 1 m 1 guard 0 topc 1 botc 0]
    for {set i 0} {$i < $count} {incr i} {
        set xc [expr {$x + $i * $switch_pitch}]
        place $cell $xc [expr {$y_switch + $switch_lift(nfet)}]
        foreach column [list [expr {$xc - 0.22}] [expr {$xc + 0.22}]] net [list $drain $source] {
            via1_column $column $y_switch
            switch $net {
                G {
                    set y_end $track_y(N1.G)
                    hook N1.G $column
                }
                VTRIP {
                    set y_end $y_bar_vtrip
                    via2 $column $y_end
                }
                default {
                    set y_end $y_bar_plate
                    via2 $column $y_end
                }
            }
            rect m2 [expr {$column - 0.13}] [expr {$y_end - 0.13}] [expr {$column + 0.13}] [expr {$y_switch + 0.13}]
        }
        lappend xs $xc
    }
    return $xs
}

proc switch_gate {xs {width 0.42}} {
    global y_switch
    set x1 [expr {[lindex $xs 0] - 0.3}]
    set x2 [expr {[lindex $xs end] + 0.3}]
    return [gate_bar nfet $width $x1 $x2 $y_switch 1]
}

# clock riser from a gate bar to its m4 line, which may lie below the bar
proc clock_riser {x y_bar y_line} {
    via1 $x $y_bar
    via2 $x $y_bar
    vwire m3 $x [expr {min($y_bar, $y_line) - 0.2}] [expr {max($y_bar, $y_line) + 0.2}]
    via3 $x $y_line
}

set x_switch -57.0
set w_reset 1.26
set lg [switch_group $x_switch 12 L G]
set rst [switch_group [expr {[lindex $lg end] + 2.4}] 8 O G $w_reset]
set f2g [switch_group [expr {[lindex $rst end] + 2.4}] 12 F2 G]
set f2t [switch_group [expr {[lindex $f2g end] + 2.4}] 4 F2 VTRIP]

# bars under the switches
proc bar_under {xs y} {
    hwire m3 $y [expr {[lindex $xs 0] - 0.5}] [expr {[lindex $xs end] + 0.5}]
}
bar_under $lg $y_bar_plate
bar_under $rst $y_bar_plate
hwire m3 $y_bar_plate [expr {[lindex $f2g 0] - 0.5}] [expr {[lindex $f2t end] + 0.5}]
bar_under $f2t $y_bar_vtrip

# switch gates and clock lines to the left edge
set y_gate_lg [switch_gate $lg]
set y_gate_rst [switch_gate $rst $w_reset]
set y_gate_f2g [switch_gate $f2g]
set y_gate_f2t [switch_gate $f2t]
set x_riser_lg [expr {[lindex $lg 0] - 0.3}]
set x_riser_rst [expr {[lindex $rst 0] - 0.3}]
set x_riser_f2g [expr {[lindex $f2g 0] - 0.3}]
set x_riser_f2t [expr {[lindex $f2t end] + 0.3}]
# The wide reset fingers put their gate bar above the R line, so this riser runs
# down and the I1 and V2 lines keep their places. R now crosses the top of the
# fingers' contact columns, which adds 0.07 fF from R to G.
clock_riser $x_riser_rst $y_gate_rst $y_clock_r
hwire m4 $y_clock_r [expr {$left + 0.5}] $x_riser_rst
clock_riser $x_riser_f2g $y_gate_f2g $y_clock_i1
hwire m4 $y_clock_i1 [expr {$left + 0.5}] $x_riser_f2g
clock_riser $x_riser_lg $y_gate_lg $y_clock_v2
clock_riser $x_riser_f2t $y_gate_f2t $y_clock_v2
hwire m4 $y_clock_v2 [expr {$left + 0.5}] $x_riser_f2t

# VTRIP from the replica rows up to the bar under the switch to VTRIP
set x_vtrip [expr {[lindex $f2t 0] + 1.0}]
strap $x_vtrip {P3.VTRIP N2b.VTRIP N2a.VTRIP N1.VTRIP} $y_bar_vtrip

# CFB: five 50 fF cells in a row with a dummy at each end
# Cell geometry relative to its origin, stub to the right: m3 plate
# +/-(W + 1.86)/2 by +/-(L/2 + 0.2), capm from -hx + 0.2 to -hx + W + 0.2,
# top m4 from -hx + 0.395 to -hx + W, bottom-plate m4 stub from hx - 0.5 to
# hx - 0.02. Flipped cells mirror this about the origin.

# Every bit of FBP metal beside G adds to CFB, so the cells alternate in
# orientation: stubs face stubs on a shared m3 plate, and top plates face top
# plates across a gap with no m3 in it. The gap is 1.6 um between capm edges,
# which keeps capm.11 (1.34 um from foreign m3) and leaves the m3 bridges at
# the top of the gap 1.2 um long, clear of the wide-metal halo (met3.3c). The
# left dummy faces a top plate, so it sits on its own plate on VSS.
set unit_cap [device cap_mim_m3_1 w 4.85 l 4.85 nx 1 ny 1]
set cfb_half_x 3.355
set cfb_half_y 2.625
set capm_far 3.155
set top_gap 1.6
# as far from the gate track as capm.11 allows under CF2's plate
set y_cfb [expr {$y_n1 + 7.3}]
set x_cfb 2.0
set cfb_cells {}
foreach flip {1 0 1 0 1 0 1} {
    place $unit_cap $x_cfb $y_cfb [expr {$flip ? "h" : ""}]
    lappend cfb_cells [list $x_cfb $flip]
    if {$flip} {
        set x_cfb [expr {$x_cfb + 2 * $capm_far + $top_gap}]
    } else {
        set x_cfb [expr {$x_cfb + 2 * $cfb_half_x}]
    }
}
set gaps {}
foreach i {0 2 4} {
    lappend gaps [expr {[lindex $cfb_cells $i 0] + $capm_far + $top_gap / 2}]
}
set pairs {}
foreach i {1 3 5} {
    lappend pairs [expr {[lindex $cfb_cells $i 0] + $cfb_half_x}]
}

# dummies: top plate tied to its own bottom plate, so they hold no charge
foreach i {0 6} {
    lassign [lindex $cfb_cells $i] x flip
    set side [expr {$flip ? -1 : 1}]
    rect m4 [expr {$x + $side * 1.2}] [expr {$y_cfb - 0.5}] [expr {$x + $side * 3.0}] [expr {$y_cfb + 0.5}]
}

# left dummy plate down to the VSS tap
set x_tie [expr {[lindex $cfb_cells 0 0] - 2.75}]
set y_tie [expr {$y_cfb - $cfb_half_y - 0.2}]
via2 $x_tie $y_tie
rect m2 [expr {$x_tie - 0.145}] $y_tap_n1top [expr {$x_tie + 0.145}] $y_tie
via1 $x_tie $y_tap_n1top

# stub pairs merged on m4, their plates bridged at the top of each gap
foreach x $pairs {
    rect m4 [expr {$x - 0.5}] [expr {$y_cfb - 2.565}] [expr {$x + 0.5}] [expr {$y_cfb + 2.565}]
}
foreach x [lrange $gaps 1 end] {
    rect m3 [expr {$x - 1.0}] [expr {$y_cfb + $cfb_half_y - 0.3}] [expr {$x + 1.0}] [expr {$y_cfb + $cfb_half_y}]
}

# FBP reaches the driver from the last pair alone, along the top of the row
set y_fbp [expr {$y_cfb + 2.3}]
via2 [lindex $pairs end] $y_fbp

# G leaves each top plate downward at its gap side and drops to the input
# row's gate track in the middle of the gap, so no G metal runs along the row.
set y_gate_track $track_y(N1.G)
foreach x_gap $gaps cells {1 {2 3} {4 5}} {
    via23 $x_gap $y_gate_track
    hook N1.G $x_gap
    foreach i $cells {
        lassign [lindex $cfb_cells $i] x flip
        set x_drop [expr {$x + ($flip ? 2.81 : -2.81)}]
        rect m4 [expr {$x_drop - 0.15}] [expr {$y_gate_track - 0.15}] [expr {$x_drop + 0.15}] [expr {$y_cfb - 2.0}]
        rect m4 [expr {min($x_drop, $x_gap) - 0.15}] [expr {$y_gate_track - 0.15}] \
            [expr {max($x_drop, $x_gap) + 0.15}] [expr {$y_gate_track + 0.15}]
    }
}
set x_g_label [expr {[lindex $cfb_cells 1 0] - 2.96}]

# VSS shield on m3 between the plates and the input row's gate track, 1.34 um
# below the capm (capm.11) and cut around the drops to G. Each piece reaches
# VSS through the left dummy or in the middle of a stub pair, where no capm is
# near enough to stop m3 rising to a via.
set y_shield [expr {$y_cfb - 2.425 - 1.34}]
set x_left [expr {[lindex $cfb_cells 0 0] - $cfb_half_x}]
set x_right [expr {[lindex $cfb_cells end 0] + $cfb_half_x}]
foreach x1 [concat [list $x_left] $gaps] x2 [concat $gaps [list $x_right]] {
    set x1 [expr {$x1 == $x_left ? $x1 : $x1 + 0.6}]
    set x2 [expr {$x2 == $x_right ? $x2 : $x2 - 0.6}]
    rect m3 $x1 [expr {$y_shield - 0.3}] $x2 $y_shield
}
rect m3 $x_left [expr {$y_shield - 0.3}] [expr {$x_tie + 0.3}] [expr {$y_cfb - $cfb_half_y}]
foreach x $pairs {
    via1 $x $y_tap_n1top
    via2 $x [expr {$y_tap_n1top + 0.3}]
    rect m3 [expr {$x - 0.19}] [expr {$y_shield - 0.3}] [expr {$x + 0.19}] [expr {$y_tap_n1top + 0.3}]
}

# feedback plate driver: PMOS to VREF above, NMOS to VDC below
set x_driver 56.0
set y_driver [expr {$y_n1 + 7.1}]
set y_fbr [expr {$y_driver + 1.6}]
set y_fbd [expr {$y_driver - 1.6}]
place [device pfet_01v8 w 0.84 l 0.15 nf 1 m 1 guard 0 topc 1 botc 0] $x_driver [expr {$y_fbr + $switch_lift(pfet)}]
place [device nfet_01v8 w 0.42 l 0.15 nf 1 m 1 guard 0 topc 1 botc 0] $x_driver [expr {$y_fbd + $switch_lift(nfet)}]
set x_fbp [expr {$x_driver - 0.22}]
set x_source [expr {$x_driver + 0.22}]
via1_column $x_fbp $y_fbr
via1_column $x_fbp $y_fbd
rect m2 [expr {$x_fbp - 0.13}] [expr {$y_fbd - 0.13}] [expr {$x_fbp + 0.13}] [expr {max($y_fbr, $y_fbp) + 0.15}]
rect m2 [expr {[lindex $pairs end] - 0.25}] [expr {$y_fbp - 0.15}] [expr {$x_fbp + 0.13}] [expr {$y_fbp + 0.15}]
via1_column $x_source $y_fbr
via1_column $x_source $y_fbd
rect m2 $x_source [expr {$y_fbr - 0.2}] $right [expr {$y_fbr + 0.2}]
rect m2 $x_source [expr {$y_fbd - 0.2}] $right [expr {$y_fbd + 0.2}]
set y_gate_fbr [gate_bar pfet 0.84 [expr {$x_driver - 0.3}] [expr {$x_driver + 0.7}] $y_fbr 1]
set y_gate_fbd [gate_bar nfet 0.42 [expr {$x_driver - 0.3}] [expr {$x_driver + 0.7}] $y_fbd 1]
via1 [expr {$x_driver + 0.45}] $y_gate_fbr
via1 [expr {$x_driver + 0.45}] $y_gate_fbd
rect m2 [expr {$x_driver + 0.45}] [expr {$y_gate_fbr - 0.2}] $right [expr {$y_gate_fbr + 0.2}]
rect m2 [expr {$x_driver + 0.45}] [expr {$y_gate_fbd - 0.2}] $right [expr {$y_gate_fbd + 0.2}]
set y_tap_driver [expr {$y_fbr + 2.0}]
tap n [expr {$x_driver - 1.0}] [expr {$x_driver + 1.0}] $y_tap_driver
rect nwell [expr {$x_driver - 1.6}] [expr {$y_fbr - 0.7}] [expr {$x_driver + 1.6}] [expr {$y_tap_driver + 0.6}]
rect m1 [expr {$x_driver + 1.0}] [expr {$y_tap_driver - 0.2}] [expr {$right - 1}] [expr {$y_tap_driver + 0.2}]

# CF1 above the switches and CF2 above CFB, bottom plates (O) side by side
set cf1_w 49.85
set cf2_w 31.47
set cf1_hx [expr {($cf1_w + 1.86) / 2}]
set cf2_hx [expr {($cf2_w + 1.86) / 2}]
set x_cf1 [expr {$x_switch - 0.6 + $cf1_hx}]
set y_cf1 [expr {$y_caps + $cf1_w / 2 + 0.2}]
set cf_gap 1.6
set x_cf2 [expr {$x_cf1 + $cf1_hx + $cf_gap + $cf2_hx}]
set y_cf2 [expr {$y_caps + $cf2_w / 2 + 0.2}]
place [device cap_mim_m3_1 w $cf1_w l $cf1_w nx 1 ny 1] $x_cf1 $y_cf1
place [device cap_mim_m3_1 w $cf2_w l $cf2_w nx 1 ny 1] $x_cf2 $y_cf2
# the bottom plates share one m3 region, which keeps capm clear of foreign m3
rect m3 [expr {$x_cf1 + $cf1_hx - 0.1}] $y_caps [expr {$x_cf2 - $cf2_hx + 0.1}] [expr {$y_caps + $cf2_w + 0.4}]

# O: from the bottom plates down to the reset switch bar
set x_o [expr {[lindex $rst 3] + 0.6}]
vwire m3 $x_o $y_bar_plate [expr {$y_caps + 0.3}]

# L: from CF1's top plate down past its bottom plate to the bar under S_LG
set x_l [expr {[lindex $lg 5] + 0.6}]
vwire m4 $x_l $y_jog_f2 [expr {$y_caps + 1.5}]
via3 $x_l $y_jog_f2
vwire m3 $x_l $y_bar_plate $y_jog_f2

# F2: from CF2's top plate along the jog to the bar under the F2 switches
set x_f2_plate [expr {$x_cf2 - $cf2_hx + 2.0}]
set x_f2 [expr {[lindex $f2g end] + 0.6}]
vwire m4 $x_f2_plate $y_jog_f2 [expr {$y_caps + 1.5}]
hwire m4 $y_jog_f2 $x_f2 $x_f2_plate
via3 $x_f2 $y_jog_f2
vwire m3 $x_f2 $y_bar_plate $y_jog_f2

# supply spines
rect m1 [expr {$left}] [expr {$y_tap_n2p - 0.2}] [expr {$left + 1}] [expr {$y_tap_n1top + 0.2}]
rect m1 [expr {$right - 1}] [expr {$y_tap_p4 - 0.2}] [expr {$right}] [expr {$y_tap_driver + 0.2}]
hook P4.VDD [expr {$right - 0.5}]
via1 [expr {$right - 0.5}] $track_y(P4.VDD)
hook N1.VSS [expr {$left + 0.5}]
via1 [expr {$left + 0.5}] $track_y(N1.VSS)

# bias and output tracks run to the left edge
foreach name {P4.VBP P3.VBPC_top N2a.VBNC N2b.VBNC N2a.OUT N1.VTRIP} {
    hook $name [expr {$left + 1.5}]
}
strap [expr {$left + 2.5}] {N2a.VBNC N2b.VBNC}

paint_tracks

# ports, in the order of the subcircuit
set edge [expr {$left + 1.5}]
label_pin VDD 1 m1 [expr {$right - 1}] [expr {$y_tap_p4 - 0.2}] $right [expr {$y_tap_p4 + 0.2}]
label_pin VSS 2 m1 $left [expr {$y_tap_n2p - 0.2}] [expr {$left + 1}] [expr {$y_tap_n2p + 0.2}]
label_pin G 3 m4 $x_g_label [expr {$y_gate_track + 0.3}] [expr {$x_g_label + 0.3}] [expr {$y_gate_track + 0.8}]
label_pin OA 4 m2 [expr {$edge - 0.4}] [expr {$track_y(N2a.OUT) - 0.2}] $edge [expr {$track_y(N2a.OUT) + 0.2}]
label_pin O 5 m3 [expr {$x_cf1 + $cf1_hx - 0.1}] $y_caps [expr {$x_cf2 - $cf2_hx + 0.1}] [expr {$y_caps + 0.5}]
label_pin VTRIP 6 m2 [expr {$edge - 0.4}] [expr {$track_y(N1.VTRIP) - 0.2}] $edge [expr {$track_y(N1.VTRIP) + 0.2}]
label_pin VREF 7 m2 [expr {$right - 0.5}] [expr {$y_fbr - 0.2}] $right [expr {$y_fbr + 0.2}]
label_pin VDC 8 m2 [expr {$right - 0.5}] [expr {$y_fbd - 0.2}] $right [expr {$y_fbd + 0.2}]
label_pin VBP 9 m2 [expr {$edge - 0.4}] [expr {$track_y(P4.VBP) - 0.2}] $edge [expr {$track_y(P4.VBP) + 0.2}]
label_pin VBPC 10 m2 [expr {$edge - 0.4}] [expr {$track_y(P3.VBPC_top) - 0.2}] $edge [expr {$track_y(P3.VBPC_top) + 0.2}]
label_pin VBNC 11 m2 [expr {$edge - 0.4}] [expr {$track_y(N2a.VBNC) - 0.2}] $edge [expr {$track_y(N2a.VBNC) + 0.2}]
label_pin I1 12 m4 [expr {$left + 0.5}] [expr {$y_clock_i1 - 0.25}] [expr {$left + 1.0}] [expr {$y_clock_i1 + 0.25}]
label_pin V2 13 m4 [expr {$left + 0.5}] [expr {$y_clock_v2 - 0.25}] [expr {$left + 1.0}] [expr {$y_clock_v2 + 0.25}]
label_pin R 14 m4 [expr {$left + 0.5}] [expr {$y_clock_r - 0.25}] [expr {$left + 1.0}] [expr {$y_clock_r + 0.25}]
label_pin FBUPB 15 m2 [expr {$right - 0.5}] [expr {$y_gate_fbr - 0.2}] $right [expr {$y_gate_fbr + 0.2}]
label_pin FBDN 16 m2 [expr {$right - 0.5}] [expr {$y_gate_fbd - 0.2}] $right [expr {$y_gate_fbd + 0.2}]

# write the views
select top cell
cd $out
gds write hake_integrator.gds
save hake_integrator.mag
cd $root
