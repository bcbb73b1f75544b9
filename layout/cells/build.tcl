# Draws every leaf cell of the catalogue into the current folder, as .mag and .gds, in batch
# (make cells). LEAF_CELLS, when set, names the only cells to draw; the tiles need their cells.

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $here plan.tcl]
source [file join $here draw.tcl]

drc off
units microns
snap internal
catch {cellname delete (UNNAMED)}

lassign [::leaf::catalogue $root] cells source
if {$source eq "fallback"} {
    puts "leaf cells: the sizing file has no composite section, so the fallback composite units are drawn"
}
set drawn {}
set wanted [expr {[info exists env(LEAF_CELLS)] ? $env(LEAF_CELLS) : ""}]

# tiles last, so that their cells are drawn first
set order [concat [lsearch -all -inline -not -regexp $cells {family tile_}] \
    [lsearch -all -inline -regexp $cells {family tile_}]]

foreach cell $order {
    set name [dict get $cell name]
    if {$wanted ne "" && $name ni $wanted} {
        continue
    }
    set family [dict get $cell family]
    set params [dict get $cell params]
    set geometry [::leaf::geometry $cell]
    set status [catch {
    switch -- $family {
        pair - dummy_pair - isolated {
            set type [dict get $::leaf::mos_types [dict get $params model]]
            draw_[expr {$family eq "pair" ? "pair" : $family}] $name $type $geometry
        }
        res - res_high - dummy_res { draw_resistor $name $family $geometry [dict get $params model] }
        mim - dummy_mim { draw_mim $name $family $geometry }
        guard { draw_guard $name $geometry }
        default { draw_tile $name $family $geometry }
    }
    } message]
    if {$status} {
        puts "leaf cell $name failed: $::errorInfo"
        exit 1
    }
    puts "leaf cell $name: [dict get $geometry width] x [dict get $geometry height] um"
    lappend drawn $name
}

set channel [open cells.txt w]
puts $channel [join $drawn \n]
close $channel
quit -noprompt
