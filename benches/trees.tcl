#!/usr/bin/env tclsh
# Tap tree levels against the kit's FO4, group enable settling, and the shared strobe's edges

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] codes.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists ::env($name)]} { bench::fail "$name is not set; run it through signoff" }
}
set dir [file normalize $::env(SIGNOFF_DIR)]
set vdd $::env(SIGNOFF_VDD)
set corner $::env(SIGNOFF_CORNER)
set half [expr {$vdd / 2.0}]
set solver [expr {$corner eq "tt" ? "klu" : "sparse"}]
set bench::deck_limit 3

proc gray {k} { expr {$k ^ ($k >> 1)} }

proc lane_codes {coarse} {
    dict create strobe [expr {8 * $coarse}] deskew 32 duty 8 trim_even 16 trim_odd 16 trim_dqs 16 vref 32
}

# Nets from the tap to the root on each of the four selected paths of a line at coarse position k
proc tree_paths {line coarse levels} {
    set even_leaf [expr {($coarse + 1) >> 1}]
    set odd_leaf [expr {$coarse >> 1}]
    set paths {}
    foreach {tree leaf tap_t tap_c} [list even $even_leaf tap_t[expr {2 * $even_leaf}] tap_c[expr {2 * $even_leaf}] \
            odd $odd_leaf tap_c[expr {2 * $odd_leaf + 1}] tap_t[expr {2 * $odd_leaf + 1}]] {
        foreach {rail tap} [list t $tap_t c $tap_c] {
            set nets [list x$line.$tap]
            # a gated leaf a tap, then a NAND3 over three leaves and two-input gates above it
            foreach {level group} [lrange {1 1 2 3 3 6 4 12} 0 [expr {2 * $levels - 3}]] {
                lappend nets x$line.${tree}_$rail${level}_[expr {$leaf / $group}]
            }
            lappend nets x$line.${tree}_${rail}_root
            dict set paths ${line}_${tree}_$rail $nets
        }
    }
    return $paths
}

# Delay of each level on both edges of a settled strobe period, output edge named
proc level_measures {paths half} {
    set text ""
    set index 0
    dict for {path nets} $paths {
        for {set level 1} {$level < [llength $nets]} {incr level} {
            set from [lindex $nets [expr {$level - 1}]]
            set to [lindex $nets $level]
            foreach {in out name} {RISE FALL fall FALL RISE rise} {
                incr index
                append text "meas tran a$index WHEN v($from)=$half $in=1 TD=12n\n"
                append text "meas tran b$index WHEN v($to)=$half $out=1 TD=\$&a$index\n"
                append text "let d$index = (b$index - a$index) * 1e12\n"
                append text "echo \"${path}_level${level}_${name}_ps = \$&d$index\"\n"
            }
        }
    }
    return $text
}

# The shared strobe's 20-80 % edges, and its delay from the interpolator's mixing node
proc strobe_measures {vdd half} {
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    return "meas tran mix_rise WHEN v(xstrobe.xfine.mix_t)=$half RISE=1 TD=12n
meas tran mix_fall WHEN v(xstrobe.xfine.mix_t)=$half FALL=1 TD=12n
meas tran shared_up WHEN v(shared)=$half RISE=1 TD=\$&mix_rise
meas tran shared_down WHEN v(shared)=$half FALL=1 TD=\$&mix_fall
meas tran shared_rise TRIG v(shared) VAL=$low RISE=1 TD=\$&mix_rise TARG v(shared) VAL=$high RISE=1 TD=\$&mix_rise
meas tran shared_fall TRIG v(shared) VAL=$high FALL=1 TD=\$&mix_fall TARG v(shared) VAL=$low FALL=1 TD=\$&mix_fall
let rise_ps = shared_rise * 1e12
let fall_ps = shared_fall * 1e12
let up_ps = (shared_up - mix_rise) * 1e12
let down_ps = (shared_down - mix_fall) * 1e12
echo \"shared_rise_ps = \$&rise_ps\"
echo \"shared_fall_ps = \$&fall_ps\"
echo \"mix_to_shared_rise_ps = \$&up_ps\"
echo \"mix_to_shared_fall_ps = \$&down_ps\"
"
}

set jobs {}
set names {}

lappend jobs [list benches/blocks/fo4.sp [file join $dir fo4] [list @HALF@ $half] 150]
lappend names fo4

# k = 20 passes full branches only, k = 31 the even tree's padded gates on the late tap 32
foreach coarse {20 31} {
    set folder [file join $dir levels_$coarse]
    file mkdir $folder
    write_file [file join $folder codes.spice] [code_sources [code_ports [lane_codes $coarse]]]
    set paths [tree_paths strobe $coarse 5]
    # the deskew line at its reset code, coarse position 4
    if {$coarse == 20} { set paths [dict merge $paths [tree_paths deskew 4 3]] }
    set measures [level_measures $paths $half]
    if {$coarse == 20} { append measures [strobe_measures $vdd $half] }
    lappend jobs [list benches/blocks/tree_levels.sp $folder [list @DIR@ $folder @SOLVER@ $solver @TSTOP@ 15n \
        @MEASURES@ $measures] 2400]
    lappend names levels_$coarse
}

# Idle code changes across every group enable, both ways; settled is within 10 % of the rail
set change 3e-9
foreach {from to} {0 31 31 0} {
    set folder [file join $dir settle_${from}_$to]
    file mkdir $folder
    set before [code_ports [lane_codes $from]]
    set after [code_ports [lane_codes $to]]
    set text "* codes, changed at [expr {$change * 1e9}] ns with 100 ps edges\n"
    set moved {}
    dict for {port level} $before {
        set final [dict get $after $port]
        if {$level == $final} {
            append text "vcode_$port $port 0 [expr {$level ? {{vdd}} : 0}]\n"
            continue
        }
        set v0 [expr {$level ? $vdd : 0}]
        set v1 [expr {$final ? $vdd : 0}]
        append text "vcode_$port $port 0 pwl(0 $v0 $change $v0 [expr {$change + 100e-12}] $v1)\n"
        lappend moved $port
    }
    write_file [file join $folder codes.spice] $text
    set pin [lindex $moved 0]
    set edge [expr {[dict get $after $pin] ? "RISE" : "FALL"}]
    set measures "meas tran pin WHEN v($pin)=$half $edge=1\n"
    set watched {}
    for {set group 2} {$group <= 30} {incr group 4} {
        dict set watched xstrobe.coarse_ge$group [list [expr {$from >= $group}] [expr {$to >= $group}]]
    }
    foreach {tree leaf_of} {even {($k + 1) >> 1} odd {$k >> 1}} {
        foreach k [list $from $to] {
            set leaf [expr $leaf_of]
            dict set watched xstrobe.${tree}_en$leaf [list [expr {$k == $from}] [expr {$k == $to}]]
        }
    }
    # the latch behind the first pin that moved, for the share of the latch itself
    regexp {strobe_([eo])(\d)} $pin -> side bit
    set latch xstrobe.[expr {$side eq "e" ? "even" : "odd"}]_sel$bit
    dict set watched $latch [list [expr {[dict get $before $pin]}] [expr {[dict get $after $pin]}]]
    set index 0
    dict for {net levels} $watched {
        lassign $levels start final
        if {$start == $final} { continue }
        incr index
        if {$final} {
            append measures "meas tran s$index WHEN v($net)=[expr {0.9 * $vdd}] RISE=LAST\n"
        } else {
            append measures "meas tran s$index WHEN v($net)=[expr {0.1 * $vdd}] FALL=LAST\n"
        }
        append measures "let t$index = (s$index - pin) * 1e12\n"
        append measures "echo \"[string map {xstrobe. {}} $net]_settle_ps = \$&t$index\"\n"
    }
    lappend jobs [list benches/blocks/enable_settle.sp $folder [list @DIR@ $folder @SOLVER@ $solver @TSTOP@ 7n \
        @MEASURES@ $measures] 2400]
    lappend names settle_${from}_$to
}

# save only the timed nets
set jobs [lmap job $jobs {
    lassign $job template folder extra size
    set nets [lsort -unique [regexp -all -inline {v\([^)]+\)} [string map {" " ""} $extra]]]
    list $template $folder [concat $extra [list @SAVES@ [expr {[llength $nets] ? "save [join $nets]" : ""}]]] $size
}]

set results [bench::simulate_all $jobs]
set figures [dict create]
foreach name $names result $results {
    dict for {figure value} $result {
        dict set figures $name.$figure $value
        puts "${name}_$figure = $value"
    }
}

# summary: every level against FO4, the worst edge mismatch within a level, the slowest enable
bench::need $figures {fo4.fo4_rise_ps fo4.fo4_fall_ps} fo4.sp
set fo4 [expr {([dict get $figures fo4.fo4_rise_ps] + [dict get $figures fo4.fo4_fall_ps]) / 2.0}]
puts [format "fo4_ps = %.1f" $fo4]
set delays {}
set mismatch 0.0
set count 0
dict for {figure value} $figures {
    if {![regexp {^(levels_\d+)\.(\w+_level\d)_rise_ps$} $figure -> deck gate]} { continue }
    set fall $deck.${gate}_fall_ps
    if {![dict exists $figures $fall]} { bench::fail "no $fall beside $figure" }
    set other [dict get $figures $fall]
    if {$value <= 0 || $other <= 0} { bench::fail "$figure or $fall is not a delay" }
    lappend delays $value $other
    set mismatch [expr {max($mismatch, abs($value - $other))}]
    incr count
}
if {$count != 52} { bench::fail "timed $count tree levels on both edges, expected 52" }
set slowest [tcl::mathfunc::max {*}$delays]
puts [format "level_max_ps = %.1f" $slowest]
puts [format "level_min_ps = %.1f" [tcl::mathfunc::min {*}$delays]]
puts [format "level_max_fo4 = %.2f" [expr {$slowest / $fo4}]]
puts [format "level_rise_fall_max_ps = %.1f" $mismatch]
set settle {}
dict for {figure value} $figures {
    if {[string match settle_*_settle_ps $figure]} { lappend settle $value }
}
if {![llength $settle]} { bench::fail "no enable was timed" }
puts [format "enable_settle_max_ps = %.1f" [tcl::mathfunc::max {*}$settle]]
bench::usage
