# Design of a path playback, from the environment

foreach name {PATH_LIBS PATH_NETLIST PATH_TOP PATH_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
set libraries [lsort [glob -nocomplain -directory $::env(PATH_LIBS) *.lib]]
if {$libraries eq {}} {
    error "no .lib file in $::env(PATH_LIBS)"
}

# read the libraries, the netlist and the constraints
foreach library $libraries {
    read_liberty $library
}
read_verilog $::env(PATH_NETLIST)
link_design $::env(PATH_TOP)
read_sdc $::env(PATH_SDC)
