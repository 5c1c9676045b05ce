# Duty trim deck, shared by the lane and clocking benches

# The code steps every two strobe cycles, and the second cycle of each code is timed: the odd clock's
# rise against the half period after the even clock's rise.
proc duty_step_job {dir vdd} {
    set half [expr {$vdd / 2}]
    set folder [file join $dir duty_step]
    file mkdir $folder
    set text "* duty code, 0 to 15, two strobe cycles each\n"
    for {set bit 0} {$bit < 4} {incr bit} {
        set points [list 0 0]
        set level 0
        for {set code 1} {$code < 16} {incr code} {
            set next [expr {($code >> $bit) & 1 ? $vdd : 0}]
            if {$next == $level} continue
            set change [expr {0.8e-9 + 2e-9 * $code}]
            lappend points $change $level [expr {$change + 20e-12}] $next
            set level $next
        }
        set corners [join [lmap {t v} $points { format "%.5gp %g" [expr {$t * 1e12}] $v }]]
        append text "vcode_d$bit d$bit 0 pwl($corners)\n"
    }
    set fh [open [file join $folder codes.spice] w]
    puts -nonewline $fh $text
    close $fh

    set lines {}
    set names {}
    for {set code 0} {$code < 16} {incr code} {
        set search [expr {1.9e-9 + 2e-9 * $code}]
        lappend lines "meas tran even_$code when v(even)=$half rise=1 td=[format %.5gn [expr {$search * 1e9}]]" \
            "meas tran odd_$code when v(odd)=$half rise=1 td=\$&even_$code"
        lappend names even_$code odd_$code
    }
    lappend lines "meas tran supply_current avg i(vclock_supply) from=2n to=32n"
    lappend names supply_current
    foreach name $names { lappend lines "echo \"$name = \$&$name\"" }
    return [list benches/blocks/duty_step.sp $folder \
        [list @MEASURES@ [join $lines \n] @TSTOP@ 33.5n @DIR@ $folder] $names]
}

# Odd clock delay against the even clock's half period, ps, at codes 0 to 15
proc duty_skews {figures names} {
    bench::need $figures $names duty_step.sp
    lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        expr {([dict get $figures odd_$code] - [dict get $figures even_$code] - 500e-12) * 1e12}
    }
}
