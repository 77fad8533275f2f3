# SPICE deck of one timed path

source [file join [file dirname [file normalize [info script]]] path_setup.tcl]
foreach name {PATH_SELECT PATH_DECK PATH_STUBS PATH_MODELS PATH_POWER PATH_GROUND} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}

# write the deck of the worst path of the selection
# The stubs hold each cell's port list alone, because write_path_spice reads the line after each X card
# of a full netlist as the name of a subcircuit it must find; the caller puts the real netlists back.
write_path_spice -path_args [concat -unconstrained $::env(PATH_SELECT)] -spice_file $::env(PATH_DECK) \
    -lib_subckt_file $::env(PATH_STUBS) -model_file $::env(PATH_MODELS) \
    -power $::env(PATH_POWER) -ground $::env(PATH_GROUND) -simulator ngspice
puts "wrote $::env(PATH_DECK)_1.sp"
