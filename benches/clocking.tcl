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
set start 3e-9
set release 2e-9
set settle 10e-9
set compare_from [expr {$start + $settle}]
set stop [expr {$compare_from + $bits / 8 * 4e-9 + 4e-9}]

proc write_file {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc nanoseconds {t} { format %.5gn [expr {$t * 1e9}] }

# Deskew interpolator steps at coarse tap 0: each fine code is held for three strobe cycles and the third is timed
proc deskew_step_job {dir vdd} {
    set half [expr {$vdd / 2}]
    set folder [file join $dir fine_deskew]
    file mkdir $folder
    set text "* fine code of the deskew line, one more thermometer line every three cycles\n"
    for {set i 1} {$i <= 7} {incr i} {
        set change [expr {1e-9 + (3 * $i - 1) * 1e-9 + 0.75e-9}]
        append text [format "vcode_f%d f%d 0 pwl(0 0 %.5gp 0 %.5gp %g)\n" $i $i \
            [expr {$change * 1e12}] [expr {($change + 30e-12) * 1e12}] $vdd]
    }
    write_file [file join $folder codes.spice] $text
    set lines {}
    set names {}
    foreach f {0 7} {
        set t [expr {1e-9 + (3 * $f + 2) * 1e-9 - 0.2e-9}]
        lappend lines "meas tran in_$f when v(line_in)=$half rise=1 td=[nanoseconds $t]" \
            "meas tran out_$f when v(line_out)=$half rise=1 td=\$&in_$f"
        lappend names in_$f out_$f
    }
    foreach name $names { lappend lines "echo \"$name = \$&$name\"" }
    list benches/blocks/fine_deskew.sp $folder [list @MEASURES@ [join $lines \n] @TSTOP@ 26n @DIR@ $folder] $names
}

# Code levels of the demux deck: deskew code as Gray coarse selects and a fine thermometer, duty in binary
proc code_sources {deskew duty} {
    set coarse [expr {($deskew >> 3) ^ ($deskew >> 4)}]
    set text "* deskew $deskew, duty $duty\n"
    for {set i 0} {$i < 3} {incr i} {
        append text "vcode_g$i g$i 0 [expr {($coarse >> $i) & 1 ? {{vdd}} : 0}]\n"
    }
    for {set i 1} {$i <= 7} {incr i} {
        append text "vcode_f$i f$i 0 [expr {$i <= ($deskew & 7) ? {{vdd}} : 0}]\n"
    }
    for {set i 0} {$i < 4} {incr i} {
        append text "vcode_d$i d$i 0 [expr {($duty >> $i) & 1 ? {{vdd}} : 0}]\n"
    }
    return $text
}

set saves {qe qo even odd xdemux.odd_late ck4 ck4b rxclk rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7
    xdemux.phase xdemux.phase_n xdemux.even_held xdemux.even_early xdemux.odd_early
    xdemux.group0 xdemux.group1 xdemux.group2 xdemux.group3 xdemux.first0 xdemux.first1 xdemux.first2 xdemux.first3}

proc demux_job {dir vdd deskew duty delay} {
    global start release stop saves
    set folder [file join $dir demux_${deskew}_$duty]
    file mkdir $folder
    write_file [file join $folder codes.spice] [code_sources $deskew $duty]
    bench::python -m measure.clocking standins --vdd $vdd --delay $delay --out [file join $folder standins.spice]
    list benches/blocks/demux.sp $folder [list @SAVES@ [join $saves] @TSTOP@ [nanoseconds $stop] \
        @START@ [nanoseconds $start] @RELEASE@ [nanoseconds $release] \
        @RELEASE_END@ [nanoseconds [expr {$release + 30e-12}]] @DIR@ $folder]
}

# Block decks
set duty [duty_step_job $dir $vdd]
set deskew [deskew_step_job $dir $vdd]
lassign [bench::simulate_all [list [list benches/blocks/slicer_model.sp [file join $dir slicer]] \
    [lrange $duty 0 2] [lrange $deskew 0 2]]] slicer duty_figures deskew_figures
bench::need $slicer {slicer_clk_to_q_ps} slicer_model.sp
bench::need $deskew_figures [lindex $deskew 3] fine_deskew.sp

set skews [duty_skews $duty_figures [lindex $duty 3]]
set figures [bench::figures_of [bench::python -m measure.clocking duty {*}$skews]]
bench::need $figures {duty_step_ps duty_range_below duty_range_above duty_step_min_ps duty_step_max_ps} \
    "measure.clocking duty"
set deskew_step [expr {(([dict get $deskew_figures out_7] - [dict get $deskew_figures in_7]) \
    - ([dict get $deskew_figures out_0] - [dict get $deskew_figures in_0])) * 1e12 / 7}]
set duty_step [dict get $figures duty_step_ps]
puts [format "duty_step_ps = %.3f" $duty_step]
puts [format "deskew_step_ps = %.3f" $deskew_step]
puts [format "duty_step_ratio = %.3f" [expr {$duty_step / $deskew_step}]]
foreach name {duty_range_below duty_range_above duty_step_min_ps duty_step_max_ps} {
    puts "$name = [dict get $figures $name]"
}
puts [format "clock_buffer_mw = %.4f" [expr {-[dict get $duty_figures supply_current] * $vdd * 1e3}]]
puts "slicer_clk_to_q_ps = [dict get $slicer slicer_clk_to_q_ps]"

# Divider and demux, the real deskew line at its end codes and the duty trim at its ends. The stand-ins
# switch one slicer clock-to-q after their clocks, as the slicers do with 50 mV at their inputs.
set delay [expr {[dict get $slicer slicer_clk_to_q_ps] * 1e-12}]
set cases {{0 0} {0 15} {63 0} {63 15}}
set jobs [lmap case $cases { demux_job $dir $vdd {*}$case $delay }]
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
puts "bit_errors = $errors"
puts "bits_checked = $checked"
puts "rxd_setup_ps = [tcl::mathfunc::min {*}$rxd_setup]"
puts "rxd_hold_ps = [tcl::mathfunc::min {*}$rxd_hold]"
puts [format "divider_demux_mw = %.4f" [expr {[tcl::mathop::+ {*}$power] / [llength $power]}]]
