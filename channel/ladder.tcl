#!/usr/bin/env tclsh
# usage: tclsh channel/ladder.tcl channel/NAME.toml OUTFILE

set segments {package_tx board package_rx}
set segment_keys {
    length_mm sections
    l_self_nh_per_mm l_mutual_nh_per_mm l_second_nh_per_mm
    c_self_pf_per_mm c_mutual_pf_per_mm c_second_pf_per_mm
    rdc_ohm_per_mm rs_ohm_per_mm tan_delta
}

# Share of each section's L and C that stays lumped. The rest goes to the T lines as bulk delay, and the
# lumped share must be large enough to hold the mutual inductance and the coupling capacitors.
set lumped_share 0.3

# Branch bands (Hz)
set skin_low 1e6
set skin_high 1e11
set skin_stages 9
set dielectric_low 1e8
set dielectric_high 3e10
set dielectric_stages 6

# A causal G(f) rising with f makes C fall by about 3 % a decade at tan_delta 0.02, while the model
# keeps C flat. C is therefore made exact at 0.5 GHz, near the centre of a bit's energy, which gives
# the smallest pulse error.
set dielectric_reference 5e8

set pi [expr {acos(-1)}]

proc fail {message} {
    puts stderr "ladder.tcl: $message"
    exit 1
}

# Parameter file
proc read_params {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set params [dict create]
    set section ""
    set number 0
    foreach line [split [read $channel] "\n"] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[regexp {^\[([A-Za-z0-9_]+)\]$} $line -> section]} continue
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?)$} $line -> key value]} {
            fail "$path line $number: expected key = number, found \"$line\""
        }
        dict set params $section $key $value
    }
    close $channel
    return $params
}

proc check_params {params path} {
    foreach segment $::segments {
        foreach key $::segment_keys {
            if {![dict exists $params $segment $key]} {
                fail "$path: \[$segment\] $key missing"
            }
            if {[dict get $params $segment $key] < 0} {
                fail "$path: \[$segment\] $key is negative"
            }
        }
        foreach key {length_mm sections l_self_nh_per_mm c_self_pf_per_mm} {
            if {[dict get $params $segment $key] <= 0} {
                fail "$path: \[$segment\] $key must be positive"
            }
        }
    }
}

# Branch sets
# A geometric chain of R || L stages, each R growing as the square root of its corner, gives
# Z = Rs sqrt(f) (1 + j) between its end stages (pi / sqrt(2) is the integral over one stage). The
# stages below skin_low are folded into one extra branch and those above skin_high into a series
# inductance. Without them the chain droops by several percent at both ends of the band.
proc skin_branches {rs_total} {
    set ratio [expr {pow($::skin_high / $::skin_low, 1.0 / ($::skin_stages - 1))}]
    set scale [expr {$rs_total * log($ratio) / ($::pi / sqrt(2) * sqrt(2 * $::pi))}]
    set q [expr {1.0 / sqrt($ratio)}]
    set branches {}
    for {set k 0} {$k < $::skin_stages} {incr k} {
        set omega [expr {2 * $::pi * $::skin_low * pow($ratio, $k)}]
        lappend branches [list [expr {$scale * sqrt($omega)}] [expr {$scale / sqrt($omega)}]]
    }
    set omega_low [expr {2 * $::pi * $::skin_low}]
    set r_tail [expr {$scale * sqrt($omega_low) * $q / (1 - $q)}]
    lappend branches [list $r_tail [expr {$r_tail * $ratio / $omega_low}]]
    set omega_high [expr {2 * $::pi * $::skin_high * $ratio}]
    set l_tail [expr {$scale / sqrt($omega_high) / (1 - $q)}]
    return [list $branches $l_tail]
}

# Series R-C branches with 1/R proportional to their corner give G = w C tan_delta. Each adds its C
# below its corner, so the main capacitor gives up what the branches hold at dielectric_reference.
proc dielectric_branches {capacitance tan_delta} {
    set ratio [expr {pow($::dielectric_high / $::dielectric_low, 1.0 / ($::dielectric_stages - 1))}]
    set c_branch [expr {$tan_delta * $capacitance * 2 * log($ratio) / $::pi}]
    set branches {}
    set held 0.0
    for {set k 0} {$k < $::dielectric_stages} {incr k} {
        set corner [expr {$::dielectric_low * pow($ratio, $k)}]
        if {$c_branch > 0} {
            lappend branches [list [expr {1.0 / (2 * $::pi * $corner * $c_branch)}] $c_branch]
        }
        set held [expr {$held + $c_branch / (1 + pow($::dielectric_reference / $corner, 2))}]
    }
    return [list $branches $held]
}

proc number {value} {
    return [format %.6g $value]
}

# Coupled group
# Each section is the lumped part (Rdc, skin chain, coupled inductors, capacitors and dielectric
# branches) between two uncoupled lossless T lines per conductor that carry the rest of the delay.
# The lumped part sits in the middle of its section to keep the phase error second order. With it at
# the end of each section the short channel, whose open end makes it sensitive to phase, came out
# about 0.15 dB lossier at 1 GHz than the model.
proc write_group {out params subckt conductors} {
    set n [llength $conductors]
    set ports {}
    foreach side {near far} {
        foreach conductor $conductors {
            lappend ports ${side}_$conductor
        }
    }
    puts $out ".subckt $subckt $ports vss"

    set previous ""
    foreach segment $::segments {
        set data [dict get $params $segment]
        set sections [expr {int([dict get $data sections])}]
        set delta [expr {[dict get $data length_mm] / double($sections)}]
        set l_self [expr {[dict get $data l_self_nh_per_mm] * 1e-9 * $delta}]
        set c_self [expr {[dict get $data c_self_pf_per_mm] * 1e-12 * $delta}]
        set l_mutual [list 0 [expr {[dict get $data l_mutual_nh_per_mm] * 1e-9 * $delta}] \
            [expr {[dict get $data l_second_nh_per_mm] * 1e-9 * $delta}]]
        set c_mutual [list 0 [expr {[dict get $data c_mutual_pf_per_mm] * 1e-12 * $delta}] \
            [expr {[dict get $data c_second_pf_per_mm] * 1e-12 * $delta}]]
        set tan_delta [dict get $data tan_delta]
        set z0 [expr {sqrt($l_self / $c_self)}]
        set td [expr {(1 - $::lumped_share) * sqrt($l_self * $c_self)}]
        lassign [skin_branches [expr {[dict get $data rs_ohm_per_mm] * $delta / sqrt(1e9)}]] skin l_tail
        set l_lumped [expr {$::lumped_share * $l_self + $l_tail}]
        set r_dc [expr {[dict get $data rdc_ohm_per_mm] * $delta}]

        puts $out "* $segment: $sections sections of [number $delta] mm, z0 [number $z0] ohm"
        for {set s 0} {$s < $sections} {incr s} {
            set tag ${segment}_$s
            foreach conductor $conductors {
                set input [expr {$previous eq "" ? "near_$conductor" : "${conductor}_${previous}_t"}]
                set x ${conductor}_$tag
                puts $out "Tin$x $input vss ${x}_i vss z0=[number $z0] td=[number [expr {$td / 2}]] rel=10"
                puts $out "R$x ${x}_i ${x}_s0 [number $r_dc]"
                set k 0
                foreach branch $skin {
                    lassign $branch r l
                    puts $out "Rskin${k}_$x ${x}_s$k ${x}_s[expr {$k + 1}] [number $r]"
                    puts $out "Lskin${k}_$x ${x}_s$k ${x}_s[expr {$k + 1}] [number $l]"
                    incr k
                }
                puts $out "L$x ${x}_s$k ${x}_m [number $l_lumped]"
            }

            for {set i 0} {$i < $n} {incr i} {
                for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                    set m [lindex $l_mutual [expr {$j - $i}]]
                    if {$m > 0} {
                        set a [lindex $conductors $i]_$tag
                        set b [lindex $conductors $j]_$tag
                        puts $out "K${a}_$b L$a L$b [number [expr {$m / $l_lumped}]]"
                    }
                }
            }

            # Physical capacitors: each conductor to ground, and each pair
            for {set i 0} {$i < $n} {incr i} {
                set x [lindex $conductors $i]_$tag
                set c_ground $c_self
                for {set j 0} {$j < $n} {incr j} {
                    if {$j != $i} {
                        set c_ground [expr {$c_ground - [lindex $c_mutual [expr {abs($j - $i)}]]}]
                    }
                }
                lassign [dielectric_branches $c_ground $tan_delta] branches held
                set c_main [expr {$c_ground - (1 - $::lumped_share) * $c_self - $held}]
                if {$c_main <= 0} {
                    fail "\[$segment\] coupling and dielectric branches need more than the lumped share of C"
                }
                puts $out "C$x ${x}_m vss [number $c_main]"
                set k 0
                foreach branch $branches {
                    lassign $branch r c
                    puts $out "Rdiel${k}_$x ${x}_m ${x}_d$k [number $r]"
                    puts $out "Cdiel${k}_$x ${x}_d$k vss [number $c]"
                    incr k
                }
                for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                    set c_pair [lindex $c_mutual [expr {$j - $i}]]
                    if {$c_pair <= 0} continue
                    set y [lindex $conductors $j]_$tag
                    lassign [dielectric_branches $c_pair $tan_delta] branches held
                    puts $out "C${x}_$y ${x}_m ${y}_m [number [expr {$c_pair - $held}]]"
                    set k 0
                    foreach branch $branches {
                        lassign $branch r c
                        puts $out "Rdiel${k}_${x}_$y ${x}_m ${x}_${y}_d$k [number $r]"
                        puts $out "Cdiel${k}_${x}_$y ${x}_${y}_d$k ${y}_m [number $c]"
                        incr k
                    }
                }
            }

            set last [expr {$segment eq [lindex $::segments end] && $s == $sections - 1}]
            foreach conductor $conductors {
                set x ${conductor}_$tag
                set output [expr {$last ? "far_$conductor" : "${conductor}_${tag}_t"}]
                puts $out "Tout$x ${x}_m vss $output vss z0=[number $z0] td=[number [expr {$td / 2}]] rel=10"
            }
            set previous $tag
        }
    }
    puts $out ".ends $subckt"
    puts $out ""
}

proc write_ladders {path outfile} {
    set params [read_params $path]
    check_params $params $path
    set name [file rootname [file tail $path]]
    set out [open $outfile w]
    puts $out "* RLGC ladders of channel $name, written by channel/ladder.tcl from $path"
    write_group $out $params channel_dq_$name {a1 v a2}
    write_group $out $params channel_dqs_$name {t c}
    close $out
    return $params
}

# Run as a script, or sourced by the channel bench for its procedures
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {$argc != 2} {
        fail "usage: tclsh channel/ladder.tcl channel/NAME.toml OUTFILE"
    }
    write_ladders {*}$argv
}
