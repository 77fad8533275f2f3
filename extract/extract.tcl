# Capacitance extraction of one cell

# Read the cell and paths from the environment
foreach name {IMZED_CELL IMZED_MAG_DIR IMZED_OUT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "extract.tcl: $name is not set"
        exit 2
    }
}
set cell $env(IMZED_CELL)
set out $env(IMZED_OUT)
set layout [file join $env(IMZED_MAG_DIR) $cell.mag]
if {![file exists $layout]} {
    puts stderr "extract.tcl: no layout $layout"
    exit 2
}

# Extract capacitance only
# Run inside catch and exit non-zero, since a script error otherwise drops
# Magic to its prompt and it ends with status 0 on end of input.
if {[catch {
    load [file rootname $layout]
    extract do local
    extract do capacitance
    extract do coupling
    extract no resistance
    extract no lumped
    extract no length
    extract all

    # Write SPICE with every coupling capacitance
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $out
} message]} {
    puts stderr "extract.tcl: $message"
    exit 1
}

quit -noprompt
