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

# Every bench of a sign-off run needs the same build, so the first one compiles into a folder named by
# the sources' hash while holding a lock, and the others wait for it and take that folder
proc build_logic {root folder} {
    foreach program {verilator iverilog vvp flock sha256sum} {
        if {[auto_execok $program] eq ""} {
            fail "$program is not installed"
        }
    }
    file delete -force $folder
    file mkdir $folder
    set bench [file join $root benches logic]
    set inputs [concat [logic_sources $root] [lsort [glob -directory $bench *.cpp *.h *.sv build.tcl]]]
    set sums [exec sha256sum {*}$inputs]
    set key [string range [lindex [exec sha256sum << [string map [list $root ROOT] $sums]] 0] 0 15]
    set built [file join $root build logic build-$key]
    file mkdir [file join $root build logic]
    if {[catch {exec flock [file join $root build logic build.lock] \
            tclsh [file join $bench build.tcl] --compile $root $built 2>@1} output]} {
        fail "logic build failed: $output"
    }
    return $built
}

proc logic_sources {root} {
    set sources [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
    if {[llength $sources] == 0} {
        fail "no RTL in rtl/"
    }
    return $sources
}

proc compile_logic {root built} {
    if {[file exists [file join $built done]]} return
    set sources [logic_sources $root]
    set bench [file join $root benches logic]
    set folder $built.partial
    file delete -force $folder
    file mkdir $folder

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
    file delete -force $built
    file rename $folder $built
    close [open [file join $built done] w]
}

# Runs a built program and returns its stdout lines
proc run_lines {log args} {
    if {[catch {exec -ignorestderr {*}$args 2> $log} output options]} {
        set code [lindex [dict get $options -errorcode] end]
        fail "[file tail [lindex $args 0]] failed (exit $code), see $log"
    }
    return [split $output "\n"]
}

if {[file tail $argv0] eq "build.tcl" && [lindex $argv 0] eq "--compile"} {
    compile_logic [lindex $argv 1] [lindex $argv 2]
}
