# Round-trip read, write and extract

crashbackups stop
drc off

# Set side (mag or gds), cell, source (the .mag folder or the GDS file),
# gds_out and feedback_out before sourcing this file. Each step prints a ROUNDTRIP line, and a
# step whose line is missing is taken as failed.
if {[catch {
    # read the layout
    if {$side eq "mag"} {
        addpath $source
        load $cell
    } else {
        gds read $source
        if {[cellname list exists $cell] eq 0} {
            error "the GDS holds no cell $cell"
        }
        load $cell
    }
    select top cell
    expand
    puts "ROUNDTRIP READ [box values]"

    # write GDS from the .mag
    if {$side eq "mag"} {
        gds write $gds_out
        feedback save $feedback_out
        puts "ROUNDTRIP GDS"
    }

    # flatten with every label, so that ports keep their names
    flatten flat
    load flat
    select top cell

    # extract flat to SPICE
    extract no all
    extract do local
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh infinite
    ext2spice -o flat.spice
    puts "ROUNDTRIP SPICE"
} problem]} {
    puts "ROUNDTRIP ERROR $problem"
} else {
    puts "ROUNDTRIP DONE"
}
quit -noprompt
