#!/usr/bin/env tclsh
# Writes hier/byte.spice from cells/flop.spice and cells/delay_unit.spice: tclsh hier/byte.tcl > hier/byte.spice

set root [file dirname [file dirname [file normalize [info script]]]]

# A copy of a cell that stands for n of them in parallel: every device n times as wide in n fingers, so
# each finger keeps the cell's width and its model bin, with n times the junction area and perimeter.
# Every wire estimate is n times as large.
proc lumped {cell name} {
    global root
    set fh [open [file join $root cells $cell.spice]]
    set lines [split [read $fh] \n]
    close $fh
    set out {}
    foreach line $lines {
        set line [string trim [lindex [split $line ";"] 0]]
        if {[regexp {^\.subckt\s+\S+\s+(.*)$} $line -> ports]} {
            lappend out ".subckt $name $ports n=1"
        } elseif {[string match X* $line]} {
            foreach key {w ad as pd ps} {
                regsub "\\m$key=(\[0-9.\]+)" $line "$key={\\1*n}" line
            }
            lappend out "$line nf={n}"
        } elseif {[regexp {^(C\S+)\s+(\S+)\s+(\S+)\s+([0-9.]+)f$} $line -> name a b value]} {
            lappend out "$name $a $b {${value}e-15*n}"
        } elseif {$line eq ".ends"} {
            lappend out $line
        } elseif {$line ne "" && ![string match "\\**" $line]} {
            error "$cell: cannot lump '$line'"
        }
    }
    return [join $out \n]
}

puts "* the seven other lanes of a byte on the shared nets, powered from a supply of their own"
puts "* Written by hier/byte.tcl from cells/flop.spice and cells/delay_unit.spice; edit those, not this."
puts ""
puts "* The kit's device models are copied for every MOSFET, about 0.85 MB each, so the seven lanes'"
puts "* loads are lumped: one copy of a cell with every device n times as wide in n fingers behaves as n"
puts "* copies in the same state (tests/test_byte_loads.py runs four flops against one lumped flop)."
puts ""
puts [lumped flop byte_flop]
puts ""
puts [lumped delay_unit byte_unit]
puts ""
puts "* Wire estimates: a byte of eight lanes at about 50 um pitch, so each shared net runs about 400 um"
puts "* further at about 0.09 fF/um."
puts ""
puts "* The shared strobe feeds seven more deskew lines. Each takes its first unit and the unit that"
puts "* clocks its code latches on both rails, and the first unit drives the second as in the line."
puts ".subckt byte_strobe_loads shared shared_c vdd_byte vss"
puts "Xclock shared shared_c latch_b latch vdd_byte vdd_byte vss byte_unit n=7"
puts "Xunit0 shared_c shared tap_c0 tap_t0 vdd_byte vdd_byte vss byte_unit n=7"
puts "Xunit1 tap_t0 tap_c0 tap_t1 tap_c1 vdd_byte vdd_byte vss byte_unit n=7"
puts "Cw_shared shared vss 25f ; with the lane's own 10 fF, 35 fF across the byte"
puts "Cw_shared_c shared_c vss 25f"
puts ".ends"
puts ""
puts "* ck4 clocks four stage-two flops of each lane and ck4b eight. The load flops toggle (d from their"
puts "* own qb), as data flops do under alternating bits."
puts ".subckt byte_clock_loads ck4 ck4b vdd_byte vss"
puts "Xfirst first_n ck4 first first_n vdd_byte vss byte_flop n=28"
puts "Xsecond second_n ck4b second second_n vdd_byte vss byte_flop n=56"
puts "Cw_ck4 ck4 vss 35f"
puts "Cw_ck4b ck4b vss 35f"
puts ".ends"
