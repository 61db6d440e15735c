crashbackups stop
drc off

# Magic falls back to its console on a Tcl error, so every step runs inside catch and a failure
# exits with status 1. The Makefile runs this from build/pex/CELL with CELL set.
if {[catch {
    # LAYOUT
    set cell $::env(CELL)
    if {![file exists ../../gds/$cell.gds]} {
        error "no build/gds/$cell.gds"
    }
    gds read ../../gds/$cell.gds
    if {[cellname list exists $cell] eq 0} {
        error "build/gds/$cell.gds holds no cell $cell"
    }
    load $cell
    select top cell
    expand

    # EXTRACTION
    extract do all
    extract do local
    extract all

    # NETLIST
    # The kit's models take W and L in um: scale stays off, so there is no .option scale line.
    # Magic may give a node's junction area and perimeter to one device and zero to the others.
    # -d spreads them over every device on the node, so that no device has ad=0 or as=0.
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice scale off
    ext2spice cthresh 0
    ext2spice -d -o $cell.spice
    if {![file exists $cell.spice]} {
        error "ext2spice wrote no $cell.spice"
    }
    file rename -force $cell.spice ../$cell.spice
} problem]} {
    puts stderr "pex.tcl: $problem"
    exit 1
}
quit -noprompt
