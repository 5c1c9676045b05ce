# Builds the Verilator bench and the Icarus reset test from source into a folder of their own

proc logic_root {} {
    return [file normalize [file join [file dirname [info script]] ../..]]
}

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# Runs a tool; a non-zero exit is a failure, its stderr only a log
proc tool {log args} {
    if {[catch {exec -ignorestderr {*}$args >& $log} result options]} {
        set code [lindex [dict get $options -errorcode] end]
        fail "[lindex $args 0] failed (exit $code), see $log"
    }
}

proc build_logic {root folder} {
    foreach program {verilator iverilog vvp} {
        if {[auto_execok $program] eq ""} {
            fail "$program is not installed"
        }
    }
    file delete -force $folder
    file mkdir $folder
    set sources [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
    if {[llength $sources] == 0} {
        fail "no RTL in rtl/"
    }
    set bench [file join $root benches logic]

    # Threads stay at two because the machine is shared
    tool [file join $folder verilator.log] verilator --cc --exe --build -j 2 -O3 -Wno-fatal -Wno-lint -Wno-style \
        --top-module byte_top -Mdir [file join $folder obj] -CFLAGS "-O2 -std=c++20" \
        {*}$sources [file join $bench bench.cpp] [file join $bench case_file.cpp] -o bench
    tool [file join $folder iverilog.log] iverilog -g2012 -o [file join $folder reset.vvp] \
        [file join $bench reset_test.sv] {*}$sources
    foreach target [list [file join $folder obj bench] [file join $folder reset.vvp]] {
        if {![file exists $target]} {
            fail "build left no $target"
        }
    }
}

# Runs a built program and returns its stdout lines
proc run_lines {log args} {
    if {[catch {exec -ignorestderr {*}$args 2> $log} output options]} {
        set code [lindex [dict get $options -errorcode] end]
        fail "[file tail [lindex $args 0]] failed (exit $code), see $log"
    }
    return [split $output "\n"]
}
