# Lane codes as port levels and static sources

# Code fields to lane port levels
proc gray {k} { expr {$k ^ ($k >> 1)} }

proc code_ports {codes} {
    set ports [dict create]
    foreach {line even_bits odd_bits} {strobe 5 4 deskew 3 2} {
        set code [dict get $codes $line]
        set coarse [expr {$code >> 3}]
        set step [expr {$code & 7}]
        # even tree on tap k or k+1, whichever is even, odd tree on the other, weight on the odd tree
        set even [gray [expr {($coarse + 1) >> 1}]]
        set odd [gray [expr {$coarse >> 1}]]
        set weight [expr {$coarse & 1 ? 8 - $step : $step}]
        for {set i 0} {$i < $even_bits} {incr i} { dict set ports ${line}_e$i [expr {($even >> $i) & 1}] }
        for {set i 0} {$i < $odd_bits} {incr i} { dict set ports ${line}_o$i [expr {($odd >> $i) & 1}] }
        for {set i 1} {$i <= 8} {incr i} { dict set ports ${line}_f$i [expr {$i <= $weight}] }
    }
    set duty [dict get $codes duty]
    for {set i 0} {$i < 4} {incr i} { dict set ports duty$i [expr {($duty >> $i) & 1}] }
    foreach {field prefix} {trim_even trim_e trim_odd trim_o trim_dqs trim_s} {
        set value [dict get $codes $field]
        for {set i 0} {$i < 5} {incr i} { dict set ports $prefix$i [expr {($value >> $i) & 1}] }
    }
    set vref [dict get $codes vref]
    for {set i 0} {$i < 7} {incr i} { dict set ports vref$i [expr {($vref >> $i) & 1}] }
    return $ports
}

proc write_file {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# Static code sources
proc code_sources {ports} {
    set text "* lane codes\n"
    dict for {port level} $ports {
        append text "vcode_$port $port 0 [expr {$level ? {{vdd}} : 0}]\n"
    }
    return $text
}
