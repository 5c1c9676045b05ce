#!/usr/bin/env tclsh
# Logic bench: closed-loop cases in Verilator and the reset test in Icarus
source [file join [file dirname [info script]] build.tcl]

set root [logic_root]
cd $root
set folder [file join $root build logic run-[pid]]
build_logic $root $folder

set cases [lsort [glob -nocomplain -directory [file join $root tests cases logic] *.case]]
if {[llength $cases] == 0} {
    fail "no case files in tests/cases/logic"
}

# Two bench processes, each on every other case
set halves [list {} {}]
for {set i 0} {$i < [llength $cases]} {incr i} {
    lset halves [expr {$i % 2}] [concat [lindex $halves [expr {$i % 2}]] [list [lindex $cases $i]]]
}
set channels {}
foreach half $halves {
    if {[llength $half] == 0} continue
    lappend channels [open |[list [file join $folder obj bench] {*}$half 2>@ stderr] r]
}
set failures 0
set counted 0
set summaries 0
foreach channel $channels {
    while {[gets $channel line] >= 0} {
        if {[regexp {^case \S+: (pass|FAIL) } $line]} {
            puts $line
        } elseif {[regexp {^  } $line]} {
            puts $line
        } elseif {[regexp {^failures = (\d+)$} $line -> n]} {
            incr failures $n
            incr summaries
        } elseif {[regexp {^cases = (\d+)$} $line -> n]} {
            incr counted $n
        } else {
            fail "unparsed bench line: $line"
        }
    }
    if {[catch {close $channel} message]} {
        fail "bench failed: $message"
    }
}
if {$summaries != [llength $channels] || $counted != [llength $cases]} {
    fail "bench reported $counted of [llength $cases] cases"
}

set unknown ""
set checked ""
foreach line [run_lines [file join $folder reset.log] vvp -n [file join $folder reset.vvp]] {
    if {[regexp {^reset_unknown_bits = (\d+)$} $line -> n]} {
        set unknown $n
    } elseif {[regexp {^reset_bits_checked = (\d+)$} $line -> n]} {
        set checked $n
    } elseif {![regexp {\$finish called} $line] && $line ne ""} {
        fail "unparsed reset test line: $line"
    }
}
if {$unknown eq "" || $checked eq ""} {
    fail "the reset test printed no figures"
}

puts "failures = $failures"
puts "cases = $counted"
puts "reset_unknown_bits = $unknown"
puts "reset_bits_checked = $checked"
file delete -force $folder
