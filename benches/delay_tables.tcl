# Code delay tables of the strobe and deskew lines, from strobe bursts through the long DQS channel.
# Needs benches/lib.tcl sourced first.

namespace eval delay_tables {
    variable period 1e-9
    variable swing 0.5
    variable edge 60e-12
    variable lead 3.6e-9
    # measured bursts a deck in simulated ns, which with the deck's lead and untimed first burst
    # keeps it near 15 CPU minutes at tt on a loaded machine (26 CPU s a ns)
    variable deck_ns 28
    # The window of a burst is shifted by less than the channel's own delay (0.9 ns), which leaves
    # the last clock edges of a burst inside it
    variable window_shift 0.6e-9
    # source lead of a burst over its codes, with the channel and receiver 1.6 ns of settling
    variable settle 0.6e-9
    # coarse unit with margin, for the idle gap after a burst (ps)
    variable unit_ps {tt 60 ss 78 ff 45}
    variable lines {strobe {taps 33 even 5 odd 4} deskew {taps 9 even 3 odd 2}}
}

proc delay_tables::gray {value} { expr {$value ^ ($value >> 1)} }

# Port levels of a line at coarse position k and odd-input weight w, as tap_select maps a code
proc delay_tables::ports {line k w} {
    variable lines
    set widths [dict get $lines $line]
    set even [gray [expr {($k + 1) >> 1}]]
    set odd [gray [expr {$k >> 1}]]
    set levels [dict create]
    for {set i 0} {$i < [dict get $widths even]} {incr i} { dict set levels ${line}_e$i [expr {($even >> $i) & 1}] }
    for {set i 0} {$i < [dict get $widths odd]} {incr i} { dict set levels ${line}_o$i [expr {($odd >> $i) & 1}] }
    for {set i 1} {$i <= 8} {incr i} { dict set levels ${line}_f$i [expr {$i <= $w}] }
    return $levels
}

# Position and weight of a code c = 8k + f
proc delay_tables::setting {code} {
    set k [expr {$code >> 3}]
    set f [expr {$code & 7}]
    list $k [expr {$k % 2 ? 8 - $f : $f}]
}

# A burst: periods, and for each line {k w use}, use being input, check, both or none
proc delay_tables::burst {name strobe deskew {periods 2} {after {}}} {
    dict create name $name strobe $strobe deskew $deskew periods $periods after $after
}

# Bursts that give the tables: every weight at the tap pairs listed (positions of both lines in step),
# every tap timed at the strobe line's top position, where every unit of both lines runs
proc delay_tables::table_bursts {pairs} {
    set bursts {}
    set top 0
    foreach pair $pairs {
        lassign $pair strobe deskew
        if {$strobe == 31 && $deskew == 7} { set top 1 }
        for {set w 0} {$w <= 8} {incr w} {
            lappend bursts [burst pair_${strobe}_${deskew}_w$w [list $strobe $w input] [list $deskew $w input]]
        }
    }
    if {!$top} {
        lappend bursts [burst taps [list 31 8 input] [list 7 8 input]]
    }
    return $bursts
}

# Time from a burst's start until its last edge has left both lines (1.1 ns through the channel and
# receiver). The lines are counted in coarse units: the units up to the late tap with the latch
# clock's unit, and the trees with the interpolator (about 17 units on the strobe line and 12 on the
# deskew line at tt).
proc delay_tables::busy {corner burst} {
    variable period
    variable unit_ps
    set strobe [lindex [dict get $burst strobe] 0]
    set deskew [lindex [dict get $burst deskew] 0]
    foreach {line kw} [dict get $burst after] {
        set $line [expr {max([set $line], [lindex $kw 0])}]
    }
    set units [expr {$strobe + 2 + 17 + $deskew + 2 + 12}]
    set ns [expr {([dict get $burst periods] - 0.5) * $period * 1e9 + 1.1 \
        + 1e-3 * [dict get $unit_ps $corner] * $units + 0.2}]
    expr {$ns * 1e-9}
}

# The next codes are set once a burst has left the lines, and the next burst follows so that they
# have settled for 1.6 ns when its first edge reaches the lines. Units enabled 0.9 ns ahead of an
# edge still delayed it by 270 ps at tt.
proc delay_tables::slot {corner burst} {
    variable settle
    expr {[busy $corner $burst] + $settle}
}

proc delay_tables::pwl {points} {
    join [lmap {t v} $points { format "%.6gp %g" [expr {$t * 1e12}] $v }]
}

# Deck files of one list of bursts: stimulus, codes, manifest and template tokens
proc delay_tables::deck {folder corner vdd bursts} {
    variable period
    variable swing
    variable edge
    variable lead
    variable window_shift
    variable settle
    variable lines
    file mkdir $folder

    # The first burst of a deck has no burst ahead of it, and the channel's tail from the receiver's
    # setting pulse left it 3 to 5 ps off at tt, so a copy of it runs first untimed
    set first [lindex $bursts 0]
    set bursts [linsert $bursts 0 [burst warm [lreplace [dict get $first strobe] 2 2 none] \
        [lreplace [dict get $first deskew] 2 2 none]]]

    # The receiver's hysteresis may hold either level at the operating point, so a short negative
    # difference first sets it low, as a postamble does
    set true [list 0 0]
    set complement [list 0 0 0.1e-9 0 [expr {0.1e-9 + $edge}] $swing 0.6e-9 $swing [expr {0.6e-9 + $edge}] 0]
    set codes [dict create]
    set manifest {}
    # the lines start at position 0, so that the receiver's first settling passes few units
    foreach line {strobe deskew} {
        dict for {port level} [ports $line 0 0] { dict set codes $port [list [list 0 $level]] }
    }
    set time $lead
    set starts {}
    foreach burst $bursts {
        lappend starts $time
        set time [expr {$time + [slot $corner $burst]}]
    }
    set stop $time

    set changes [list [expr {$lead - $settle}]]
    foreach burst [lrange $bursts 0 end-1] start [lrange $starts 0 end-1] {
        lappend changes [expr {$start + [busy $corner $burst]}]
    }

    foreach burst $bursts start $starts next [concat [lrange $starts 1 end] $stop] change $changes {
        set periods [dict get $burst periods]
        # DQS_t rises from zero difference, DQS_c takes the first high phase of the low half periods
        # and both legs rest low again after half a period of postamble
        for {set n 0} {$n < $periods} {incr n} {
            set rise [expr {$start + $n * $period}]
            set fall [expr {$rise + $period / 2}]
            lappend true [expr {$rise - $edge / 2}] 0 [expr {$rise + $edge / 2}] $swing \
                [expr {$fall - $edge / 2}] $swing [expr {$fall + $edge / 2}] 0
            lappend complement [expr {$fall - $edge / 2}] 0 [expr {$fall + $edge / 2}] $swing \
                [expr {$rise + $period - $edge / 2}] $swing [expr {$rise + $period + $edge / 2}] 0
        }

        # codes of the burst, set in the idle gap ahead of it
        foreach line {strobe deskew} {
            lassign [dict get $burst $line] k w
            dict for {port level} [ports $line $k $w] { dict lappend codes $port [list $change $level] }
        }
        set record "burst name=[dict get $burst name] start=[format %.6g [expr {$start + $window_shift}]]"
        append record " stop=[format %.6g [expr {$next + $window_shift}]] periods=$periods"
        foreach line {strobe deskew} { append record " $line=[join [dict get $burst $line] ,]" }

        # a code step inside the burst, while the line's input is low in its third period
        if {[dict size [dict get $burst after]]} {
            set change [expr {$start + 2.5 * $period + 1.0e-9}]
            append record " change=[format %.6g $change]"
            dict for {line kw} [dict get $burst after] {
                dict for {port level} [ports $line {*}$kw] { dict lappend codes $port [list $change $level] }
                append record " ${line}_after=[join $kw ,]"
            }
        }
        lappend manifest $record
    }

    # stimulus and code sources
    set text "* DQS of the DRAM model, open-circuit, [llength $bursts] bursts\n"
    append text "vdrv_t drv_t_oc 0 pwl([pwl $true])\n"
    append text "vdrv_c drv_c_oc 0 pwl([pwl $complement])\n"
    append text "* code ports, changed while the lines are idle\n"
    dict for {port changes} $codes {
        set level [lindex $changes 0 1]
        set points [list 0 [expr {$level * $vdd}]]
        foreach change [lrange $changes 1 end] {
            lassign $change t next
            if {$next == $level} continue
            lappend points $t [expr {$level * $vdd}] [expr {$t + 50e-12}] [expr {$next * $vdd}]
            set level $next
        }
        append text "vcode_$port $port 0 pwl([pwl $points])\n"
    }
    set fh [open [file join $folder stimulus.spice] w]
    puts -nonewline $fh $text
    close $fh

    # probes: pad legs, every tap's two rails, line outputs, slicer clocks and the divider
    set probes [list "probe pad_t dqs_t" "probe pad_c dqs_c"]
    set saves {dqs_t dqs_c shared_t shared_c sample_t sample_c even odd xdivider.half}
    foreach line {strobe deskew} {
        for {set k 0} {$k < [dict get $lines $line taps]} {incr k} {
            lappend probes "probe ${line}_tap_$k x$line.tap_t$k x$line.tap_c$k"
            lappend saves x$line.tap_t$k x$line.tap_c$k
        }
    }
    lappend probes "probe strobe_out shared_t shared_c" "probe deskew_out sample_t sample_c" \
        "count strobe_out shared_t 2" "count deskew_out sample_t 2" \
        "count even even 2" "count odd odd 2" "count divider xdivider.half 1"
    set fh [open [file join $folder manifest.txt] w]
    puts $fh [join [concat $probes $manifest] \n]
    close $fh

    if {[catch {exec tclsh [file join $bench::root channel ladder.tcl] \
            [file join $bench::root channel long.toml] [file join $folder channel.spice]} message]} {
        bench::fail "channel ladder: $message"
    }
    set solver [expr {$corner eq "tt" ? "klu" : "sparse"}]
    list benches/blocks/delay_path.sp $folder [list @DIR@ $folder @SAVES@ [join $saves] \
        @TSTOP@ [format %.4gn [expr {$stop * 1e9}]] @SOLVER@ $solver] 2600
}

# Bursts split into decks of about deck_ns simulated each, jobs for bench::simulate_all
proc delay_tables::jobs {dir corner vdd bursts} {
    variable deck_ns
    set jobs {}
    set group {}
    set length 0
    foreach burst $bursts {
        set ns [expr {[slot $corner $burst] * 1e9}]
        if {[llength $group] && $length + $ns > $deck_ns} {
            lappend jobs [deck [file join $dir delay_[llength $jobs]] $corner $vdd $group]
            set group {}
            set length 0
        }
        lappend group $burst
        set length [expr {$length + $ns}]
    }
    if {[llength $group]} { lappend jobs [deck [file join $dir delay_[llength $jobs]] $corner $vdd $group] }
    return $jobs
}

# CPU seconds and peak memory of the decks that ran, as the deck runner recorded them
proc delay_tables::usage {jobs results} {
    set cpu 0.0
    set peak 0.0
    foreach job $jobs {
        lassign [dict get $bench::deck_usage [file tail [lindex $job 1]]] seconds megabytes
        set cpu [expr {$cpu + $seconds}]
        set peak [expr {max($peak, $megabytes)}]
    }
    list $cpu $peak
}

proc delay_tables::read_tables {output} {
    set tables [dict create]
    foreach line [split $output \n] {
        if {[regexp {^table (\S+) (.*)$} $line -> name values]} { dict set tables $name $values }
    }
    foreach {name count} {strobe_rise 256 strobe_fall 256 deskew_rise 64 deskew_fall 64} {
        if {![dict exists $tables $name] || [llength [dict get $tables $name]] != $count} {
            bench::fail "measure.delay gave no $count-code table $name"
        }
    }
    return $tables
}

# Every code's delay on both edges: strobe_rise and strobe_fall (256, ps against code 0), deskew_rise
# and deskew_fall (64, ps against code 32). Rise is DQS_t rising, which makes the even slicer clock.
# The weights are timed at the middle pair of each line and every tap at the top position.
proc delay_tables::tables {dir corner vdd {pairs {{14 4}}}} {
    set jobs [jobs $dir $corner $vdd [table_bursts $pairs]]
    set results [bench::simulate_all $jobs]
    lassign [usage $jobs $results] cpu peak
    set folders [lmap job $jobs { lindex $job 1 }]
    set output [bench::python -m measure.delay tables {*}$folders --vdd $vdd]
    dict set tables cpu_s $cpu
    dict set tables peak_mb $peak
    dict merge $tables [read_tables $output]
}
