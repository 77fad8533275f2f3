# SDF and delay calculation of the bus

# read the settings
set root [file dirname [file dirname [file normalize [info script]]]]
set settings [dict create \
    SDF_LIBS [file join $root lib sky130hd tt] \
    SDF_FILE [file join $root build sdf opensta.sdf] \
    SDF_REPORT [file join $root build sdf report_dcalc.txt]]
foreach name [dict keys $settings] {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        dict set settings $name $::env($name)
    }
}
set libraries [lsort [glob -nocomplain -directory [dict get $settings SDF_LIBS] *.lib]]
if {$libraries eq {}} {
    error "no .lib file in [dict get $settings SDF_LIBS]"
}
set sdf [dict get $settings SDF_FILE]
set report [dict get $settings SDF_REPORT]
file mkdir [file dirname $sdf] [file dirname $report]
file delete -force $sdf $report

# read the libraries, the netlist and the constraints
foreach library $libraries {
    read_liberty $library
}
read_verilog [file join $root designs bus bus.v]
link_design bus
read_sdc [file join $root designs bus bus.sdc]

# write the SDF
# The typical value is left empty, because OpenSTA runs only a min and a max analysis and writes
# their midpoint as typical when asked.
write_sdf -divider / -digits 6 -no_timestamp $sdf
puts "wrote $sdf"

# report every arc of every instance
source [file join $root sta arcs.tcl]
set paths [report_arcs $report]
puts "wrote $report with $paths paths"
