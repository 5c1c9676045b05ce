#!/usr/bin/env tclsh
# Clocking bench: duty trim of the clock buffer, and the divider and demux over deskew and duty codes

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] duty.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists ::env($name)]} { bench::fail "$name is not set; run it through signoff" }
}
set dir [file normalize $::env(SIGNOFF_DIR)]
set vdd $::env(SIGNOFF_VDD)

# 40 bits a case and four cases a corner
set bits 40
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

# Deskew line insertion, shared strobe to the line's output, at codes 0 and 63 on the third strobe cycle.
# Edges are counted, because at 63 the line can hold more than one strobe period.
proc insertion_job {dir vdd} {
    set half [expr {$vdd / 2}]
    set folder [file join $dir deskew_insertion]
    file mkdir $folder
    set lines {}
    set names {}
    foreach code {0 63} {
        foreach edge {rise fall} {
            lappend lines "meas tran shared_${edge}_$code when v(shared)=$half $edge=3" \
                "meas tran sample_${edge}_$code when v(sample_$code)=$half $edge=3" \
                "let insertion_${edge}_$code = sample_${edge}_$code - shared_${edge}_$code"
            lappend names insertion_${edge}_$code
        }
    }
    foreach name $names { lappend lines "echo \"$name = \$&$name\"" }
    list benches/blocks/deskew_insertion.sp $folder [list @MEASURES@ [join $lines \n]] $names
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

proc demux_job {dir vdd deskew duty delay rise fall} {
    global start release stop saves
    set folder [file join $dir demux_${deskew}_$duty]
    file mkdir $folder
    write_file [file join $folder codes.spice] [duty_sources $duty]
    bench::python -m measure.clocking standins --vdd $vdd --delay $delay --out [file join $folder standins.spice]
    list benches/blocks/demux.sp $folder [list @SAVES@ [join $saves] @TSTOP@ [nanoseconds $stop] \
        @START@ [nanoseconds $start] @RELEASE@ [nanoseconds $release] \
        @SAMPLE_START@ [nanoseconds [expr {$start + $rise}]] \
        @SAMPLE_WIDTH@ [format %.5gp [expr {(450e-12 + $fall - $rise) * 1e12}]] \
        @RELEASE_END@ [nanoseconds [expr {$release + 30e-12}]] @DIR@ $folder]
}

# Block decks
set duty [duty_step_job $dir $vdd]
set deskew [deskew_step_job $dir $vdd]
set insertion [insertion_job $dir $vdd]
lassign [bench::simulate_all [list [list benches/blocks/slicer_model.sp [file join $dir slicer]] \
    [lrange $insertion 0 2] [lrange $duty 0 2] [lrange $deskew 0 2]]] slicer inserted duty_figures deskew_figures
bench::need $slicer {slicer_clk_to_q_ps} slicer_model.sp
bench::need $deskew_figures [lindex $deskew 3] fine_deskew.sp
bench::need $inserted [lindex $insertion 3] deskew_insertion.sp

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
puts "slicer_clk_to_q_ps = [dict get $slicer slicer_clk_to_q_ps]"
foreach name [lindex $insertion 3] { puts [format "%s_ps = %.1f" $name [expr {[dict get $inserted $name] * 1e12}]] }

# Divider and demux with the deskew line's insertion at its end codes and the duty trim at its ends. A whole
# deskew line in each demux deck doubled the bench's time, so its measured insertion stands in for it. The
# slicer stand-ins switch one slicer clock to q after their clocks, as the slicers do with 50 mV at their inputs.
set delay [expr {[dict get $slicer slicer_clk_to_q_ps] * 1e-12}]
set cases {{0 0} {0 15} {63 0} {63 15}}
set jobs [lmap case $cases {
    lassign $case code_deskew code_duty
    demux_job $dir $vdd $code_deskew $code_duty $delay [dict get $inserted insertion_rise_$code_deskew] \
        [dict get $inserted insertion_fall_$code_deskew]
}]
bench::simulate_all $jobs

set worst [dict create]
set errors 0
set checked 0
set power {}
set rxd_setup {}
set rxd_hold {}
foreach case $cases {
    lassign $case code_deskew code_duty
    set folder [file join $dir demux_${code_deskew}_$code_duty]
    set found [bench::figures_of [bench::python -m measure.clocking demux [file join $folder waves.txt] \
        --vdd $vdd --start $compare_from --stop $stop --bits $bits]]
    bench::need $found {setup_ps hold_ps bit_errors bits_checked rxd_setup_ps rxd_hold_ps power_mw} \
        "measure.clocking demux (deskew $code_deskew, duty $code_duty)"
    dict for {name value} $found {
        if {[regexp {_(setup|hold)_ps$} $name] && ![string match rxd_* $name]} {
            if {![dict exists $worst $name] || $value < [dict get $worst $name]} { dict set worst $name $value }
        }
    }
    puts "case_${code_deskew}_${code_duty}_setup_ps = [dict get $found setup_ps]"
    puts "case_${code_deskew}_${code_duty}_hold_ps = [dict get $found hold_ps]"
    incr errors [dict get $found bit_errors]
    incr checked [dict get $found bits_checked]
    lappend power [dict get $found power_mw]
    lappend rxd_setup [dict get $found rxd_setup_ps]
    lappend rxd_hold [dict get $found rxd_hold_ps]
}
dict for {name value} $worst { puts "$name = $value" }
puts "setup_margin_ps = [tcl::mathfunc::min {*}[dict values [dict filter $worst key *_setup_ps]]]"
puts "hold_margin_ps = [tcl::mathfunc::min {*}[dict values [dict filter $worst key *_hold_ps]]]"
puts "bit_errors = $errors"
puts "bits_checked = $checked"
puts "rxd_setup_ps = [tcl::mathfunc::min {*}$rxd_setup]"
puts "rxd_hold_ps = [tcl::mathfunc::min {*}$rxd_hold]"
puts [format "divider_demux_mw = %.4f" [expr {[tcl::mathop::+ {*}$power] / [llength $power]}]]
