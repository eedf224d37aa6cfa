# time-domain equations of the incremental cascade: two stages at OSR 16 (MASH 1-1), and three
# stages at any OSR (MASH 1-1-1) for the high-resolution and high-speed modes

namespace eval cascade {
    variable osr 16
    variable vref 0.8
    variable levels 408
    variable lsb9 [expr {1.6 / 512.0}]

    # conversion modes by the value of the mode pins (11 reads as 00)
    variable modes {
        specification   {stages 2 osr 16 pins 0}
        high_resolution {stages 3 osr 16 pins 1}
        high_speed      {stages 3 osr 8 pins 2}
    }
    variable code_limit 8191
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
proc cascade::volts {code {mode specification}} {
    variable vref
    return [expr {double($code) * $vref / [full_scale $mode]}]
}

# The word and the final stage-2 residue together read the input below one level, because
# 408 u = N + 2 (v2[17] - d2[17]) holds exactly for a held input. v2 is in volts of V2, whose
# 0.4 V step is one unit.
proc cascade::fine_level {code v2 d2} {
    if {$d2 ni {-1 0 1}} { error "cascade: d2 must be -1, 0 or +1, not $d2" }
    return [expr {$code + 2 * ($v2 / 0.4 - $d2)}]
}

proc cascade::error_lsb9 {vin code {mode specification}} {
    variable lsb9
    return [expr {([volts $code $mode] - $vin) / $lsb9}]
}

# stage-1 samples of a coherent sine, frame by frame, each taken at the falling clock edge of
# its cycle (u[k] in cycle k+1 of a frame of M + 1 cycles)
proc cascade::sine_frames {osr dbfs bin frames} {
    set cycles [expr {$osr + 1}]
    set pi [expr {acos(-1)}]
    set amplitude [expr {pow(10.0, $dbfs / 20.0)}]
    set result [list]
    for {set f 0} {$f < $frames} {incr f} {
        set samples [list]
        for {set k 0} {$k < $osr} {incr k} {
            set t [expr {$cycles * $f + $k + 1.5}]
            lappend samples [expr {$amplitude * sin(2 * $pi * $bin * $t / ($cycles * $frames))}]
        }
        lappend result $samples
    }
    return $result
}

# words of a coherent sine through the two-stage design equation
proc cascade::sine_words {dbfs bin frames {weight1 3} {weight2 2} {residue_sign 1}} {
    variable osr
    set words [list]
    foreach samples [sine_frames $osr $dbfs $bin $frames] {
        lassign [modulate_samples $samples $residue_sign] d1 d2
        lappend words [word $d1 $d2 $weight1 $weight2]
    }
    return $words
}

proc cascade::mode {name} {
    variable modes
    if {![dict exists $modes $name]} {
        error "cascade: unknown mode $name, not one of [dict keys $modes]"
    }
    return [dict get $modes $name]
}

proc cascade::choose2 {a} {
    expr {$a * ($a - 1) / 2}
}

# word at full scale: 3 C(M+1, 2) for two stages, 9 C(M+2, 3) for three
proc cascade::full_scale {name} {
    set osr [dict get [mode $name] osr]
    if {[dict get [mode $name] stages] == 2} {
        return [expr {3 * [choose2 [expr {$osr + 1}]]}]
    }
    return [expr {3 * $osr * [choose2 [expr {$osr + 2}]]}]
}

# counts of one level: the last stage's decision weight
proc cascade::level_counts {name} {
    expr {[dict get [mode $name] stages] == 2 ? 2 : 4}
}

proc cascade::frame_cycles {name} {
    expr {[dict get [mode $name] osr] + 1}
}

# Decisions of the three-stage cascade for the stage-1 samples u[0..M-1]: d1[1..M],
# d2[1..M+1] and d3[2..M+2]. Stage 3 starts at v3[2] = 0 with d3[2] = 0 and integrates the
# error of v2[2..M+1].
proc cascade::modulate_three_samples {samples} {
    set osr [llength $samples]
    if {$osr < 2} {
        error "cascade: three stages need at least 2 input samples, [llength $samples] given"
    }
    set v1 0.0
    set d1 [list]
    set e1 [list]
    set last 0
    foreach u $samples {
        set v1 [expr {$v1 + $u - $last}]
        set last [quantize $v1]
        lappend d1 $last
        lappend e1 [expr {$v1 - $last}]
    }

    set v2 0.0
    set d2 [list 0]
    set e2 [list 0.0]
    foreach e $e1 {
        set v2 [expr {$v2 + 1.5 * $e - [lindex $d2 end]}]
        set d [quantize $v2]
        lappend d2 $d
        lappend e2 [expr {$v2 - $d}]
    }

    set v3 0.0
    set d3 [list 0]
    foreach e [lrange $e2 1 end] {
        set v3 [expr {$v3 + 1.5 * $e - [lindex $d3 end]}]
        lappend d3 [quantize $v3]
    }
    return [list $d1 $d2 $d3]
}

# N3 = 9 sum C(M+2-k, 2) d1[k] + 6 sum (M+2-n) d2[n] + 4 sum d3[m]
proc cascade::word_three {d1 d2 d3} {
    set osr [llength $d1]
    if {[llength $d2] != $osr + 1 || [llength $d3] != $osr + 1} {
        error "cascade: $osr d1 need [expr {$osr + 1}] d2 and d3, [llength $d2] and [llength $d3] given"
    }
    set sum1 0
    for {set k 1} {$k <= $osr} {incr k} {
        incr sum1 [expr {[choose2 [expr {$osr + 2 - $k}]] * [lindex $d1 $k-1]}]
    }
    set sum2 0
    for {set n 2} {$n <= $osr + 1} {incr n} {
        incr sum2 [expr {($osr + 2 - $n) * [lindex $d2 $n-1]}]
    }
    set sum3 0
    foreach d [lrange $d3 1 end] { incr sum3 $d }
    return [expr {9 * $sum1 + 6 * $sum2 + 4 * $sum3}]
}

# CODE carries 14 bits and saturates
proc cascade::saturate {word} {
    variable code_limit
    expr {max(-$code_limit, min($code_limit, $word))}
}

# decisions of one frame in a mode: {d1 d2} or {d1 d2 d3}
proc cascade::mode_decisions {name samples} {
    if {[dict get [mode $name] stages] == 2} {
        return [modulate_samples $samples]
    }
    set osr [dict get [mode $name] osr]
    if {[llength $samples] != $osr} {
        error "cascade: $osr input samples are needed, [llength $samples] given"
    }
    return [modulate_three_samples $samples]
}

proc cascade::mode_word {name decisions} {
    if {[dict get [mode $name] stages] == 2} {
        return [saturate [word {*}$decisions]]
    }
    return [saturate [word_three {*}$decisions]]
}

# word of a held input u (units of vref)
proc cascade::mode_convert {name u} {
    set samples [lrepeat [dict get [mode $name] osr] $u]
    mode_word $name [mode_decisions $name $samples]
}

proc cascade::mode_sine_words {name dbfs bin frames} {
    set words [list]
    foreach samples [sine_frames [dict get [mode $name] osr] $dbfs $bin $frames] {
        lappend words [mode_word $name [mode_decisions $name $samples]]
    }
    return $words
}
