# time-domain equations of the two-stage incremental cascade (MASH 1-1, OSR 16)

namespace eval cascade {
    variable osr 16
    variable vref 0.8
    variable levels 408
    variable lsb9 [expr {1.6 / 512.0}]
}

proc cascade::quantize {v} {
    if {$v > 0.5} { return 1 }
    if {$v < -0.5} { return -1 }
    return 0
}

# ideal decisions for the stage-1 samples u[0..15] (units of vref); residue_sign -1 gives a miswired stage 2
proc cascade::modulate_samples {samples {residue_sign 1}} {
    variable osr
    if {[llength $samples] != $osr} {
        error "cascade: $osr input samples are needed, [llength $samples] given"
    }
    set v1 0.0
    set d1 [list]
    for {set n 1} {$n <= $osr} {incr n} {
        set last [expr {$n == 1 ? 0 : [lindex $d1 end]}]
        set v1 [expr {$v1 + [lindex $samples $n-1] - $last}]
        lappend d1 [quantize $v1]
        lappend states $v1
    }

    # stage 2 starts at v2[1] = 0 with d2[1] = 0 and integrates the error of v1[1..16]
    set v2 0.0
    set d2 [list 0]
    for {set n 1} {$n <= $osr} {incr n} {
        set e1 [expr {[lindex $states $n-1] - [lindex $d1 $n-1]}]
        set v2 [expr {$v2 + $residue_sign * 1.5 * $e1 - [lindex $d2 end]}]
        lappend d2 [quantize $v2]
    }
    return [list $d1 $d2]
}

proc cascade::modulate {u {residue_sign 1}} {
    variable osr
    modulate_samples [lrepeat $osr $u] $residue_sign
}

# decimated word from d1[1..16] and d2[1..17]
proc cascade::word {d1 d2 {weight1 3} {weight2 2}} {
    variable osr
    set sum1 0
    set n 1
    foreach d $d1 {
        incr sum1 [expr {($osr + 1 - $n) * $d}]
        incr n
    }
    set sum2 0
    foreach d $d2 { incr sum2 $d }
    return [expr {$weight1 * $sum1 + $weight2 * $sum2}]
}

proc cascade::convert {vin args} {
    variable vref
    lassign [modulate [expr {$vin / $vref}] {*}[lrange $args 2 2]] d1 d2
    return [word $d1 $d2 {*}[lrange $args 0 1]]
}

# code to volts and error on the 9-bit scale
proc cascade::volts {code} {
    variable vref
    variable levels
    return [expr {double($code) * $vref / $levels}]
}

# The word and the final stage-2 residue together read the input below one level, because
# 408 u = N + 2 (v2[17] - d2[17]) holds exactly for a held input. v2 is in volts of V2, whose
# 0.4 V step is one unit.
proc cascade::fine_level {code v2 d2} {
    if {$d2 ni {-1 0 1}} { error "cascade: d2 must be -1, 0 or +1, not $d2" }
    return [expr {$code + 2 * ($v2 / 0.4 - $d2)}]
}

proc cascade::error_lsb9 {vin code} {
    variable lsb9
    return [expr {([volts $code] - $vin) / $lsb9}]
}

# words of a coherent sine through the design equation, each stage-1 sample taken at the
# falling clock edge of its cycle (u[k] in cycle k+1 of a 17-cycle frame)
proc cascade::sine_words {dbfs bin frames {weight1 3} {weight2 2} {residue_sign 1}} {
    variable osr
    set pi [expr {acos(-1)}]
    set amplitude [expr {pow(10.0, $dbfs / 20.0)}]
    set cycles [expr {($osr + 1) * $frames}]
    set words [list]
    for {set f 0} {$f < $frames} {incr f} {
        set samples [list]
        for {set k 0} {$k < $osr} {incr k} {
            set t [expr {($osr + 1) * $f + $k + 1.5}]
            lappend samples [expr {$amplitude * sin(2 * $pi * $bin * $t / $cycles)}]
        }
        lassign [modulate_samples $samples $residue_sign] d1 d2
        lappend words [word $d1 $d2 $weight1 $weight2]
    }
    return $words
}
