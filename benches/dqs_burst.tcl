#!/usr/bin/env tclsh
# DQS receiver on the long channel's DQS pair, loaded as the strobe line loads it

source [file join [file dirname [info script]] lib.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)]} { bench::fail "$name is not set; run it through signoff" }
}
set dir [file normalize $::env(SIGNOFF_DIR)]
set folder [file join $dir burst]
file mkdir $folder

# burst timing (s)
set period 1e-9
set edge 60e-12
set swing 0.5
set start 2e-9
set preamble 2
set data 8
set idle 12e-9

# One rising edge of dqs_t a period, from the first preamble period to the last data period. dqs_c falls
# half a period after the last falling edge of dqs_t, which ends the postamble.
proc leg_pwl {leg} {
    global period edge swing start preamble data idle
    set periods [expr {$preamble + $data}]
    set points [list 0 0]
    set level 0
    for {set p 0} {$p < $periods} {incr p} {
        foreach {offset high} [list 0 [expr {$leg eq "t"}] 0.5 [expr {$leg ne "t"}]] {
            set at [expr {$start + ($p + $offset) * $period}]
            set value [expr {$high ? $swing : 0}]
            if {$value != $level} {
                lappend points $at $level [expr {$at + $edge}] $value
                set level $value
            }
        }
    }
    set end [expr {$start + $periods * $period}]
    if {$level != 0} { lappend points $end $level [expr {$end + $edge}] 0 }
    lappend points [expr {$end + $idle}] 0
    join [lmap {t v} $points { format "%.6gp %g" [expr {$t * 1e12}] $v }]
}

set periods [expr {$preamble + $data}]
set end [expr {$start + $periods * $period}]
if {[catch {exec tclsh [file join $bench::root channel ladder.tcl] \
        [file join $bench::root channel long.toml] [file join $folder channel.spice]} message]} {
    bench::fail "channel ladder: $message"
}

# six periods from the third data period on, clear of the first pulses of the burst
set map [list @DIR@ $folder @PWL_T@ [leg_pwl t] @PWL_C@ [leg_pwl c] \
    @FROM@ [format %.6ge-9 [expr {($start + ($preamble + 2) * $period) * 1e9}]] @COUNT@ 6 \
    @TSTOP@ [format %.6gn [expr {($end + $idle) * 1e9}]] @IDLE@ [format %.6gn [expr {($end + 2e-9) * 1e9}]] \
    @DATA_FROM@ [format %.6gn [expr {($start + ($preamble + 2) * $period) * 1e9}]] \
    @DATA_TO@ [format %.6gn [expr {($start + $periods * $period) * 1e9}]]]
# 357 MB measured at tt
set figures [lindex [bench::simulate_all [list [list benches/blocks/dqs_burst.sp $folder $map 450]]] 0]
set names {rise_delay_ps fall_delay_ps rail_skew_ps pad_duty_error_ps duty_error_ps diff_rise_delay_ps
    diff_fall_delay_ps diff_duty_error_ps idle_rail_t_v idle_rail_c_v
    idle_pad_mv burst_current_ua idle_current_ua}
bench::need $figures $names dqs_burst.sp
foreach name $names { puts "$name = [dict get $figures $name]" }
bench::usage
