proc fail {message} {
    puts stderr "extract.tcl: $message"
    exit 1
}

foreach name {TWIN_MARGIN_GDS TWIN_MARGIN_CELL TWIN_MARGIN_WORK} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set gds_path $env(TWIN_MARGIN_GDS)
set cell $env(TWIN_MARGIN_CELL)
set work $env(TWIN_MARGIN_WORK)

if {[catch {cd $work} message]} {
    fail $message
}

# read the kit library
if {[catch {gds read $gds_path} message]} {
    fail "cannot read $gds_path: $message"
}

# load makes an empty cell for an unknown name, so the name is checked first
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    fail "cell $cell is not in $gds_path"
}
load $cell -dereference

# capacitance only
extract style ngspice()
extract do capacitance
extract do coupling
extract no resistance
extract no length
if {[catch {extract all} message]} {
    fail "extraction of $cell failed: $message"
}

# flat netlist, every capacitor kept
ext2spice format ngspice
ext2spice scale off
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice subcircuit on
ext2spice subcircuit top on
if {[catch {ext2spice -o $cell.spice} message]} {
    fail "ext2spice of $cell failed: $message"
}

quit -noprompt
