#!/usr/bin/env tclsh
# Strobe pulses at the start of a burst, node by node, with the lane's timing and codes

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] codes.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists ::env($name)]} { bench::fail "$name is not set; run it through signoff" }
}
set dir [file normalize $::env(SIGNOFF_DIR)]
set vdd $::env(SIGNOFF_VDD)
set corner $::env(SIGNOFF_CORNER)
set ui 500e-12
# the lane decks' timing: first data bit at 7 ns, div_rst released at 6 ns
set t0 7e-9
set bits 16
# two preamble periods and one a data pair
set pulses [expr {2 + $bits / 2}]

# The lane's codes trained at tt, used at every corner unless DQS_START_CODES gives "strobe deskew duty"
set codes [dict create strobe 50 deskew 34 duty 5 trim_even 16 trim_odd 16 trim_dqs 16 vref 32]
if {[info exists ::env(DQS_START_CODES)]} {
    if {[llength $::env(DQS_START_CODES)] != 3
            || ![string is integer -strict [join $::env(DQS_START_CODES) ""]]} {
        bench::fail "DQS_START_CODES must be three codes: strobe deskew duty"
    }
    lassign $::env(DQS_START_CODES) strobe deskew duty
    dict set codes strobe $strobe
    dict set codes deskew $deskew
    dict set codes duty $duty
}
puts "strobe_code = [dict get $codes strobe]"
puts "deskew_code = [dict get $codes deskew]"
puts "duty_code = [dict get $codes duty]"

# Nodes from the pad to the slicer clocks, and the crossings that each must carry. A divider stage
# toggles once a strobe period, every other node twice.
set nodes {strobe_t strobe_c xstrobe.latch_clk xstrobe.tap_c0 xstrobe.tap_t0 xstrobe.tap_t5 xstrobe.tap_c6
    xstrobe.tap_t7 xstrobe.even_t_root xstrobe.even_c_root xstrobe.odd_t_root xstrobe.odd_c_root
    xstrobe.xfine.mix_t xstrobe.xfine.mix_c shared shared_c xdeskew.latch_clk xdeskew.tap_c0
    xdeskew.tap_t4 xdeskew.even_t_root xdeskew.odd_t_root sample_t sample_c xclock.e_trim xclock.o_trim
    even odd}
set stages {xdivider.half ck4}

proc channel_ladder {channel path} {
    if {[catch {exec tclsh [file join $bench::root channel ladder.tcl] \
            [file join $bench::root channel $channel.toml] $path} message]} {
        bench::fail "channel ladder: $message"
    }
}

# Each deck holds about 4.5 GB with the byte's loads on the shared nets
set jobs {}
foreach phase {0 1} {
    set folder [file join $dir start_$phase]
    file mkdir $folder
    bench::python -m measure.stimulus --bits $bits --strobe-phase $phase --t0 $t0 --ui $ui \
        --out [file join $folder stimulus.spice]
    channel_ladder long [file join $folder channel.spice]
    write_file [file join $folder codes.spice] [code_sources [code_ports $codes]]
    set write "set wr_singlescale\nset wr_vecnames\nwrdata [file join $folder waves.txt] pad [join [concat $nodes $stages]]"
    # the path holds about 4.8 ns at ss, and DQS a bit later ends a UI later
    set stop [expr {$t0 + ($bits + 2) * $ui + 5e-9}]
    set solver [expr {$corner eq "tt" ? "klu" : "sparse"}]
    lappend jobs [list benches/blocks/dqs_path.sp $folder \
        [list @MEASURES@ "" @SAVES@ [join [concat $nodes $stages]] @RUN_ALL@ "" @SOLVER@ $solver \
             @TSTOP@ [format %.4gn [expr {$stop * 1e9}]] @DIR@ $folder @CHANNEL@ long @ODT@ {{vdd}} \
             @WRITE@ $write @RELEASE@ 6n @RELEASE_END@ 6.03n] 4600]
}
bench::simulate_all $jobs

# pulses and the divider's stages counted over each burst
set expected [concat [lmap node $nodes { format %s=%d $node [expr {2 * $pulses}] }] \
    [lmap stage $stages { format %s=%d $stage [expr {$stage eq "ck4" ? $pulses / 2 : $pulses}] }]]
set lost {}
set narrowest {}
foreach phase {0 1} {
    set counts [bench::figures_of [bench::python -m measure.pulses \
        [file join $dir start_$phase waves.txt] {*}$expected --vdd $vdd --burst pad --skew even odd [expr {$t0 + 8 * $ui}]]]
    bench::need $counts {pad_edges edges_lost even_edges_lost odd_edges_lost xdivider_half_edges_lost
        odd_against_even_ps} measure.pulses
    dict for {name value} $counts { puts "phase${phase}_$name = $value" }
    foreach name {even odd xdivider_half} {
        dict set lost $name $phase [dict get $counts ${name}_edges_lost]
    }
    foreach node [concat $nodes $stages] {
        set key [string map {. _} $node]
        bench::need $counts ${key}_narrowest_ps measure.pulses
        dict lappend narrowest $key [dict get $counts ${key}_narrowest_ps]
    }
}
# narrowest pulse of either level at each node over both positions, read from the waveforms
dict for {key widths} $narrowest {
    puts "${key}_narrowest_ps = [tcl::mathfunc::min {*}$widths]"
}
puts "clocks_narrowest_ps = [tcl::mathfunc::min {*}[dict get $narrowest even] {*}[dict get $narrowest odd]]"
puts "divider_input_narrowest_ps = [tcl::mathfunc::min {*}[dict get $narrowest shared] {*}[dict get $narrowest shared_c]]"
# a burst delivers whole pulses, so the clocks' losses are in pairs of edges
foreach name {even odd} {
    puts "${name}_pulses_lost = [expr {max([dict get $lost $name 0], [dict get $lost $name 1]) / 2.0}]"
}
puts "divider_pulses_lost = [expr {max([dict get $lost xdivider_half 0], [dict get $lost xdivider_half 1])}]"
set differ 0
foreach name {even odd xdivider_half} {
    if {[dict get $lost $name 0] != [dict get $lost $name 1]} { incr differ }
}
puts "positions_differ = $differ"
bench::usage
