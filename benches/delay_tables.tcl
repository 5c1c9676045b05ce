# Delay decks of the strobe and deskew lines: DQS bursts through the long channel, every strobe code
# timed on its own. Needs benches/lib.tcl and benches/codes.tcl sourced first.

namespace eval delay_tables {
    variable period 1e-9
    variable swing 0.5
    variable edge 60e-12
    # untimed idle lead of every deck, for the bias and rails after the operating point
    variable lead 15e-9
    # Weights are stepped every two strobe periods, so that one rising and one falling edge reach the
    # interpolator after the latches have taken a code and before they take the next one.
    variable slot 2e-9
    # from a coarse change to the first strobe edge at the line's input (group enables took 2.2 ns at ss)
    variable settle 2.4e-9
    # Pulses of a burst left untimed. Through the channel and the receiver the second pulse left the
    # strobe line 8 ps early at tt and about 120 ps early at ss, and at ss the fourth and fifth still
    # differed by 1 to 1.5 ps, so timing starts at the seventh.
    variable settled 6
    # Line delays used only to place the code changes (ns): the driver to the line's input, and the
    # line's input to its tree roots, trees_ns plus one unit a tap. The bench checks every timed edge
    # against the changes it saw, so a poor guess costs simulated time, never a figure.
    variable input_ns {tt 1.25 ss 1.45 ff 1.1}
    variable trees_ns {tt 0.75 ss 1.2 ff 0.55}
    variable unit_ns {tt 0.055 ss 0.072 ff 0.04}
    # deskew line with its clock buffer, drained before a code change
    variable deskew_ns {tt 1.2 ss 1.6 ff 0.9}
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

proc delay_tables::pwl {points} {
    join [lmap {t v} $points { format "%.6gp %g" [expr {$t * 1e12}] $v }]
}

# Line input to tree roots at position k (ns), the late and the early guess
proc delay_tables::roots_ns {corner k} {
    variable trees_ns
    variable unit_ns
    set typical [expr {[dict get $trees_ns $corner] + ($k + 2) * [dict get $unit_ns $corner]}]
    list [expr {1.15 * $typical + 0.1}] [expr {0.6 * $typical}]
}

# Schedule of one burst, from its idle change: settings {k w} in order, the first set while the line is
# idle and the others on the running strobe, and an optional step, a code change at a given strobe
# period with edges in flight. Times are at the source; the line's input sees them input later, and its
# tree roots late (or early) after that. drain is the time from the line's last input edge until a
# code may change again.
proc delay_tables::schedule {burst change input late early drain} {
    variable period
    variable slot
    variable settle
    variable settled

    # first edge at the line's input settle after the idle change
    set start [expr {$change + $settle - $input}]
    set changes [list $change]
    set settings [dict get $burst settings]
    if {[llength $settings] > 1} {
        # The first setting's timed pulse is the first settled one, which must reach the roots before
        # the second setting is taken. Changes fall mid-way through the line input's low phase, where
        # the code latches are open.
        set need [expr {($settled + 0.5) * $period + $late + 0.15e-9}]
        set m [expr {int(ceil(($need - 0.75 * $period) / $period))}]
        set first [expr {$start + $input + ($m + 0.75) * $period}]
        for {set i 1} {$i < [llength $settings]} {incr i} {
            lappend changes [expr {$first + ($i - 1) * $slot}]
        }
        # one rising and one falling edge at the roots after the last change, with margin
        set last [expr {[lindex $changes end] + 1.5e-9 - $early - $input - $start}]
    } else {
        set last [expr {($settled + 0.5) * $period + $late}]
    }
    set periods [expr {max(3, int(ceil($last / $period)) + 1)}]
    if {[dict exists $burst periods]} { set periods [expr {max($periods, [dict get $burst periods])}] }
    if {[dict exists $burst step]} {
        dict set burst step_change [expr {$start + $input + ([dict get $burst step_period] + 0.75) * $period}]
    }

    set idle [expr {$start + $input + $periods * $period}]
    set next [expr {max($idle + $late + $drain, [lindex $changes end] + $slot)}]
    dict set burst start $start
    dict set burst periods $periods
    dict set burst changes $changes
    dict set burst next $next
    return $burst
}

# A source's burst of DQS_t-phase pulses as PWL points, from level zero, appended to points
proc delay_tables::pulses {points start periods high} {
    variable period
    variable edge
    for {set n 0} {$n < $periods} {incr n} {
        set rise [expr {$start + $n * $period}]
        set fall [expr {$rise + $period / 2}]
        lappend points [expr {$rise - $edge / 2}] 0 [expr {$rise + $edge / 2}] $high \
            [expr {$fall - $edge / 2}] $high [expr {$fall + $edge / 2}] 0
    }
    return $points
}

# Code port sources from {port {{time level} ...}}
proc delay_tables::code_sources {codes vdd} {
    set text ""
    dict for {port changes} $codes {
        set level [lindex $changes 0 1]
        set points [list 0 [expr {$level * $vdd}]]
        foreach change [lsort -real -index 0 [lrange $changes 1 end]] {
            lassign $change t next
            if {$next == $level} continue
            lappend points $t [expr {$level * $vdd}] [expr {$t + 50e-12}] [expr {$next * $vdd}]
            set level $next
        }
        append text "vcode_$port $port 0 pwl([pwl $points])\n"
    }
    return $text
}

# Manifest lines of a burst's settings and step, with their code port changes added to codes
proc delay_tables::burst_codes {burst line codes_name manifest_name {weights 0}} {
    upvar $codes_name codes
    upvar $manifest_name manifest
    set name [dict get $burst name]
    set changes [dict get $burst changes]
    set following [concat [lrange $changes 1 end] [dict get $burst next]]
    foreach setting [dict get $burst settings] at $changes next $following {
        lassign $setting k w
        foreach {port level} [ports $line $k $w] { dict lappend codes $port [list $at $level] }
        set code [expr {8 * $k + ($k % 2 ? 8 - $w : $w)}]
        set record [format "code burst=%s line=%s code=%d change=%.6g next=%.6g" $name $line $code $at $next]
        if {$weights} { append record " weight=$w" }
        lappend manifest $record
    }
    if {[dict exists $burst step]} {
        set at [dict get $burst step_change]
        foreach {port level} [ports $line {*}[setting [dict get $burst step]]] {
            dict lappend codes $port [list $at $level]
        }
        lappend manifest [format "step burst=%s line=%s from=%d to=%d change=%.6g" \
            $name $line [lindex [dict get $burst codes] end] [dict get $burst step] $at]
    }
}

# Deck files of one list of bursts: stimulus, codes, manifest and template tokens. The first burst
# runs twice, the copy untimed, and the two must agree.
proc delay_tables::deck {folder corner vdd bursts {taps 0} {clock_loads 0}} {
    variable settled
    variable period
    variable swing
    variable edge
    variable lead
    variable lines
    variable input_ns
    variable deskew_ns
    file mkdir $folder

    set first [lindex $bursts 0]
    dict set first name copy
    dict set first untimed 1
    set bursts [linsert $bursts 0 $first]

    set input [expr {[dict get $input_ns $corner] * 1e-9}]
    set drain [expr {0.4e-9 + [dict get $deskew_ns $corner] * 1e-9}]
    set change $lead
    set scheduled {}
    foreach burst $bursts {
        dict set burst settings [lmap code [dict get $burst codes] { setting $code }]
        lassign [roots_ns $corner [lindex [dict get $burst settings] 0 0]] late early
        set burst [schedule $burst $change $input [expr {$late * 1e-9}] [expr {$early * 1e-9}] $drain]
        lappend scheduled $burst
        set change [dict get $burst next]
    }
    set stop $change

    # The receiver's hysteresis may hold either level at the operating point, so a short negative
    # difference first sets it low, as a postamble does
    set true [list 0 0]
    set complement [list 0 0 0.1e-9 0 [expr {0.1e-9 + $edge}] $swing 0.6e-9 $swing [expr {0.6e-9 + $edge}] 0]
    set codes [dict create]
    foreach line {strobe deskew} {
        dict for {port level} [ports $line 0 0] { dict set codes $port [list [list 0 $level]] }
    }
    set manifest [list "reference pad dqs_t dqs_c" "input strobe_in strobe_t strobe_c" \
        "probe strobe_out shared_t shared_c" "probe deskew_out sample_t sample_c" \
        "roots strobe_out xstrobe.even_t_root xstrobe.even_c_root xstrobe.odd_t_root xstrobe.odd_c_root" \
        "count divider xdivider.half 1" "count even even 2" "count odd odd 2"]
    set saves {dqs_t dqs_c strobe_t strobe_c shared_t shared_c sample_t sample_c even odd xdivider.half
        xstrobe.even_t_root xstrobe.even_c_root xstrobe.odd_t_root xstrobe.odd_c_root}
    if {$taps} {
        # the in-phase rail of tap k is its input inverted k+1 times
        for {set k 0} {$k < [dict get $lines strobe taps]} {incr k} {
            set node xstrobe.[expr {$k % 2 ? {tap_t} : {tap_c}}]$k
            lappend manifest "tap strobe $k $node"
            lappend saves $node
        }
    }

    foreach burst $scheduled {
        set start [dict get $burst start]
        set periods [dict get $burst periods]
        # DQS_t rises from zero difference, DQS_c takes the first high phase of the low half periods
        # and both legs rest low again after half a period of postamble
        set true [pulses $true $start $periods $swing]
        set complement [pulses $complement [expr {$start + $period / 2}] $periods $swing]

        set window [lindex [dict get $burst changes] 0]
        lappend manifest [format "burst name=%s window=%.6g end=%.6g periods=%d settled=%d deskew=%d untimed=%d" \
            [dict get $burst name] $window [dict get $burst next] $periods $settled [dict get $burst deskew] \
            [expr {[dict exists $burst untimed] ? 1 : 0}]]
        foreach {port level} [ports deskew {*}[setting [dict get $burst deskew]]] {
            dict lappend codes $port [list $window $level]
        }
        burst_codes $burst strobe codes manifest
    }

    set text "* DQS of the DRAM model, open-circuit, [llength $scheduled] bursts\n"
    append text "vdrv_t drv_t_oc 0 pwl([pwl $true])\n"
    append text "vdrv_c drv_c_oc 0 pwl([pwl $complement])\n"
    append text "* code ports\n[code_sources $codes $vdd]"
    write_file [file join $folder stimulus.spice] $text
    write_file [file join $folder manifest.txt] [join $manifest \n]\n

    if {[catch {exec tclsh [file join $bench::root channel ladder.tcl] \
            [file join $bench::root channel long.toml] [file join $folder channel.spice]} message]} {
        bench::fail "channel ladder: $message"
    }
    set solver [expr {$corner eq "tt" ? "klu" : "sparse"}]
    set loads [expr {$clock_loads ? "xbyte_clock ck4 ck4b vdd_byte 0 byte_clock_loads" : ""}]
    list benches/blocks/delay_path.sp $folder [list @DIR@ $folder @SAVES@ [join $saves] \
        @TSTOP@ [format %.4gn [expr {$stop * 1e9}]] @SOLVER@ $solver @CLOCK_LOADS@ $loads] $stop
}
