# Draws every leaf cell of the catalogue into the current folder as .mag and .gds (make cells)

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

proc draw {cell} {
    set name [dict get $cell name]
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
    }]
    if {$status} {
        puts "leaf cell $name failed: $::errorInfo"
        exit 1
    }
    puts "leaf cell $name: [dict get $geometry width] x [dict get $geometry height] um"
    lappend ::drawn $name
}

set tiles {}
foreach cell $cells {
    if {[string match tile_* [dict get $cell family]]} {
        lappend tiles $cell
    } else {
        draw $cell
    }
}

# Tiles are drawn over their cells as read back from the .mag files. A parent's GDS written in the
# session that drew its resistor cells lacks the URPM and RPM implants of their segments, and the
# segments then extract as res_generic_po.
foreach name $drawn {
    cellname delete $name
}
foreach cell $tiles {
    draw $cell
}

set channel [open cells.txt w]
puts $channel [join $drawn \n]
close $channel
quit -noprompt
