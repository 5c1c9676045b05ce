# Shared procedures of the lane benches

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc bench::fail {message} {
    puts stderr "lane bench: $message"
    exit 1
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

# Run one deck: the template's tokens are replaced, the deck runs in its own folder, and the
# figures it prints come back as a dict. Any ngspice error fails the bench.
proc bench::simulate {template folder {extra {}}} {
    variable root
    file mkdir $folder
    set fh [open [file join $root $template]]
    set text [read $fh]
    close $fh
    set map [list @ROOT@ $root]
    foreach {token name} {@HEADER@ SIGNOFF_HEADER @CELLS@ SIGNOFF_NETLIST} {
        if {[info exists ::env($name)]} { lappend map $token $::env($name) }
    }
    set text [string map [concat $map $extra] $text]
    set deck [file join $folder deck.sp]
    set fh [open $deck w]
    puts -nonewline $fh $text
    close $fh
    # HSPICE-compatible parsing expands the kit's device subcircuits about ten times faster
    # than the default, whose expansion time grows with the square of the instance count
    set fh [open [file join $folder .spiceinit] w]
    puts $fh "set ngbehavior=hs"
    close $fh
    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp << "" >& $log} message]
    cd $here
    set fh [open $log]
    set output [read $fh]
    close $fh
    if {$status} {
        bench::fail "ngspice failed on $template in $folder: $message"
    }
    foreach pattern {{(?n)^Error[: ]} {(?n)simulation\(s\) aborted} {(?n)timestep too small}
                     {(?n)^ERROR} {(?n)could not find a valid modelname}} {
        if {[regexp $pattern $output match]} {
            bench::fail "$template in $folder: ngspice reported '$match' (see $log)"
        }
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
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
