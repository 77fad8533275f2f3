# Layout view of one cell from a GDS library

# Read the cell and paths from the environment
foreach name {IMZED_CELL IMZED_GDS IMZED_LEF IMZED_MAG_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "gds_to_mag.tcl: $name is not set"
        exit 2
    }
}
set cell $env(IMZED_CELL)
foreach path [list $env(IMZED_GDS) $env(IMZED_LEF)] {
    if {![file exists $path]} {
        puts stderr "gds_to_mag.tcl: no file $path"
        exit 2
    }
}

# Save the cell as a .mag view, with its ports from the LEF
# Many hdll cells have a pin label just outside its pin shape, which Magic reads as plain text,
# so the pins are annotated from the LEF. The whole library is read, since Magic reads no subset.
if {[catch {
    gds readonly false
    gds read $env(IMZED_GDS)
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "no cell $cell in $env(IMZED_GDS)"
    }
    lef read $env(IMZED_LEF) -annotate
    file mkdir $env(IMZED_MAG_DIR)
    load $cell
    save [file join $env(IMZED_MAG_DIR) $cell]
} message]} {
    puts stderr "gds_to_mag.tcl: $message"
    exit 1
}

quit -noprompt
