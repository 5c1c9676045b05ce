#!/usr/bin/env tclsh
# Lane bench: block figures at one corner, the model on them, and the transistor lane with the model's codes
#   tclsh benches/lane.tcl model | lane_long

source [file join [file dirname [info script]] lib.tcl]

set mode [lindex $argv 0]
if {$mode ni {model lane_long}} { bench::fail "usage: lane.tcl model|lane_long" }
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists ::env($name)]} { bench::fail "$name is not set; run it through signoff" }
}
set dir [file normalize $::env(SIGNOFF_DIR)]
set vdd $::env(SIGNOFF_VDD)
set corner $::env(SIGNOFF_CORNER)
set ui 500e-12
set t0 1e-9

# Code fields to lane port levels
proc gray {k} { expr {$k ^ ($k >> 1)} }

proc code_ports {codes} {
    set ports [dict create]
    set strobe [dict get $codes strobe]
    set coarse [gray [expr {$strobe >> 3}]]
    for {set i 0} {$i < 5} {incr i} { dict set ports strobe_g$i [expr {($coarse >> $i) & 1}] }
    for {set i 1} {$i <= 7} {incr i} { dict set ports strobe_f$i [expr {$i <= ($strobe & 7)}] }
    set deskew [dict get $codes deskew]
    set coarse [gray [expr {$deskew >> 3}]]
    for {set i 0} {$i < 3} {incr i} { dict set ports deskew_g$i [expr {($coarse >> $i) & 1}] }
    for {set i 1} {$i <= 7} {incr i} { dict set ports deskew_f$i [expr {$i <= ($deskew & 7)}] }
    foreach {field prefix} {trim_even trim_e trim_odd trim_o trim_dqs trim_s} {
        set value [dict get $codes $field]
        for {set i 0} {$i < 5} {incr i} { dict set ports $prefix$i [expr {($value >> $i) & 1}] }
    }
    set vref [dict get $codes vref]
    for {set i 0} {$i < 7} {incr i} { dict set ports vref$i [expr {($vref >> $i) & 1}] }
    return $ports
}

proc write_file {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# Static code sources; a port listed in steps gets a PWL instead
proc code_sources {ports {steps {}}} {
    set text "* lane codes\n"
    dict for {port level} $ports {
        if {[dict exists $steps $port]} {
            append text "vcode_$port $port 0 pwl([dict get $steps $port])\n"
        } else {
            append text "vcode_$port $port 0 [expr {$level ? {{vdd}} : 0}]\n"
        }
    }
    return $text
}

# Block benches of the model
proc block_figures {dir} {
    set figures [dict create]
    set pad [bench::simulate benches/blocks/pad.sp [file join $dir pad]]
    bench::need $pad {termination_ohm pad_capacitance_ff} pad.sp
    set receiver [bench::simulate benches/blocks/receiver.sp [file join $dir receiver]]
    bench::need $receiver {preamp_delay_ps dqs_offset_mv dqs_trim_step_mv} receiver.sp
    foreach file {preamp_long.txt preamp_short.txt} {
        if {![file size [file join $dir receiver $file]]} { bench::fail "receiver.sp wrote no $file" }
    }
    set slicer [bench::simulate benches/blocks/slicer_model.sp [file join $dir slicer]]
    bench::need $slicer {slicer_offset_mv slicer_trim_step_mv slicer_aperture_ps} slicer_model.sp
    return [dict merge $pad $receiver $slicer]
}

# Strobe path in one transient of the whole lane. With strobe code 0 and deskew 32, every tap of both
# lines is timed on one edge of each polarity; each fine step of both lines is then held for two
# strobe cycles and its last cycle timed. Each crossing is searched from the one before it on the same
# edge, so a delay longer than one strobe period needs no unwrapping.
proc true_tap {line k} {
    # tap_t of tap k is the input inverted k+1 times, so the in-phase tap alternates between rails
    return "xlane.$line.[expr {$k % 2 ? {tap_t} : {tap_c}}]$k"
}

proc strobe_tables {dir vdd} {
    global t0
    set half [expr {$vdd / 2}]
    set base [dict create strobe 0 deskew 32 trim_even 16 trim_odd 16 trim_dqs 16 vref 32]
    set plan [list [dict create] ]
    for {set f 1} {$f < 8} {incr f} { lappend plan [list strobe $f] }
    for {set f 1} {$f < 8} {incr f} { lappend plan [list deskew [expr {32 + $f}]] }
    set hold [concat 5 [lrepeat 14 2]]

    # code lines, changed in the middle of the line's low phase
    set steps [dict create]
    set previous [code_ports $base]
    dict for {port level} $previous { dict set steps $port "0 [expr {$level * $vdd}]" }
    set cycle 0
    set measured {}
    foreach codes $plan cycles $hold {
        set ports [code_ports [dict merge $base $codes]]
        set change [expr {$t0 + ($cycle - 1) * 1e-9 + 0.95e-9}]
        dict for {port level} $ports {
            if {$cycle > 0 && $level != [dict get $previous $port]} {
                dict append steps $port [format " %.5gp %g %.5gp %g" [expr {$change * 1e12}] \
                    [expr {[dict get $previous $port] * $vdd}] [expr {($change + 30e-12) * 1e12}] \
                    [expr {$level * $vdd}]]
            }
        }
        set previous $ports
        incr cycle $cycles
        lappend measured $cycle
    }
    write_file [file join $dir strobe_path codes.spice] [code_sources $previous $steps]

    # crossings, each searched after the one it follows
    set lines {}
    set saves {}
    for {set k 0} {$k < 32} {incr k} { lappend saves [true_tap xstrobe $k] }
    for {set k 0} {$k < 8} {incr k} { lappend saves [true_tap xdeskew $k] }
    set slot 0
    foreach cycle $measured {
        set start [expr {$t0 + ($cycle - 1) * 1e-9 - 0.2e-9}]
        foreach {edge output} {rise even fall odd} {
            set tag ${edge}_$slot
            lappend lines "meas tran pad_$tag when pad=0 $edge=1 td=[format %.5gn [expr {$start * 1e9}]]"
            lappend lines "echo \"pad_$tag = \$&pad_$tag\""
            set chains [list [list pad_$tag strobe_t strobe_t $edge tap_0 [true_tap xstrobe 0] $edge \
                shared shared $edge $output $output rise]]
            if {$slot == 0} {
                set taps [list tap_0]
                for {set k 1} {$k < 32} {incr k} { lappend taps tap_$k [true_tap xstrobe $k] $edge }
                set skew [list shared]
                for {set k 0} {$k < 8} {incr k} { lappend skew skew_$k [true_tap xdeskew $k] $edge }
                lappend chains $taps $skew
            }
            foreach chain $chains {
                set after [lindex $chain 0]
                if {$after ne "pad_$tag"} { set after ${after}_$tag }
                foreach {name node direction} [lrange $chain 1 end] {
                    set name ${name}_$tag
                    set probe [expr {[string match xlane.* $node] ? $node : "xlane.$node"}]
                    lappend lines "meas tran $name when v($probe)=$half $direction=1 td=\$&$after"
                    lappend lines "echo \"$name = \$&$name\""
                    set after $name
                }
            }
        }
        incr slot
    }
    set stop [expr {$t0 + ([lindex $measured end] + 2) * 1e-9}]
    set figures [bench::simulate benches/blocks/strobe_path.sp [file join $dir strobe_path] \
        [list @MEASURES@ [join $lines \n] @SAVES@ [join $saves] @TSTOP@ [format %.4gn [expr {$stop * 1e9}]] \
             @DIR@ [file join $dir strobe_path]]]

    # absolute delays at code 0, coarse steps from the taps, fine steps from the held codes
    set tables [dict create]
    foreach {edge output} {rise even fall odd} {
        set at [lmap slot {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14} {
            expr {([dict get $figures ${output}_${edge}_$slot] - [dict get $figures pad_${edge}_$slot]) * 1e12}
        }]
        set base [lindex $at 0]
        set origin [dict get $figures tap_0_${edge}_0]
        dict set tables ${output}_coarse [lmap k [lrange {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
                21 22 23 24 25 26 27 28 29 30 31} 0 end] {
            expr {$base + ([dict get $figures tap_${k}_${edge}_0] - $origin) * 1e12}
        }]
        set middle [dict get $figures skew_4_${edge}_0]
        dict set tables ${output}_deskew_coarse [lmap k {0 1 2 3 4 5 6 7} {
            expr {([dict get $figures skew_${k}_${edge}_0] - $middle) * 1e12}
        }]
        dict set tables ${output}_fine [lmap delay [concat $base [lrange $at 1 7]] { expr {$delay - $base} }]
        dict set tables ${output}_deskew_fine [lmap delay [concat $base [lrange $at 8 14]] { expr {$delay - $base} }]
    }
    return $tables
}

proc rounded {values} {
    lmap value $values { format %.2f $value }
}

proc average {first second} {
    lmap a $first b $second { expr {($a + $b) / 2.0} }
}

proc write_params {dir figures tables vdd corner} {
    set text "# block figures at corner $corner, written by benches/lane.tcl\n"
    append text "corner = \"$corner\"\nvdd = $vdd\n"
    append text "termination_ohm = [dict get $figures termination_ohm]\n"
    append text "pad_capacitance_ff = [dict get $figures pad_capacitance_ff]\n"
    append text "\n\[preamp\]\nlong_file = \"receiver/preamp_long.txt\"\nshort_file = \"receiver/preamp_short.txt\"\n"
    append text "delay_ps = [dict get $figures preamp_delay_ps]\n"
    append text "\n\[slicer\]\neven_offset_mv = [dict get $figures slicer_offset_mv]\n"
    append text "odd_offset_mv = [dict get $figures slicer_offset_mv]\n"
    append text "trim_step_mv = [dict get $figures slicer_trim_step_mv]\n"
    append text "aperture_ps = [dict get $figures slicer_aperture_ps]\n"
    append text "\n\[dqs_receiver\]\noffset_mv = [dict get $figures dqs_offset_mv]\n"
    append text "trim_step_mv = [dict get $figures dqs_trim_step_mv]\n"
    append text "\n\[strobe\]\n"
    foreach name {even_coarse odd_coarse even_fine odd_fine} {
        append text "${name}_ps = [bench::toml_value [rounded [dict get $tables $name]]]\n"
    }
    append text "fine_ps = [bench::toml_value [rounded [average [dict get $tables even_fine] [dict get $tables odd_fine]]]]\n"
    append text "\n\[deskew\]\n"
    foreach {key name} {coarse_ps deskew_coarse fine_ps deskew_fine} {
        append text "$key = [bench::toml_value [rounded [average [dict get $tables even_$name] [dict get $tables odd_$name]]]]\n"
        append text "even_$key = [bench::toml_value [rounded [dict get $tables even_$name]]]\n"
        append text "odd_$key = [bench::toml_value [rounded [dict get $tables odd_$name]]]\n"
    }
    append text "\n\[dq\]\ndelay_ps = [expr {[dict get $figures preamp_delay_ps] + [dict get $figures slicer_aperture_ps]}]\n"
    set taps {}
    for {set i 0} {$i < 128} {incr i} {
        set name [format vref_tap_%03d $i]
        bench::need $figures [list $name] pad.sp
        lappend taps [dict get $figures $name]
    }
    append text "\n\[vref\]\ntaps_v = [bench::toml_value $taps]\n"
    append text "\n\[jitter\]\nrj_dq_ps = 2.0\nrj_dqs_ps = 2.0\n"
    write_file [file join $dir params.toml] $text
}

# Model mode
file mkdir [file join $dir strobe_path]
set figures [block_figures $dir]
set tables [strobe_tables $dir $vdd]
write_params $dir $figures $tables $vdd $corner
set output [bench::python -m model [file join $dir params.toml] --channel both --out [file join $dir model]]
puts $output
set model [bench::figures_of $output]
bench::need $model {eye_width_long_ui eye_width_short_ui} "the model"
foreach name {termination_ohm pad_capacitance_ff preamp_delay_ps slicer_trim_step_mv dqs_trim_step_mv} {
    puts "$name = [dict get $figures $name]"
}
if {$mode eq "model"} { exit 0 }

# Transistor lane on the long channel with the model's codes
set trained [bench::read_toml [file join $dir model codes.toml]]
if {[dict get $trained long.flags.timing_error] ne "false"} { bench::fail "the model found no byte run" }
set codes [dict create]
foreach field {strobe deskew trim_even trim_odd trim_dqs vref} {
    dict set codes $field [lindex [dict get $trained long.$field] 0]
}
set lane [file join $dir lane]
file mkdir $lane
set bits 320
bench::python -m measure.stimulus --bits $bits --ui $ui --t0 $t0 --out [file join $lane stimulus.spice]
if {[catch {exec tclsh [file join $bench::root channel ladder.tcl] \
        [file join $bench::root channel long.toml] [file join $lane channel.spice]} message]} {
    bench::fail "channel ladder: $message"
}
write_file [file join $lane codes.spice] [code_sources [code_ports $codes]]
set stop [expr {$t0 + $bits * $ui + 20e-9}]
set settle 30e-9
set blocks [join [list ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" \
    {*}[lmap part {strobe_delay deskew_delay divider demux} {
        format ".include %s" [file join $bench::root hier $part.spice]}]] \n]
bench::simulate benches/blocks/lane.sp $lane \
    [list @BLOCKS@ $blocks @CHANNEL@ long @TSTOP@ [format %.4gn [expr {$stop * 1e9}]] @DIR@ $lane]
set output [bench::python -m measure.lane [file join $lane waves.txt] [file join $lane stimulus.spice.bits] \
    --settle $settle --vdd $vdd]
set measured [bench::figures_of $output]
bench::need $measured {bit_errors bits_checked energy_pj_per_bit eye_width_ps} "measure.lane"
set output [bench::python -m model.pattern [file join $dir params.toml] --channel long \
    --bits [file join $lane stimulus.spice.bits] --codes [file join $dir model codes.toml] \
    --ui $ui --t0 $t0 --t-start $settle --t-stop [expr {$stop - 5e-9}] --out [file join $dir pattern]]
set pattern [bench::figures_of $output]
bench::need $pattern {model_eye_width_ps} "model.pattern"
set width [dict get $measured eye_width_ps]
set estimate [dict get $pattern model_eye_width_ps]
if {$width <= 0} { bench::fail "transistor eye is closed at the slicer input" }
puts "bit_errors = [dict get $measured bit_errors]"
puts "bits_checked = [dict get $measured bits_checked]"
puts "energy_pj_per_bit = [dict get $measured energy_pj_per_bit]"
puts "eye_width_ps = $width"
puts "model_eye_width_ps = $estimate"
puts [format "eye_width_error_pct = %.2f" [expr {100.0 * abs($estimate - $width) / $width}]]
