#!/usr/bin/env tclsh
# Channel bench, run from the project root: tclsh benches/channel.tcl

set root [pwd]
source [file join $root channel ladder.tcl]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build channel]
}
file mkdir $work

# Driver pulse, shared by the deck and the FFT
set amplitude 0.5
set start 100e-12
set edge 60e-12
set width 500e-12
set stop 8e-9
set step 5e-12
set source_ohm 40

proc run {log args} {
    set failed [catch {exec {*}$args 2>@1} output]
    if {$log ne ""} {
        set channel [open $log w]
        puts $channel $output
        close $channel
    }
    if {$failed} {
        puts stderr "channel bench: [lindex $args 0] failed\n$output"
        exit 1
    }
    return $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
        puts stderr "channel bench: no $name in\n$output"
        exit 1
    }
    return $value
}

# The victim is driven and both aggressors held low through the driver's 40 ohm, DQS is driven
# complementary, and every pad carries the reference load
proc write_deck {deck ladders name params waveforms} {
    global amplitude start edge width stop step source_ohm
    set pad_f [expr {[dict get $params reference_load pad_capacitance_ff] * 1e-15}]
    set termination 0
    if {[dict exists $params reference_load termination_ohm]} {
        set termination [dict get $params reference_load termination_ohm]
    }
    set flat [expr {$width - $edge}]
    set pulse "$start $edge $edge $flat 1"

    set out [open $deck w]
    puts $out "* channel $name pulse responses"
    puts $out ".include $ladders"
    puts $out "Vdq drive_v 0 dc 0 ac 1 pulse(0 $amplitude $pulse)"
    puts $out "Vdqs_t drive_t 0 pulse(0 $amplitude $pulse)"
    puts $out "Vdqs_c drive_c 0 pulse($amplitude 0 $pulse)"
    puts $out "Rsource_v drive_v near_v $source_ohm"
    puts $out "Rsource_a1 near_a1 0 $source_ohm"
    puts $out "Rsource_a2 near_a2 0 $source_ohm"
    puts $out "Rsource_t drive_t near_t $source_ohm"
    puts $out "Rsource_c drive_c near_c $source_ohm"
    puts $out "Xdq near_a1 near_v near_a2 far_a1 far_v far_a2 0 channel_dq_$name"
    puts $out "Xdqs near_t near_c far_t far_c 0 channel_dqs_$name"
    foreach pad {a1 v a2 t c} {
        puts $out "Cpad_$pad far_$pad 0 $pad_f"
        if {$termination > 0} {
            puts $out "Rterm_$pad far_$pad 0 $termination"
        }
    }
    puts $out ".options klu"
    puts $out ".control"
    puts $out "set num_threads=1"
    puts $out "tran $step $stop 0 $step"
    puts $out "wrdata $waveforms v(far_v) v(far_a1) v(far_a2) v(near_a1) v(near_a2) v(far_t)-v(far_c)"
    puts $out "ac lin 3 1 1e9"
    puts $out "let ladder_loss_db = -20 * log10(mag(v(far_v)\[2\]) / mag(v(far_v)\[0\]))"
    puts $out "print ladder_loss_db"
    puts $out ".endc"
    puts $out ".end"
    close $out
}

set worst 0
foreach name {short long} {
    set loss($name) [figure [run "" python3 -m model.channel loss $name] ${name}_loss_db]

    set ladders [file join $work channel_$name.spice]
    set deck [file join $work channel_$name.sp]
    set waveforms [file join $work pulses_$name.txt]
    file delete -force $waveforms
    set params [write_ladders [file join $root channel $name.toml] $ladders]
    write_deck $deck $ladders $name $params $waveforms

    set log [run [file join $work channel_$name.log] ngspice -b $deck]
    set message "no waveform file"
    if {[regexp -nocase -line {^\s*error\M.*$} $log message] || ![file exists $waveforms]} {
        puts stderr "channel bench: ngspice run of $deck failed: $message"
        exit 1
    }

    set ladder_loss($name) [figure $log ladder_loss_db]

    set comparison [run "" python3 -m model.channel compare $name $waveforms --amplitude $amplitude \
        --start $start --edge $edge --width $width --stop $stop]
    puts $comparison
    set error [figure $comparison ${name}_pulse_error_pct]
    if {$error > $worst} {
        set worst $error
    }
}

puts "short_ladder_loss_db = $ladder_loss(short)"
puts "long_ladder_loss_db = $ladder_loss(long)"
puts "short_loss_db = $loss(short)"
puts "long_loss_db = $loss(long)"
puts "pulse_error_pct = $worst"
