#!/usr/bin/env tclsh
# Logic bench: closed-loop cases in Verilator and the reset test in Icarus
source [file join [file dirname [info script]] build.tcl]

set root [logic_root]
cd $root

set folder [file join $root build logic run-[pid]]
set built [build_logic $root $folder]

# The model's case files, with the codes and flags that its rules give
set cases [lsort [glob -nocomplain -directory [file join $root tests cases logic] *.txt]]
if {[llength $cases] == 0} {
    fail "no case files in tests/cases/logic"
}

# The eye scan takes more than half of a case's bursts and works alike on every byte, so only these run it
set scanned {healthy_long healthy_short slow_long fast_short}
foreach name $scanned {
    if {[file join $root tests cases logic $name.txt] ni $cases} {
        fail "no case file for the scanned case $name"
    }
}

# Four bench processes, each on every fourth case. They run at niceness 10, because the lane decks
# are the longest path of a sign-off run.
set shares [lrepeat 4 {}]
for {set i 0} {$i < [llength $cases]} {incr i} {
    set k [expr {$i % [llength $shares]}]
    lset shares $k [concat [lindex $shares $k] [list [lindex $cases $i]]]
}
set channels {}
foreach share $shares {
    if {[llength $share] == 0} continue
    set scan_args [concat {*}[lmap name $scanned { list --scan $name }]]
    lappend channels [open |[list nice -n 10 [file join $built obj bench] {*}$scan_args {*}$share 2>@ stderr] r]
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
set wrong_codes ""
foreach line [run_lines [file join $folder reset.log] vvp -n [file join $built reset.vvp]] {
    if {[regexp {^reset_unknown_bits = (\d+)$} $line -> n]} {
        set unknown $n
    } elseif {[regexp {^reset_bits_checked = (\d+)$} $line -> n]} {
        set checked $n
    } elseif {[regexp {^reset_code_bits_wrong = (\d+)$} $line -> n]} {
        set wrong_codes $n
    } elseif {![regexp {\$finish called} $line] && $line ne ""} {
        fail "unparsed reset test line: $line"
    }
}
if {$unknown eq "" || $checked eq "" || $wrong_codes eq ""} {
    fail "the reset test printed no figures"
}

# A code off its reset value after reset is a failure of the logic
if {$wrong_codes > 0} {
    puts "reset test: $wrong_codes code bits off their reset values"
    incr failures
}

puts "failures = $failures"
puts "cases = $counted"
puts "reset_unknown_bits = $unknown"
puts "reset_bits_checked = $checked"
puts "reset_code_bits_wrong = $wrong_codes"
file delete -force $folder
