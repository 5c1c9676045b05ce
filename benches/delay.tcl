#!/usr/bin/env tclsh
# Delay bench: strobe and deskew lines from the DQS pads to the slicer clocks

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] delay_tables.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists ::env($name)]} { bench::fail "$name is not set; run it through signoff" }
}
set dir [file normalize $::env(SIGNOFF_DIR)]
set vdd $::env(SIGNOFF_VDD)
set corner $::env(SIGNOFF_CORNER)

proc code_burst {name strobe deskew {use check} {deskew_use ""}} {
    if {$deskew_use eq ""} { set deskew_use $use }
    delay_tables::burst $name [concat [delay_tables::setting $strobe] $use] \
        [concat [delay_tables::setting $deskew] $deskew_use]
}

# weights at the first, the last and a middle pair; the last pair's bursts are codes 248 to 255
# (deskew 56 to 63) as well, so they count among the whole codes
set pairs {}
foreach burst [delay_tables::table_bursts {{0 0} {31 7} {14 4}}] {
    if {[string match pair_31_7_w* [dict get $burst name]] && [lindex [dict get $burst strobe] 1] > 0} {
        foreach line {strobe deskew} { dict set burst $line [lreplace [dict get $burst $line] 2 2 both] }
    }
    lappend pairs $burst
}
set bursts [lrange $pairs 0 8]

# tree select bits: Gray 1, 2 and 8 on the even trees, 1 and 2 on the odd trees (4 is the middle
# pair's, 16 the top's); deskew Gray 1 and 2 on the even tree and 1 on the odd tree
lappend bursts [code_burst tree_16 16 16 input] [code_burst tree_24 24 24 input] \
    [code_burst tree_48 48 48 input] [code_burst tree_56 56 0 input none] [code_burst tree_240 240 0 input none]

# whole codes at coarse boundaries of both parities among the first taps
foreach code {7 8 15 17} { lappend bursts [code_burst whole_$code $code $code] }

# a code step at a coarse boundary with edges in flight, strobe 7 to 8 and deskew 31 to 32
lappend bursts [delay_tables::burst step [list 0 7 none] [list 3 1 none] 5 \
    [dict create strobe [delay_tables::setting 8] deskew [delay_tables::setting 32]]]

# The first pair and the checks run first, and the middle pair last, because the composition
# stands without it (its fractions are then interpolated between the first and last pairs)
set bursts [concat $bursts [lrange $pairs 9 end]]

set jobs [delay_tables::jobs $dir $corner $vdd $bursts]
set results [bench::simulate_all $jobs]

set folders [lmap job $jobs { lindex $job 1 }]
set output [bench::python -m measure.delay bench {*}$folders --vdd $vdd]
set figures [bench::figures_of $output]
bench::need $figures {strobe_range_ps strobe_step_max_ps strobe_step_min_ps deskew_range_ps
    composition_error_ps code_step_pulses_lost slicer_clock_pulses_lost} measure.delay
foreach line [split $output \n] {
    if {![string match table* $line]} { puts $line }
}
bench::usage
puts "decks = [llength $jobs]"
