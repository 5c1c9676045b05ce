#!/usr/bin/env tclsh
# Clocking bench: duty trim of the clock buffer, and slicers, divider and demux over deskew and duty codes

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] duty.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists ::env($name)]} { bench::fail "$name is not set; run it through signoff" }
}
set dir [file normalize $::env(SIGNOFF_DIR)]
set vdd $::env(SIGNOFF_VDD)
set corner $::env(SIGNOFF_CORNER)

# 40 bits a case and four cases a corner, the slicer input at 15 mV differential
set bits 40
set amplitude 0.015
set start 1.5e-9
set release 1e-9
set settle 8e-9
set compare_from [expr {$start + $settle}]
set stop [expr {$compare_from + $bits / 8 * 4e-9 + 2e-9}]

proc write_file {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc nanoseconds {t} { format %.5gn [expr {$t * 1e9}] }

# Deskew interpolator steps at coarse tap 0, from fine code 0 to 7: each code is held for three strobe cycles
# and the third is timed
proc deskew_step_job {dir vdd} {
    set half [expr {$vdd / 2}]
    set folder [file join $dir fine_deskew]
    file mkdir $folder
    set change [expr {3.75e-9}]
    set text "* fine code of the deskew line, 0 and then 7\n"
    for {set i 1} {$i <= 7} {incr i} {
        append text [format "vcode_f%d f%d 0 pwl(0 0 %.5gp 0 %.5gp %g)\n" $i $i \
            [expr {$change * 1e12}] [expr {($change + 30e-12) * 1e12}] $vdd]
    }
    write_file [file join $folder codes.spice] $text
    set lines {}
    set names {}
    # the output edge is taken by its count, because the line can hold a whole period at ss
    foreach f {0 7} start {2.8e-9 5.8e-9} count {3 6} {
        lappend lines "meas tran in_$f when v(line_in)=$half rise=1 td=[nanoseconds $start]" \
            "meas tran out_$f when v(line_out)=$half rise=$count"
        lappend names in_$f out_$f
    }
    foreach name $names { lappend lines "echo \"$name = \$&$name\"" }
    list benches/blocks/fine_deskew.sp $folder [list @MEASURES@ [join $lines \n] @TSTOP@ 7.5n @DIR@ $folder] $names
}

# Strobe rails as the strobe line makes them: the source's edges pass a rail splitter and the interpolator
# at code 0 onto shared, and a second rail splitter gives the divider its rails
proc strobe_rails {start} {
    return [join [list "* strobe, idle low, then a 1 GHz burst through 100 ohm" \
        "vstrobe drive 0 pulse(0 {vdd} [nanoseconds $start] 50p 50p 450p 1n)" \
        "rsource drive strobe_in 100" \
        "xstrobe_rails strobe_in strobe_t strobe_c vdd 0 rail_splitter" \
        "xstrobe_end strobe_t strobe_c strobe_t strobe_c 0 0 0 0 0 0 0 0 shared_t shared_c vdd 0 fine_delay" \
        "Cw_shared shared_t 0 10f ; wire estimate, strobe across the byte" \
        "Cw_shared_c shared_c 0 10f ; wire estimate, strobe across the byte"] \n]
}

# Deskew line on the strobe rails and its code ports, ending on the clock buffer's rails. A code maps to
# the even and odd tree selects and the interpolator weight as the logic's tap_select does.
proc deskew_line {name code out_t out_c} {
    set coarse [expr {$code >> 3}]
    set step [expr {$code & 7}]
    set even [expr {(($coarse + 1) >> 1) ^ (($coarse + 1) >> 2)}]
    set odd [expr {($coarse >> 1) ^ ($coarse >> 2)}]
    set weight [expr {$coarse & 1 ? 8 - $step : $step}]
    set ports {}
    for {set bit 0} {$bit < 3} {incr bit} { lappend ports [expr {($even >> $bit) & 1 ? "vdd" : "0"}] }
    for {set bit 0} {$bit < 2} {incr bit} { lappend ports [expr {($odd >> $bit) & 1 ? "vdd" : "0"}] }
    for {set i 1} {$i <= 8} {incr i} { lappend ports [expr {$i <= $weight ? "vdd" : "0"}] }
    return "x$name shared_t shared_c [join $ports] $out_t $out_c vdd 0 deskew_delay"
}

# Strobe source to the slicer clocks at deskew codes 0 and 63, duty code 8, on the third strobe cycle.
# Edges are counted, because at 63 the line can hold more than one strobe period.
proc insertion_job {dir vdd} {
    set half [expr {$vdd / 2}]
    set folder [file join $dir deskew_insertion]
    file mkdir $folder
    set lines {}
    set names {}
    foreach code {0 63} {
        lappend lines "meas tran drive_rise_$code when v(drive)=$half rise=3" \
            "meas tran drive_fall_$code when v(drive)=$half fall=3" \
            "meas tran even_rise_$code when v(even$code)=$half rise=3" \
            "meas tran odd_rise_$code when v(odd$code)=$half rise=3" \
            "let insertion_rise_$code = even_rise_$code - drive_rise_$code" \
            "let insertion_fall_$code = odd_rise_$code - drive_fall_$code"
        lappend names insertion_rise_$code insertion_fall_$code
    }
    foreach name $names { lappend lines "echo \"$name = \$&$name\"" }
    list benches/blocks/deskew_insertion.sp $folder [list @MEASURES@ [join $lines \n] \
        @RAILS@ [strobe_rails 1e-9] @LINE0@ [deskew_line deskew0 0 sample_t0 sample_c0] \
        @LINE63@ [deskew_line deskew63 63 sample_t63 sample_c63]] $names
}

proc duty_sources {duty} {
    set text "* duty $duty\n"
    for {set i 0} {$i < 4} {incr i} {
        append text "vcode_d$i d$i 0 [expr {($duty >> $i) & 1 ? {{vdd}} : 0}]\n"
    }
    return $text
}

set saves {qe qo even odd xdemux.odd_late ck4 ck4b rxclk rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7
    xdemux.phase xdemux.phase_n xdemux.even_held xdemux.even_early xdemux.odd_early
    xdemux.group0 xdemux.group1 xdemux.group2 xdemux.group3 xdemux.first0 xdemux.first1 xdemux.first2 xdemux.first3}

proc demux_job {dir vdd deskew duty even odd} {
    global start release stop saves amplitude
    set folder [file join $dir demux_${deskew}_$duty]
    file mkdir $folder
    write_file [file join $folder codes.spice] [duty_sources $duty]
    bench::python -m measure.clocking data --even $even --odd $odd --period 1e-9 --stop $stop \
        --amplitude $amplitude --out [file join $folder data.spice]
    list benches/blocks/demux.sp $folder [list @SAVES@ [join $saves] @TSTOP@ [nanoseconds $stop] \
        @RAILS@ [strobe_rails $start] @LINE@ [deskew_line deskew $deskew sample_t sample_c] \
        @RELEASE@ [nanoseconds $release] @RELEASE_END@ [nanoseconds [expr {$release + 30e-12}]] @DIR@ $folder]
}

# Setup and hold of the demux flops on their own: the flops of each clock kind sweep their data edges
# across clock edges driven as in the demux. The sweep is placed from each driver's delay at tt, scaled
# to the corner.
proc window_job {dir vdd corner} {
    set folder [file join $dir flop_window]
    file mkdir $folder
    set scale [dict get {tt 1.0 ss 1.35 ff 0.8} $corner]
    bench::python -m measure.clocking window-deck --vdd $vdd --period 2e-9 --first 3e-9 --edges 8 \
        --scale $scale --out [file join $folder banks.spice]
    set saves [bench::python -m measure.clocking window-saves]
    list benches/blocks/flop_window.sp $folder [list @SAVES@ $saves @TSTOP@ 19.5n @DIR@ $folder]
}

# Block decks
set duty [duty_step_job $dir $vdd]
set deskew [deskew_step_job $dir $vdd]
set insertion [insertion_job $dir $vdd]
set window [window_job $dir $vdd $corner]
# peak memory of each deck for the pool, MB, measured at tt
lassign [bench::simulate_all [list [concat $window 2000] [concat [lrange $insertion 0 2] 2200] \
    [concat [lrange $duty 0 2] 300] [concat [lrange $deskew 0 2] 800] \
    [list benches/blocks/slicer_model.sp [file join $dir slicer] {} 300]]] \
    window_output inserted duty_figures deskew_figures slicer
bench::need $deskew_figures [lindex $deskew 3] fine_deskew.sp
bench::need $inserted [lindex $insertion 3] deskew_insertion.sp
bench::need $slicer {slicer_aperture_ps} slicer_model.sp

set requirements [bench::figures_of [bench::python -m measure.clocking window \
    [file join $dir flop_window waves.txt] --vdd $vdd --start 2.5e-9 --period 2e-9]]
set kinds {byte phase late reset}
bench::need $requirements [concat {*}[lmap kind $kinds { list ${kind}_setup_ps ${kind}_hold_ps }]] \
    "measure.clocking window"
dict for {name value} $requirements { puts "flop_$name = $value" }
set requirement_args [concat {*}[lmap kind $kinds {
    list --requirement $kind=[dict get $requirements ${kind}_setup_ps],[dict get $requirements ${kind}_hold_ps]
}]]

set skews [duty_skews $duty_figures [lindex $duty 3]]
set figures [bench::figures_of [bench::python -m measure.clocking duty {*}$skews]]
bench::need $figures {duty_step_ps duty_range_below duty_range_above duty_step_min_ps duty_step_max_ps} \
    "measure.clocking duty"
# The duty code counts deskew codes, so its step is held to the deskew line's mean step over codes 0 to 63.
# The interpolator's own steps at tap 0 are shorter than that, because the step across each coarse
# boundary is longer.
set fine_step [expr {(([dict get $deskew_figures out_7] - [dict get $deskew_figures in_7]) \
    - ([dict get $deskew_figures out_0] - [dict get $deskew_figures in_0])) * 1e12 / 7}]
set deskew_step [expr {([dict get $inserted insertion_rise_63] - [dict get $inserted insertion_rise_0] \
    + [dict get $inserted insertion_fall_63] - [dict get $inserted insertion_fall_0]) * 1e12 / 126}]
set duty_step [dict get $figures duty_step_ps]
puts [format "duty_step_ps = %.3f" $duty_step]
puts [format "deskew_step_ps = %.3f" $deskew_step]
puts [format "deskew_fine_step_ps = %.3f" $fine_step]
puts [format "duty_step_ratio = %.3f" [expr {$duty_step / $deskew_step}]]
foreach name {duty_range_below duty_range_above duty_step_min_ps duty_step_max_ps} {
    puts "$name = [dict get $figures $name]"
}
puts [format "clock_buffer_mw = %.4f" [expr {-[dict get $duty_figures supply_current] * $vdd * 1e3}]]
foreach name [lindex $insertion 3] { puts [format "%s_ps = %.1f" $name [expr {[dict get $inserted $name] * 1e12}]] }

# Divider and demux behind the real slicers at the deskew line's end codes and the duty trim's ends. Each
# bit of the slicer input is centred on its slicer's sampling instant: the clock edge as the insertion
# deck and the duty deck time it, plus the aperture from the slicer deck of this corner.
set aperture [expr {[dict get $slicer slicer_aperture_ps] * 1e-12}]
puts "slicer_aperture_ps = [dict get $slicer slicer_aperture_ps]"
set cases {{0 0} {0 15} {63 0} {63 15}}
set jobs [lmap case $cases {
    lassign $case code_deskew code_duty
    set even [expr {$start + 25e-12 + [dict get $inserted insertion_rise_$code_deskew] + $aperture}]
    set odd [expr {$start + 525e-12 + [dict get $inserted insertion_fall_$code_deskew] + $aperture \
        + ([lindex $skews $code_duty] - [lindex $skews 8]) * 1e-12}]
    concat [demux_job $dir $vdd $code_deskew $code_duty $even $odd] 3400
}]
bench::simulate_all $jobs

bench::usage

set worst [dict create]
set errors 0
set checked 0
set power {}
set rxd_setup {}
set rxd_hold {}
set clock_to_q {}
foreach case $cases {
    lassign $case code_deskew code_duty
    set folder [file join $dir demux_${code_deskew}_$code_duty]
    set found [bench::figures_of [bench::python -m measure.clocking demux [file join $folder waves.txt] \
        --vdd $vdd --start $compare_from --stop $stop --bits $bits {*}$requirement_args]]
    bench::need $found {setup_ps hold_ps pin_setup_ps pin_hold_ps bit_errors bits_checked rxd_setup_ps rxd_hold_ps \
        power_mw clock_to_q_ps} \
        "measure.clocking demux (deskew $code_deskew, duty $code_duty)"
    dict for {name value} $found {
        if {[regexp {_(setup|hold)_ps$} $name] && ![string match rxd_* $name] && ![string match pin_* $name]} {
            if {![dict exists $worst $name] || $value < [dict get $worst $name]} { dict set worst $name $value }
        }
    }
    puts "case_${code_deskew}_${code_duty}_setup_ps = [dict get $found setup_ps]"
    puts "case_${code_deskew}_${code_duty}_hold_ps = [dict get $found hold_ps]"
    puts "case_${code_deskew}_${code_duty}_pin_setup_ps = [dict get $found pin_setup_ps]"
    puts "case_${code_deskew}_${code_duty}_pin_hold_ps = [dict get $found pin_hold_ps]"
    incr errors [dict get $found bit_errors]
    incr checked [dict get $found bits_checked]
    lappend power [dict get $found power_mw]
    lappend rxd_setup [dict get $found rxd_setup_ps]
    lappend rxd_hold [dict get $found rxd_hold_ps]
    lappend clock_to_q [dict get $found clock_to_q_ps]
}
dict for {name value} $worst { puts "$name = $value" }
puts "setup_margin_ps = [tcl::mathfunc::min {*}[dict values [dict filter $worst key *_setup_ps]]]"
puts "hold_margin_ps = [tcl::mathfunc::min {*}[dict values [dict filter $worst key *_hold_ps]]]"
puts "bit_errors = $errors"
puts "bits_checked = $checked"
puts "rxd_setup_ps = [tcl::mathfunc::min {*}$rxd_setup]"
puts "rxd_hold_ps = [tcl::mathfunc::min {*}$rxd_hold]"
puts "slicer_clock_to_q_ps = [tcl::mathfunc::max {*}$clock_to_q]"
puts [format "divider_demux_mw = %.4f" [expr {[tcl::mathop::+ {*}$power] / [llength $power]}]]
