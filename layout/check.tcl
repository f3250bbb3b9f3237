# Magic's full DRC on the written GDS, then the netlist for LVS

set layout [file join [pwd] build layout]

if {[catch {
    gds read [file join $layout hake_integrator.gds]
    if {[cellname list exists hake_integrator] eq 0} {
        error "no cell hake_integrator in the GDS"
    }
    load hake_integrator
    select top cell
    expand

    # DRC
    drc euclidean on
    drc style drc(full)
    box grow center 10um
    drc check
    drc catchup
    set count 0
    set report [open [file join $layout drc_magic.txt] w]
    foreach {why boxes} [drc listall why] {
        foreach area $boxes {
            puts $report "$why: $area"
            incr count
        }
    }
    close $report
    puts "magic drc: $count errors"

    # netlist
    file mkdir [file join $layout extract]
    cd [file join $layout extract]
    extract do local
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -o [file join $layout hake_integrator.lvs.spice]
} problem]} {
    puts "check.tcl: $problem"
    exit 2
}
if {$count > 0} {
    exit 1
}
exit 0
