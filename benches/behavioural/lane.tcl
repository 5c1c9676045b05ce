#!/usr/bin/env tclsh
# Behavioural lane at tt: the long channel and the lane netlist with behavioural blocks
#   tclsh benches/behavioural/lane.tcl [strobe_td_ps] [deskew_td_ps]

source [file join [file dirname [info script]] .. lib.tcl]

set strobe_td [expr {[llength $argv] > 0 ? [lindex $argv 0] : 550}]
set deskew_td [expr {[llength $argv] > 1 ? [lindex $argv 1] : 250}]
set dir [file normalize build/behavioural]
file delete -force $dir
file mkdir $dir
set bits 320
set ui 500e-12
set t0 1e-9
set settle 30e-9

bench::python -m measure.stimulus --bits $bits --ui $ui --t0 $t0 --out [file join $dir stimulus.spice]
if {[catch {exec tclsh [file join $bench::root channel ladder.tcl] \
        [file join $bench::root channel long.toml] [file join $dir channel.spice]} message]} {
    bench::fail "channel ladder: $message"
}

# trims at mid scale, vref tap 32 (0.151 V), strobe coarse 8: the codes only matter to the real blocks here
set codes "* lane codes\n"
foreach port {strobe_g0 strobe_g1 strobe_g2 strobe_g3 strobe_g4 strobe_f1 strobe_f2 strobe_f3 strobe_f4
              strobe_f5 strobe_f6 strobe_f7 deskew_g0 deskew_g1 deskew_f1 deskew_f2 deskew_f3 deskew_f4
              deskew_f5 deskew_f6 deskew_f7 trim_e0 trim_e1 trim_e2 trim_e3 trim_o0 trim_o1 trim_o2
              trim_o3 trim_s0 trim_s1 trim_s2 trim_s3 vref0 vref1 vref2 vref3 vref4 vref6} {
    append codes "vcode_$port $port 0 0\n"
}
foreach port {deskew_g2 trim_e4 trim_o4 trim_s4 vref5} { append codes "vcode_$port $port 0 {vdd}\n" }
set fh [open [file join $dir codes.spice] w]
puts $fh $codes
close $fh

set stop [expr {$t0 + $bits * $ui + 20e-9}]
set blocks [join [list ".param vdd = 1.8 strobe_td = ${strobe_td}p deskew_td = ${deskew_td}p" \
    ".include [file join $bench::root benches behavioural blocks.spice]"] \n]
bench::simulate benches/blocks/lane.sp $dir \
    [list @BLOCKS@ $blocks @CHANNEL@ long @TSTOP@ [format %.4gn [expr {$stop * 1e9}]] @DIR@ $dir]
puts [bench::python -m measure.lane [file join $dir waves.txt] [file join $dir stimulus.spice.bits] \
    --settle $settle --vdd 1.8]
