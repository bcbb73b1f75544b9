# Extracts leaf cells, flattened, into the current folder as NAME.ext and NAME.spice, with every
# coupling capacitance (cthresh 0). LEAF_CELLS names the cells, LEAF_SOURCE the folder of their
# .mag files, and LEAF_LIBRARY, when set, a folder searched for their subcells.

drc off
units microns
catch {cellname delete (UNNAMED)}

set source [file normalize $env(LEAF_SOURCE)]
addpath $source
if {[info exists env(LEAF_LIBRARY)]} {
    addpath [file normalize $env(LEAF_LIBRARY)]
}

foreach name $env(LEAF_CELLS) {
    # Magic loads a missing cell as an empty one, so a missing file is caught here
    if {![file readable [file join $source $name.mag]]} {
        puts "leaf extract: no cell $name in $source"
        exit 1
    }
    load [file join $source $name] -silent
    flatten ${name}_flat
    load ${name}_flat -silent
    select top cell
    extract path .
    extract all
    file rename -force ${name}_flat.ext $name.ext
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice $name.ext -o $name.spice
    puts "leaf extract: $name"
}
quit -noprompt
