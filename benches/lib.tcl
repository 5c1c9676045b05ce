# Shared procedures of the lane benches

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable children [dict create]

    # Decks at once for one bench. signoff starts every bench at every corner together, so every deck
    # also takes its measured memory from one pool for the machine (benches/run_deck.sh) before it starts.
    variable deck_limit 2
    # The lane decks are the longest path of a sign-off run, so the benches that lead to them run their
    # decks at niceness 0 and every other bench at 10.
    variable niceness 10
    variable cpu_seconds 0.0
    variable peak_mb 0
    variable deck_usage [dict create]
}

proc bench::fail {message} {
    bench::stop_children
    puts stderr "lane bench: $message"
    exit 1
}

# A failed deck stops the decks of its bench that are still running
proc bench::stop_children {} {
    variable children
    foreach pid [dict values $children] {
        catch {exec kill -TERM $pid}
    }
    set children [dict create]
}

# Flat TOML subset: key = number | "string" | [numbers], with [section] prefixes as section.key
proc bench::read_toml {path} {
    if {![file readable $path]} { bench::fail "cannot read $path" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set result [dict create]
    set section ""
    set pending ""
    foreach line [split $text \n] {
        set line [string trim [regsub {\s+#.*$} $line ""]]
        if {$pending ne ""} {
            append pending " " $line
            if {[string first \] $line] < 0} continue
            set line $pending
            set pending ""
        }
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[([A-Za-z0-9_.]+)\]$} $line -> name]} {
            set section "$name."
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.+)$} $line -> key value]} {
            bench::fail "$path: cannot parse '$line'"
        }
        if {[string index $value 0] eq "\[" && [string first \] $value] < 0} {
            set pending $line
            continue
        }
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        } elseif {[regexp {^\[(.*)\]$} $value -> items]} {
            set value [string map {, " "} $items]
        } elseif {$value eq "true" || $value eq "false"} {
        } elseif {![string is double -strict $value]} {
            bench::fail "$path: value of $key is not a number: $value"
        }
        dict set result $section$key $value
    }
    return $result
}

proc bench::toml_value {value} {
    if {[llength $value] > 1} {
        return "\[[join $value {, }]\]"
    }
    if {[string is double -strict $value] || $value in {true false}} { return $value }
    return "\"$value\""
}

# Decks run in their own folders: the template's tokens are replaced, ngspice runs in the background and
# the figures it prints come back as a dict. Any ngspice error fails the bench.
proc bench::prepare {template folder {extra {}}} {
    variable root
    file mkdir $folder
    set fh [open [file join $root $template]]
    set text [read $fh]
    close $fh
    set map [list @ROOT@ $root]
    foreach {token name} {@HEADER@ SIGNOFF_HEADER @CELLS@ SIGNOFF_NETLIST} {
        if {[info exists ::env($name)]} { lappend map $token $::env($name) }
    }
    set fh [open [file join $folder deck.sp] w]
    puts -nonewline $fh [string map [concat $map $extra] $text]
    close $fh

    # HSPICE-compatible parsing expands the kit's device subcircuits about ten times faster
    # than the default, whose expansion time grows with the square of the instance count
    set fh [open [file join $folder .spiceinit] w]
    puts $fh "set ngbehavior=hs"
    puts $fh "set num_threads=1"
    close $fh
    file delete [file join $folder status]
}

proc bench::launch {folder size_mb} {
    variable root
    variable children
    variable niceness
    # The runner must not hold the bench's output open, or a caller reading it would wait for
    # decks that outlive a stopped bench
    set pid [exec sh [file join $root benches run_deck.sh] $folder $size_mb $niceness >/dev/null 2>/dev/null &]
    dict set children $folder $pid
}

proc bench::finished {folder} {
    set status [file join $folder status]
    expr {[file exists $status] && [file size $status] > 0}
}

proc bench::collect {template folder} {
    variable children
    variable cpu_seconds
    variable peak_mb
    variable deck_usage
    dict unset children $folder
    set fh [open [file join $folder status]]
    set code [string trim [read $fh]]
    close $fh
    set log [file join $folder run.log]
    set fh [open $log]
    set output [read $fh]
    close $fh
    if {$code ne "0"} {
        bench::fail "ngspice exited with $code on $template (see $log)"
    }
    set usage [file join $folder usage]
    if {[catch {open $usage} fh]} { bench::fail "no CPU time and memory of $template: $fh" }
    set text [read $fh]
    close $fh
    if {![regexp {cpu_s ([0-9.]+) ([0-9.]+)\s+peak_kb ([0-9]+)} $text -> user system peak]} {
        bench::fail "cannot read CPU time and memory in $usage"
    }
    set cpu_seconds [expr {$cpu_seconds + $user + $system}]
    set peak_mb [expr {max($peak_mb, $peak / 1024)}]
    dict set deck_usage [file tail $folder] [list [expr {$user + $system}] [expr {$peak / 1024}]]
    foreach pattern {{(?n)^Error[: ]} {(?n)simulation\(s\) aborted} {(?n)timestep too small}
                     {(?n)^ERROR} {(?n)could not find a valid modelname} {(?n)failed!$}} {
        if {[regexp $pattern $output match]} {
            bench::fail "$template in $folder: ngspice reported '$match' (see $log)"
        }
    }
    return [bench::figures_of $output]
}

# jobs: a list of {template folder extra size_mb}, size_mb the deck's measured peak memory. At most
# deck_limit run at once, and each waits for its size in the machine's pool. The figures come back in
# the order of the jobs.
proc bench::simulate_all {jobs} {
    variable deck_limit
    # NILE_STROBE_DECKS caps the decks at once below the bench's own limit, for a machine shared with
    # other runs
    if {[info exists ::env(NILE_STROBE_DECKS)]} {
        if {![string is integer -strict $::env(NILE_STROBE_DECKS)] || $::env(NILE_STROBE_DECKS) < 1} {
            bench::fail "NILE_STROBE_DECKS must be a whole number of decks, 1 or more"
        }
        set deck_limit [expr {min($deck_limit, $::env(NILE_STROBE_DECKS))}]
    }
    foreach job $jobs {
        lassign $job template folder extra
        bench::prepare $template $folder $extra
    }

    set waiting {}
    for {set index 0} {$index < [llength $jobs]} {incr index} { lappend waiting $index }
    set order $waiting
    set running {}
    set results [dict create]
    while {[llength $waiting] || [llength $running]} {
        while {[llength $running] < $deck_limit && [llength $waiting]} {
            set index [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            lassign [lindex $jobs $index] template folder extra size_mb
            if {![string is integer -strict $size_mb] || $size_mb <= 0} {
                bench::fail "$template has no memory size for the pool"
            }
            bench::launch $folder $size_mb
            lappend running $index
        }
        after 1000
        foreach index $running {
            lassign [lindex $jobs $index] template folder
            if {[bench::finished $folder]} {
                dict set results $index [bench::collect $template $folder]
                set running [lsearch -all -inline -not $running $index]
            }
        }
    }
    lmap index $order { dict get $results $index }
}

# CPU time and peak memory of every deck that the bench ran, their sum and the largest
proc bench::usage {} {
    variable cpu_seconds
    variable peak_mb
    variable deck_usage
    dict for {deck figures} $deck_usage {
        lassign $figures seconds megabytes
        puts [format "%s_cpu_s = %.1f" $deck $seconds]
        puts "${deck}_peak_mb = $megabytes"
    }
    puts [format "cpu_s = %.0f" $cpu_seconds]
    puts "deck_peak_mb = $peak_mb"
}

proc bench::need {figures names where} {
    foreach name $names {
        if {![dict exists $figures $name]} { bench::fail "$where printed no $name" }
    }
}

proc bench::python {args} {
    variable root
    set status [catch {exec -ignorestderr python3 {*}$args 2>@stderr} output]
    if {$status} { bench::fail "python3 $args failed: $output" }
    return $output
}

proc bench::figures_of {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}
