#!/usr/bin/env tclsh
# One logic case: tclsh benches/logic/run_case.tcl CASEFILE
source [file join [file dirname [info script]] build.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/logic/run_case.tcl CASEFILE"
    exit 2
}
set case [file normalize [lindex $argv 0]]
if {![file readable $case]} {
    fail "cannot read $case"
}

set root [logic_root]
set folder [file join $root build logic case-[pid]]
build_logic $root $folder

set mismatches ""
foreach line [run_lines [file join $folder bench.log] [file join $folder obj bench] --single $case] {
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
