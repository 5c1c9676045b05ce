#!/usr/bin/env tclsh
# One logic case: tclsh benches/logic/run_case.tcl CASEFILE ?CODESFILE?
source [file join [file dirname [info script]] build.tcl]

if {[llength $argv] ni {1 2}} {
    puts stderr "usage: tclsh benches/logic/run_case.tcl CASEFILE ?CODESFILE?"
    exit 2
}
set codes_args {}
if {[llength $argv] == 2} {
    set codes_args [list --codes [file normalize [lindex $argv 1]]]
}
set case [file normalize [lindex $argv 0]]
if {![file readable $case]} {
    fail "cannot read $case"
}

set root [logic_root]
set folder [file join $root build logic case-[pid]]
set built [build_logic $root $folder]

set mismatches ""
foreach line [run_lines [file join $folder bench.log] [file join $built obj bench] --single $case {*}$codes_args] {
    if {[regexp {^code_mismatches = (\d+)$} $line -> n]} {
        set mismatches $n
    } elseif {[regexp {^(case \S+: |  )} $line]} {
        puts $line
    } elseif {$line ne ""} {
        fail "unparsed bench line: $line"
    }
}
if {$mismatches eq ""} {
    fail "the bench printed no code_mismatches"
}
puts "code_mismatches = $mismatches"
file delete -force $folder
