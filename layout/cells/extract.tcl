# Extracts the cells LEAF_CELLS from LEAF_SOURCE, flattened, into NAME.ext and NAME.spice here

drc off
units microns
catch {cellname delete (UNNAMED)}

set source [file normalize $env(LEAF_SOURCE)]
addpath $source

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
    # every coupling capacitance, however small
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice $name.ext -o $name.spice
    puts "leaf extract: $name"
}
quit -noprompt
