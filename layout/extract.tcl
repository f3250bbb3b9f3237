# Capacitance-only extraction for simulation, flat, with the subcircuit's port order from the labels.
# Run with the technology file that build/layout/shielded.tech names (see the Makefile).

set layout [file join [pwd] build layout]

if {[catch {
    tech load [file join $layout shielded.tech]
    gds read [file join $layout hake_integrator.gds]
    if {[cellname list exists hake_integrator] eq 0} {
        error "no cell hake_integrator in the GDS"
    }
    load hake_integrator
    select top cell
    expand
    file mkdir [file join $layout pex]
    cd [file join $layout pex]
    extract do local
    extract no resistance
    extract all
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o [file join $layout hake_integrator.fingers.spice]
} problem]} {
    puts "extract.tcl: $problem"
    exit 2
}
exit 0
