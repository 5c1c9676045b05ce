#!/usr/bin/env tclsh
# Lane bench: block figures at one corner, the model on them, and the transistor lane with the model's codes
#   tclsh benches/lane.tcl model | lane_long | dqs_gap

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] duty.tcl]
source [file join [file dirname [info script]] codes.tcl]

set mode [lindex $argv 0]
if {$mode ni {model lane_long dqs_gap}} {
    bench::fail "usage: lane.tcl model|lane_long|dqs_gap"
}
# The lane bench leads to the lane decks, the longest path of a sign-off run, so its block decks go four
# at a time and ahead of other benches' decks
if {$mode eq "lane_long"} {
    set bench::niceness 0
    set bench::deck_limit 4
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists ::env($name)]} { bench::fail "$name is not set; run it through signoff" }
}
set dir [file normalize $::env(SIGNOFF_DIR)]
set vdd $::env(SIGNOFF_VDD)
set corner $::env(SIGNOFF_CORNER)
set ui 500e-12
# First data bit, after an idle strobe and two periods of toggling preamble. div_rst falls after the
# earlier postamble's level has reached both slicer clocks (4.8 ns at ss with the trained codes) and
# before the first preamble edge, sent at 5 ns, reaches the shared strobe (2.7 ns at tt and 3.2 ns at ss
# from the DRAM at strobe 50).
set t0 7e-9
set release 6e-9

# Peak memory of each deck in MiB, as the benches print it, measured at tt and rounded up (lane bench of
# e93838b, sign-off run of cbfc3c6), but the receiver deck's, which is its 425 MiB at ff, 1.71 V and 105 C
# (make crossed at 131dce0) rounded up. Six lane decks of 3100 fit the pool of 19000 side by side.
proc deck_mb {kind} {
    dict get {lane 3100 lane_start 3100 dqs_path 2500 fine_line 1600 receiver 430 preamp 420 pad 900
        slicer 210 duty 160 noise 200} $kind
}

# a deck job {template folder tokens ...} with its memory for the pool
proc sized {job kind} {
    list {*}[lrange $job 0 2] [deck_mb $kind]
}

# Block benches of the model, all at once
proc block_figures {dir vdd} {
    set strobe [dqs_path_job $dir $vdd]
    set fine [fine_steps_job $dir $vdd strobe]
    set skew [fine_steps_job $dir $vdd deskew]
    set duty [duty_step_job $dir $vdd]
    # longest decks first, two at a time
    set jobs [list [sized $strobe dqs_path] [sized $fine fine_line] [sized $skew fine_line] \
        [list benches/blocks/receiver.sp [file join $dir receiver] {} [deck_mb receiver]] \
        [list benches/blocks/preamp.sp [file join $dir preamp] {} [deck_mb preamp]] \
        [list benches/blocks/pad.sp [file join $dir pad] {} [deck_mb pad]] \
        [list benches/blocks/slicer_model.sp [file join $dir slicer] {} [deck_mb slicer]] [sized $duty duty] \
        [list benches/blocks/noise.sp [file join $dir noise] {} [deck_mb noise]]]
    lassign [bench::simulate_all $jobs] path fine_figures skew_figures receiver preamp pad slicer duty_figures noise
    bench::need $pad {termination_ohm pad_capacitance_ff} pad.sp
    bench::need $receiver {dqs_offset_mv dqs_trim_step_mv dqs_hysteresis_mv} receiver.sp
    # the DQ preamplifier's figures come from its own deck with the slicers clocked
    bench::need $preamp {preamp_delay_ps dq_delay_ps preamp_kickback_long_mv} preamp.sp
    foreach file {preamp_long_steps.txt preamp_short_steps.txt} {
        if {![file exists [file join $dir preamp $file]] || ![file size [file join $dir preamp $file]]} {
            bench::fail "preamp.sp wrote no $file"
        }
    }
    bench::need $slicer {slicer_offset_mv slicer_trim_step_mv slicer_aperture_ps} slicer_model.sp
    bench::need $noise {slicer_noise_mv dqs_noise_mv} noise.sp
    set tables [dqs_path_tables $path [lindex $strobe 3]]
    dict set tables fine [fine_table $fine_figures [lindex $fine 3] fine_strobe.sp]
    dict set tables deskew_fine [fine_table $skew_figures [lindex $skew 3] fine_deskew.sp]
    set skews [duty_skews $duty_figures [lindex $duty 3]]
    dict set figures duty_step_ps [expr {([lindex $skews 15] - [lindex $skews 0]) / 15.0}]
    return [list [dict merge $pad $receiver $preamp $slicer $noise $figures] $tables]
}

# DQS path at strobe code 0 and deskew 32: the DRAM model's burst through the long channel's DQS pair, the
# pads, the receiver, both lines and the clock buffer, with the slicers as loads and no DQ path. Every
# unit of the strobe line runs, so that every tap is timed. One settled rising and one falling pad
# crossing are followed along the path, each node's edge the first after the node before it, which holds
# while every step is shorter than a strobe period.
proc true_tap {line k} {
    # tap_t of tap k is the input inverted k+1 times, so the in-phase tap alternates between rails
    return "$line.[expr {$k % 2 ? {tap_t} : {tap_c}}]$k"
}

proc pwl {points} {
    join [lmap {t v} $points { format "%.5gp %g" [expr {$t * 1e12}] $v }]
}

# every measure is echoed as a figure, and the names come back for the check that all were printed
proc echo_measures {lines} {
    set names {}
    foreach line $lines {
        if {[regexp {^meas tran (\S+)} $line -> name]} {
            lappend lines "echo \"$name = \$&$name\""
            lappend names $name
        }
    }
    return [list $lines $names]
}

proc channel_ladder {channel path} {
    if {[catch {exec tclsh [file join $bench::root channel ladder.tcl] \
            [file join $bench::root channel $channel.toml] $path} message]} {
        bench::fail "channel ladder: $message"
    }
}

proc dqs_path_job {dir vdd} {
    global ui
    set half [expr {$vdd / 2}]
    set t0 4e-9
    set bits 16
    set folder [file join $dir dqs_path]
    file mkdir $folder
    bench::python -m measure.stimulus --bits $bits --t0 $t0 --ui $ui --out [file join $folder stimulus.spice]
    channel_ladder long [file join $folder channel.spice]
    write_file [file join $folder codes.spice] [code_sources [code_ports [dict create strobe 0 deskew 32 \
        duty 8 trim_even 16 trim_odd 16 trim_dqs 16 vref 32]]]

    # The sources overdrive the line's enable decoder, which holds the units past the first four at code 0
    set run_all "* every unit of the strobe line runs\n"
    foreach group {2 6 10 14 18 22 26 30} {
        append run_all "vrun$group xstrobe.coarse_ge$group 0 {vdd}\n"
    }

    # the fourth data period's edges, well after the preamble
    set lines {}
    set saves {}
    foreach {edge output start} [list rise even [expr {$t0 + 8 * $ui}] fall odd [expr {$t0 + 9 * $ui}]] {
        lappend lines "meas tran pad_$edge when pad=0 $edge=1 td=[format %.5gn [expr {$start * 1e9}]]"
        # the line's output can cross ahead of tap 0 at code 0, so it is timed from the receiver
        set path [list pad strobe_t strobe_t $edge shared shared $edge $output $output rise]
        set taps [list strobe_t tap_0 [true_tap xstrobe 0] $edge]
        for {set k 1} {$k < 32} {incr k} { lappend taps tap_$k [true_tap xstrobe $k] $edge }
        set skew [list shared]
        for {set k 0} {$k < 8} {incr k} { lappend skew skew_$k [true_tap xdeskew $k] $edge }
        foreach chain [list $path $taps $skew] {
            set after [lindex $chain 0]_$edge
            foreach {name node direction} [lrange $chain 1 end] {
                lappend lines "meas tran ${name}_$edge when v($node)=$half $direction=1 td=\$&$after"
                lappend saves $node
                set after ${name}_$edge
            }
        }
    }
    lassign [echo_measures $lines] lines names
    set stop [expr {$t0 + ($bits + 4) * $ui}]
    set solver [expr {$::corner eq "tt" ? "klu" : "sparse"}]
    return [list benches/blocks/dqs_path.sp $folder \
        [list @MEASURES@ [join $lines \n] @SAVES@ [join [lsort -unique $saves]] @RUN_ALL@ $run_all \
             @SOLVER@ $solver @TSTOP@ [format %.4gn [expr {$stop * 1e9}]] @DIR@ $folder \
             @CHANNEL@ long @ODT@ {{vdd}} @WRITE@ "" @RELEASE@ 2n @RELEASE_END@ 2.03n] $names]
}

# Two bursts at the shortest gap on the short channel, termination off: every strobe edge sent must reach
# the slicer clocks and the divider once, and the idle gap must add none. Each burst sends two preamble
# and four data periods. The path at code 0 holds more than two strobe periods (2.6 ns from the pad to
# the even clock at tt), so the earlier postamble's falling edge at 0.5 ns reaches the clocks after 3 ns.
# The first preamble therefore starts at 6 ns, the divider is released at 5 ns and edges are counted from
# 6 ns.
proc dqs_gap_job {dir vdd} {
    global ui
    set t0 8e-9
    set bits 8
    set gap 2
    set folder [file join $dir dqs_gap]
    file mkdir $folder
    bench::python -m measure.stimulus --bits $bits --bursts 2 --gap $gap --t0 $t0 --ui $ui \
        --out [file join $folder stimulus.spice]
    channel_ladder short [file join $folder channel.spice]
    write_file [file join $folder codes.spice] [code_sources [code_ports [dict create strobe 0 deskew 32 \
        duty 8 trim_even 16 trim_odd 16 trim_dqs 16 vref 32]]]
    set stop [expr {$t0 + 2 * ($bits + 1 + $gap + 4) * $ui + 2e-9}]
    set write "set wr_singlescale\nset wr_vecnames\nwrdata [file join $folder waves.txt] even odd xdivider.half"
    set solver [expr {$::corner eq "tt" ? "klu" : "sparse"}]
    set sent [expr {2 * (2 + $bits / 2)}]
    return [list benches/blocks/dqs_path.sp $folder \
        [list @MEASURES@ "" @SAVES@ xdivider.half @RUN_ALL@ "" @SOLVER@ $solver \
             @TSTOP@ [format %.4gn [expr {$stop * 1e9}]] @DIR@ $folder @CHANNEL@ short @ODT@ 0 @WRITE@ $write \
             @RELEASE@ 5n @RELEASE_END@ 5.03n] \
        [list --start [expr {$t0 - 4 * $ui}] even=$sent odd=$sent xdivider.half=[expr {$sent / 2}]]]
}

# Fine steps of one line alone, loaded by its next stage: every step is held for three strobe cycles
# and the third is timed. The code reaches the line's latches in the low phase before each step.
# The output edge is found by its count, because the strobe line holds a whole period at tt and more at ss.
proc fine_steps_job {dir vdd line} {
    set half [expr {$vdd / 2}]
    set start 1e-9
    set text "* fine code of the $line line, one more thermometer line every three cycles\n"
    for {set i 1} {$i <= 7} {incr i} {
        set change [expr {$start + (3 * $i - 1) * 1e-9 + 0.75e-9}]
        append text "vcode_f$i f$i 0 pwl([pwl [list 0 0 $change 0 [expr {$change + 30e-12}] $vdd]])\n"
    }
    file mkdir [file join $dir fine_$line]
    write_file [file join $dir fine_$line codes.spice] $text

    set lines {}
    for {set f 0} {$f < 8} {incr f} {
        set t [expr {$start + (3 * $f + 2) * 1e-9 - 0.2e-9}]
        lappend lines "meas tran in_$f when v(line_in)=$half rise=1 td=[format %.5gn [expr {$t * 1e9}]]" \
            "meas tran out_$f when v(line_out)=$half rise=[expr {3 * $f + 3}]"
    }
    lassign [echo_measures $lines] lines names
    set stop [expr {$start + 25e-9}]
    return [list benches/blocks/fine_$line.sp [file join $dir fine_$line] \
        [list @MEASURES@ [join $lines \n] @TSTOP@ [format %.4gn [expr {$stop * 1e9}]] \
             @DIR@ [file join $dir fine_$line]] $names]
}

proc fine_table {figures names where} {
    bench::need $figures $names $where
    set delays [lmap f {0 1 2 3 4 5 6 7} {
        expr {([dict get $figures out_$f] - [dict get $figures in_$f]) * 1e12}
    }]
    lmap delay $delays { expr {$delay - [lindex $delays 0]} }
}

proc dqs_path_tables {figures names} {
    bench::need $figures $names dqs_path.sp
    set tables [dict create]
    foreach {edge output} {rise even fall odd} {
        set base [expr {([dict get $figures ${output}_$edge] - [dict get $figures pad_$edge]) * 1e12}]
        set origin [dict get $figures tap_0_$edge]
        set coarse {}
        for {set k 0} {$k < 32} {incr k} {
            lappend coarse [expr {$base + ([dict get $figures tap_${k}_$edge] - $origin) * 1e12}]
        }
        set middle [dict get $figures skew_4_$edge]
        set skew {}
        for {set k 0} {$k < 8} {incr k} {
            lappend skew [expr {([dict get $figures skew_${k}_$edge] - $middle) * 1e12}]
        }
        dict set tables ${output}_coarse $coarse
        dict set tables ${output}_deskew_coarse $skew
    }
    return $tables
}

proc rounded {values} {
    lmap value $values { format %.2f $value }
}

proc write_params {dir figures tables vdd corner} {
    set text "# block figures at corner $corner, written by benches/lane.tcl\n"
    append text "corner = \"$corner\"\nvdd = $vdd\n"
    append text "termination_ohm = [dict get $figures termination_ohm]\n"
    append text "pad_capacitance_ff = [dict get $figures pad_capacitance_ff]\n"
    append text "\n\[preamp\]\nlong_file = \"preamp/preamp_long_steps.txt\"\nshort_file = \"preamp/preamp_short_steps.txt\"\n"
    append text "delay_ps = [dict get $figures preamp_delay_ps]\n"
    append text "\n\[slicer\]\neven_offset_mv = [dict get $figures slicer_offset_mv]\n"
    append text "odd_offset_mv = [dict get $figures slicer_offset_mv]\n"
    append text "trim_step_mv = [dict get $figures slicer_trim_step_mv]\n"
    append text "aperture_ps = [dict get $figures slicer_aperture_ps]\n"
    append text "slicer_noise_mv = [dict get $figures slicer_noise_mv]\n"
    append text "\n\[dqs_receiver\]\noffset_mv = [dict get $figures dqs_offset_mv]\n"
    append text "trim_step_mv = [dict get $figures dqs_trim_step_mv]\n"
    append text "dqs_noise_mv = [dict get $figures dqs_noise_mv]\n"
    # A code's delay is its coarse tap plus its interpolator step, per edge
    append text "\n\[strobe\]\n"
    foreach edge {even odd} {
        set delays [lmap coarse [dict get $tables ${edge}_coarse] {
            lmap fine [dict get $tables fine] { expr {$coarse + $fine} } }]
        append text "${edge}_ps = [bench::toml_value [rounded [concat {*}$delays]]]\n"
    }
    append text "\n\[deskew\]\n"
    foreach edge {even odd} {
        set delays [lmap coarse [dict get $tables ${edge}_deskew_coarse] {
            lmap fine [dict get $tables deskew_fine] { expr {$coarse + $fine} } }]
        append text "${edge}_ps = [bench::toml_value [rounded [concat {*}$delays]]]\n"
    }

    # a higher duty code delays the odd clock by one step
    append text "\n\[duty\]\nstep_ps = [format %.3f [dict get $figures duty_step_ps]]\n"
    # The pad is sampled this long before the slicer's clock edge, found with the slicers clocked
    append text "\n\[dq\]\ndelay_ps = [dict get $figures dq_delay_ps]\n"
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

# Two bursts at the shortest gap, run outside sign-off (make dqs_gap), because its deck cost the model
# bench 10 to 22 CPU minutes and 2.5 GB a corner
if {$mode eq "dqs_gap"} {
    set gap [dqs_gap_job $dir $vdd]
    bench::simulate_all [list [sized $gap dqs_path]]
    set counts [bench::figures_of [bench::python -m measure.pulses [file join $dir dqs_gap waves.txt] \
        {*}[lindex $gap 3] --vdd $vdd]]
    bench::need $counts {even_pulses odd_pulses xdivider_half_pulses pulses_wrong} measure.pulses
    dict for {name value} $counts { puts "dqs_gap_$name = $value" }
    bench::usage
    exit 0
}

# Model mode. Every bench runs its own block decks, because benches share no results.
lassign [block_figures $dir $vdd] figures tables
write_params $dir $figures $tables $vdd $corner
# The lane needs only the long channel's codes
set channels [expr {$mode eq "model" ? {long short} : {long}}]
set output [bench::python -m model [file join $dir params.toml] \
    --channel [expr {[llength $channels] > 1 ? "both" : $channels}] --out [file join $dir model]]
puts $output
set model [bench::figures_of $output]
bench::need $model [lmap channel $channels { format eye_width_%s_ui $channel }] "the model"
foreach name {termination_ohm pad_capacitance_ff preamp_delay_ps slicer_trim_step_mv dqs_trim_step_mv
        dqs_hysteresis_mv} {
    puts "$name = [dict get $figures $name]"
}
puts [format "strobe_unit_ps = %.2f" [expr {([lindex [dict get $tables even_coarse] 31] \
    - [lindex [dict get $tables even_coarse] 0]) / 31.0}]]

# The logic trains on the model's case files of this corner, and its codes are held to the model's.
# The channels run side by side.
set runs {}
foreach channel $channels {
    set case [file join $dir model case_$channel.txt]
    if {![file readable $case]} { bench::fail "the model wrote no [file tail $case]" }
    dict set runs $channel [open "|tclsh [file join $bench::root benches logic run_case.tcl] $case \
        [file join $dir logic_$channel.toml] 2>@1"]
}
set mismatches 0
foreach channel $channels {
    set pipe [dict get $runs $channel]
    set output [read $pipe]
    if {[catch {close $pipe} message]} { bench::fail "logic on the $channel case: $output $message" }
    set found [bench::figures_of $output]
    bench::need $found {code_mismatches} "the logic on the $channel case"
    puts "code_mismatches_$channel = [dict get $found code_mismatches]"
    incr mismatches [dict get $found code_mismatches]
}
puts "code_mismatches = $mismatches"
if {$mode eq "model"} {
    bench::usage
    exit 0
}

# Transistor lane on the long channel with the codes that the logic found, two runs side by side. The
# second run has DQS one bit later, so every bit goes to the other slicer: the two runs compare every
# PRBS7 position on both slicers. Each deck takes a whole-lane slot of the machine.
set codes [bench::read_toml [file join $dir logic_long.toml]]
foreach flag {timing_error timeout} {
    if {[dict get $codes $flag] != 0} { bench::fail "the logic ended training with $flag" }
}
puts "strobe_code = [dict get $codes strobe]"
puts "deskew_code = [dict get $codes deskew]"
puts "duty_code = [dict get $codes duty]"
puts "vref_code = [dict get $codes vref]"

# the same codes in the model's layout, for the model's eye on the bits of each run
set text "# codes trained by the logic on the long channel, lane bit 0\n\[long\]\n"
foreach name {strobe vref trim_dqs} { append text "$name = [dict get $codes $name]\n" }
foreach name {duty trim_even trim_odd} { append text "$name = \[[dict get $codes $name]\]\n" }
write_file [file join $dir logic_codes.toml] $text
set runs {{0 0} {0 1}}
# DQ idles low between bursts, and its own channel leaves a random stream's mean about 15 mV low at the pad
# 4 ns into a burst and under 4 mV after 20 ns, so the first 32 bits are not compared. Eight strobe periods
# after the last compared bit let the demux hand over its last word, and half a period of postamble ends
# the burst.
set settle_bits 32
set compared 127
set bits [expr {$settle_bits + $compared + 16}]
set settle [expr {$t0 + $settle_bits * $ui}]
set data_end [expr {$t0 + $bits * $ui}]
# The strobe path holds about 4.4 ns from the driver to the even clock at ss, so the run goes on until the
# postamble has reached the clocks and every pulse sent is counted
set stop [expr {$data_end + $ui + 5e-9}]

set jobs {}
set start_jobs {}
foreach run $runs {
    lassign $run start phase
    set lane [file join $dir lane_${start}_$phase]
    file mkdir $lane
    bench::python -m measure.stimulus --bits $bits --start $start --strobe-phase $phase --ui $ui --t0 $t0 \
        --out [file join $lane stimulus.spice]
    channel_ladder long [file join $lane channel.spice]
    write_file [file join $lane codes.spice] [code_sources [code_ports $codes]]
    set blocks [join [list ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" \
        {*}[lmap part {strobe_delay deskew_delay divider demux} {
            format ".include %s" [file join $bench::root hier $part.spice]}]] \n]
    set tokens [list @BLOCKS@ $blocks @CHANNEL@ long @TSTOP@ [format %.4gn [expr {$stop * 1e9}]] @DIR@ $lane \
        @RELEASE@ [format %.4gn [expr {$release * 1e9}]] \
        @RELEASE_END@ [format %.4gn [expr {($release + 30e-12) * 1e9}]]]
    # KLU's gmin stepping settles the lane in a false operating point at ss (vref 0.64 V, 77 mA drawn)
    # and loses it at ff, so there SPARSE finds it first and the KLU run starts from its node voltages.
    # At tt that start lost the time step at 7.5 ns in a deck with the supply split by block group, and
    # nodesets from SPARSE lost it at a pad diode in the first step, where KLU's own operating point runs
    # whole. Both runs hold the same levels at time zero, so one operating point serves them.
    if {$corner eq "tt"} {
        lappend tokens @SOLVER@ klu @INITIAL@ "" @UIC@ ""
    } else {
        set point [file join $dir operating_point]
        if {![llength $start_jobs]} {
            lappend start_jobs [list benches/blocks/lane.sp $point [concat $tokens [list @SOLVER@ sparse \
                @INITIAL@ "" @UIC@ "" @OPERATING_POINT@ "op\nwrnodev [file join $point op.ic]\nquit"]] \
                [deck_mb lane_start]]
        }
        lappend tokens @SOLVER@ klu @INITIAL@ ".include [file join $point op.ic]" @UIC@ uic
    }
    lappend jobs [list benches/blocks/lane.sp $lane [concat $tokens [list @OPERATING_POINT@ ""]] [deck_mb lane]]
}
bench::simulate_all $start_jobs
bench::simulate_all $jobs

# Both runs are compared over the same sent bits, from the later of their first aligned words
set offsets {}
foreach run $runs {
    set lane [file join $dir lane_[join $run _]]
    set aligned [bench::figures_of [bench::python -m measure.lane [file join $lane waves.txt] \
        [file join $lane stimulus.spice.bits] --settle $settle --vdd $vdd --t0 $t0]]
    bench::need $aligned {bit_offset} "measure.lane"
    lappend offsets [dict get $aligned bit_offset]
}
set first_bit [tcl::mathfunc::max {*}$offsets]

set errors 0
set checked 0
set energy {}
set worst ""
set duty ""
set covered {}
set latencies {}
foreach run $runs {
    lassign $run start phase
    set name ${start}_$phase
    set lane [file join $dir lane_$name]
    set measured [bench::figures_of [bench::python -m measure.lane [file join $lane waves.txt] \
        [file join $lane stimulus.spice.bits] --settle $settle --stop $data_end --vdd $vdd --t0 $t0 \
        --bits $compared --first-bit $first_bit --clocks xlane.even,xlane.odd --preamble 2 \
        --strobe-phase $phase]]
    bench::need $measured {bit_errors bits_checked first_bit latency_ui rxd_setup_ps rxd_hold_ps \
        energy_pj_per_bit eye_width_ps duty_error_ps strobe_pulses_lost first_data_clock_ps} "measure.lane"
    set pattern [bench::figures_of [bench::python -m model.pattern [file join $dir params.toml] \
        --channel long --bits [file join $lane stimulus.spice.bits] \
        --codes [file join $dir logic_codes.toml] --ui $ui --t0 $t0 --t-start $settle \
        --t-stop $data_end --out [file join $dir pattern_$name]]]
    bench::need $pattern {model_eye_width_ps} "model.pattern"
    set width [dict get $measured eye_width_ps]
    set estimate [dict get $pattern model_eye_width_ps]
    if {$width <= 0} { bench::fail "transistor eye is closed at the slicer input (run $name)" }
    set error [expr {100.0 * abs($estimate - $width) / $width}]
    puts "run_${name}_bit_errors = [dict get $measured bit_errors]"
    foreach figure {latency_ui rxd_setup_ps rxd_hold_ps duty_error_ps strobe_pulses_lost first_data_clock_ps} {
        puts "run_${name}_$figure = [dict get $measured $figure]"
    }
    puts "run_${name}_eye_width_ps = $width"
    puts "run_${name}_model_eye_width_ps = $estimate"
    incr errors [dict get $measured bit_errors]
    incr checked [dict get $measured bits_checked]
    lappend energy [dict get $measured energy_pj_per_bit]
    lappend latencies [dict get $measured latency_ui]
    lappend covered "$start:$phase:[dict get $measured first_bit]:[dict get $measured bits_checked]"
    if {$worst eq "" || $error > [lindex $worst 0]} { set worst [list $error $width $estimate] }
    set skew [dict get $measured duty_error_ps]
    if {$duty eq "" || abs($skew) > abs($duty)} { set duty $skew }
}

# Both runs must deliver a bit equally late, or one of them found its words at a slipped offset
set spread [expr {abs([lindex $latencies 0] - [lindex $latencies 1])}]
if {$spread > 0.5} { bench::fail "the two lane runs differ in latency by $spread UI" }
set coverage [bench::figures_of [bench::python -m measure.coverage {*}$covered]]
bench::need $coverage {pairs_covered} "measure.coverage"

lassign $worst error width estimate
puts "bit_errors = $errors"
puts "bits_checked = $checked"
puts "pairs_covered = [dict get $coverage pairs_covered]"
puts [format "energy_pj_per_bit = %.4f" [expr {[tcl::mathop::+ {*}$energy] / [llength $energy]}]]
puts "eye_width_ps = $width"
puts "model_eye_width_ps = $estimate"
puts [format "eye_width_error_pct = %.2f" $error]
puts "duty_error_ps = $duty"
bench::usage
