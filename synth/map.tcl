# Bus and mux mapping

# read the settings
foreach name {SYNTH_KIT SYNTH_LIBERTY SYNTH_NETLIST SYNTH_STAT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
set kit $::env(SYNTH_KIT)
set liberty $::env(SYNTH_LIBERTY)
set here [file dirname [file normalize [info script]]]
if {![file isfile $here/tbuf_$kit.v]} {
    error "no three-state driver map $here/tbuf_$kit.v"
}

# read the library of every written cell of the corner, and the design
yosys read_liberty -lib $liberty
yosys read_verilog $here/bus_mux.v
yosys hierarchy -check -top bus_mux

# turn the drivers into three-state cells
# ABC skips three-state cells, so tribuf and the kit's map place them before ABC runs.
yosys proc
yosys tribuf
yosys opt
yosys techmap
yosys opt
yosys techmap -map $here/tbuf_$kit.v
yosys opt

# map the remaining logic onto the written combinational cells
# Drop scorr and dretime from ABC's default script, because both are sequential steps and scorr
# warns on a network without latches.
yosys abc -liberty $liberty -script "+strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf;&put"
yosys opt_clean

# check the mapped design
yosys hierarchy -check -top bus_mux
yosys check -mapped

# report and write
yosys stat -liberty $liberty
yosys tee -q -o $::env(SYNTH_STAT) stat -json -liberty $liberty
yosys write_verilog -noattr -noexpr $::env(SYNTH_NETLIST)
