#!/usr/bin/env tclsh
# Delay bench: every strobe code on both edges, timed from the DQS pads through the long channel

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] codes.tcl]
source [file join [file dirname [info script]] delay_tables.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists ::env($name)]} { bench::fail "$name is not set; run it through signoff" }
}
set dir [file normalize $::env(SIGNOFF_DIR)]
set vdd $::env(SIGNOFF_VDD)
set corner $::env(SIGNOFF_CORNER)
set bench::deck_limit 3

# Peak memory of a deck (MB), measured and rounded up, with the byte's loads as separate cells (about
# 4.3 GB for the code-step deck with its stage-two flops). The lumped loads of hier/byte.spice hold
# less, and no deck has been measured with them.
set deck_mb {codes 2900 step 4500}

# Strobe positions to time, all 32 unless a shorter list is given (a partial run outside sign-off)
set positions {}
for {set k 0} {$k < 32} {incr k} { lappend positions $k }
set partial [expr {[llength $argv] > 0}]
if {$partial} {
    set positions [lsort -integer -unique [lsearch -all -inline -not $argv step]]
    foreach k $positions {
        if {![string is integer -strict $k] || $k < 0 || $k > 31} { bench::fail "no strobe position $k" }
    }
}

# Deskew codes, one a strobe position: both ends, the reference, and both sides of every coarse boundary
set deskew_codes {0 7 8 15 16 23 24 31 32 39 40 47 48 55 56 4 12 20 28 36 44 52 60 1 62 33 3 11 19 27 35 63}

# Eight positions a deck, every code 8k to 8k + 7 in one burst. The deck with position 31 also times
# every tap there, where every unit runs.
set jobs {}
for {set first 0} {$first < [llength $positions]} {incr first 8} {
    set bursts {}
    set taps 0
    foreach k [lrange $positions $first [expr {$first + 7}]] {
        set codes {}
        for {set f 0} {$f < 8} {incr f} { lappend codes [expr {8 * $k + $f}] }
        lappend bursts [dict create name position_$k codes $codes deskew [lindex $deskew_codes $k]]
        if {$k == 31} { set taps 1 }
    }
    set job [delay_tables::deck [file join $dir codes_[llength $jobs]] $corner $vdd $bursts $taps]
    lappend jobs [list {*}[lrange $job 0 2] [dict get $deck_mb codes]]
}

# Code steps with edges in flight at two coarse boundaries (7 to 8, and 15 to 16 where units 4 to 7
# start), with the byte's stage-two flops on ck4 and ck4b
if {!$partial || "step" in $argv} {
    set bursts [list [dict create name step_8 codes 7 deskew 32 step 8 step_period 9 periods 14] \
        [dict create name step_16 codes 15 deskew 32 step 16 step_period 9 periods 14]]
    set job [delay_tables::deck [file join $dir step] $corner $vdd $bursts 0 1]
    lappend jobs [list {*}[lrange $job 0 2] [dict get $deck_mb step]]
}

bench::simulate_all $jobs

set folders [lmap job $jobs { lindex $job 1 }]
set options [list --vdd $vdd --plot-data [file join $dir codes.txt]]
if {$partial} { lappend options --partial }
set output [bench::python -m measure.delay bench {*}$folders {*}$options]
set figures [bench::figures_of $output]
set needed {strobe_range_ps strobe_step_max_ps strobe_step_min_ps deskew_range_ps first_burst_difference_ps
    slicer_clock_pulses_lost}
if {!$partial} {
    lappend needed table_error_ps code_step_divider_pulses_lost code_step_excess_ps
}
bench::need $figures $needed measure.delay
puts $output
bench::usage
puts "decks = [llength $jobs]"
