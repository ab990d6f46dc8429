# Round-trip netlist comparison

# Set mag_spice, gds_spice, setup and report before sourcing this file
if {[catch {
    lvs "$mag_spice flat" "$gds_spice flat" $setup $report
} problem]} {
    puts "ROUNDTRIP ERROR $problem"
} else {
    puts "ROUNDTRIP DONE"
}
quit
