#!/usr/bin/env tclsh
# real-number model with this corner's blocks and three-sigma mismatch, -1 dBFS sine, in each mode

set root [pwd]
source [file join $root model blocks.tcl]
source [file join $root model model.tcl]
source [file join $root scripts sndr.tcl]

set dbfs -1
set bin 1021
set frames 4096

# the model on a -1 dBFS sine with these parameters, started in the background
proc sndr_start {params name mode} {
    global vvp dir dbfs bin frames
    set path [model::write_params [file join $dir $name.params] $params]
    return [list [model::start $vvp $path [file join $dir $name.words] [list sine $dbfs $bin $frames] "" $mode] $mode]
}

proc sndr_finish {run} {
    global bin
    lassign $run handle mode
    set words [model::finish $handle]
    return [dict get [sndr::analyse [sndr::read_words $words] $bin [cascade::full_scale $mode]] sndr_db]
}

# Mismatch terms of a mode, largest first, and stage 3's in the three-stage modes
proc terms_of {mode offset_mv} {
    set comparators {comp1_upper_mv comp1_lower_mv comp2_upper_mv comp2_lower_mv}
    set ratios {cs1_cf1 cs2_cf2 cd2_cf2 cr2_cf2}
    if {[dict get [cascade::mode $mode] stages] == 3} {
        lappend comparators comp3_upper_mv comp3_lower_mv
        lappend ratios cs3_cf3 cd3_cf3 cr3_cf3
    }
    set terms [list]
    foreach name $comparators {
        lappend terms [list $name add $offset_mv]
    }
    foreach name $ratios {
        lappend terms [list $name scale [expr {3 * [dict get $blocks::sigma $name]}]]
    }
    return $terms
}

# Worst signs in each mode. Each term takes in turn the sign of the two that gives the lower
# SNDR, with the terms before it kept at their chosen signs. The modes' searches, and the two
# signs of a term, run side by side. Returns mode -> {worst parameters, their SNDR}.
proc worst_signs {params offset_mv modes} {
    set worst [dict create]
    set best [dict create]
    set terms [dict create]
    set steps 0
    foreach mode $modes {
        dict set worst $mode $params
        dict set terms $mode [terms_of $mode $offset_mv]
        set steps [expr {max($steps, [llength [dict get $terms $mode]])}]
    }
    for {set k 0} {$k < $steps} {incr k} {
        set runs [list]
        foreach mode $modes {
            set term [lindex [dict get $terms $mode] $k]
            if {$term eq ""} continue
            lassign $term name kind size
            set nominal [dict get $params $name]
            foreach sign {1 -1} {
                set trial [dict get $worst $mode]
                if {$kind eq "add"} {
                    dict set trial $name [format %.2f [expr {$nominal + $sign * $size}]]
                } else {
                    dict set trial $name [format %.6f [expr {$nominal * (1 + $sign * $size)}]]
                }
                lappend runs [list $mode $name $sign $trial [sndr_start $trial trial_${mode}_$sign $mode]]
            }
        }
        set chosen [dict create]
        foreach run $runs {
            lassign $run mode name sign trial handle
            set sndr [sndr_finish $handle]
            if {![dict exists $chosen $mode] || $sndr < [lindex [dict get $chosen $mode] 0]} {
                dict set chosen $mode [list $sndr $sign $trial $name]
            }
        }
        foreach mode $modes {
            if {![dict exists $chosen $mode]} continue
            lassign [dict get $chosen $mode] sndr sign trial name
            dict set worst $mode $trial
            dict set best $mode $sndr
            set prefix [expr {$mode eq "specification" ? "" : "${mode}_"}]
            puts "$prefix${name}_worst_sign = $sign"
        }
    }
    set result [dict create]
    foreach mode $modes {
        dict set result $mode [list [dict get $worst $mode] [dict get $best $mode]]
    }
    return $result
}

if {[catch {
    blocks::setup
    set dir $blocks::dir
    set params [blocks::parameters]
    set vvp [model::compile $dir]

    foreach name $model::names {
        if {$name ne "noise_seed"} { puts "$name = [dict get $params $name]" }
    }
    foreach {name value} $blocks::figures { puts "$name = $value" }

    # comparator offset from fixed-seed mismatch samples at this corner
    set nominal [list [dict get $params comp1_upper_mv] [dict get $params comp2_upper_mv] \
        [dict get $params comp1_lower_mv] [dict get $params comp2_lower_mv]]
    lassign [blocks::comparator_offsets $nominal] sigma samples mean
    set offset_mv [expr {3 * $sigma}]
    puts [format "comp_offset_samples = %d" $samples]
    puts [format "comp_offset_mean_mv = %.3f" $mean]
    puts [format "comp_offset_sigma_mv = %.3f" $sigma]
    puts [format "comp_offset_3sigma_mv = %.3f" $offset_mv]
    foreach {name sigma} $blocks::sigma {
        puts [format "%s_sigma_pct = %.4f" $name [expr {100 * $sigma}]]
    }

    set modes {specification high_resolution high_speed}
    set runs [lmap mode $modes { sndr_start $params blocks_$mode $mode }]
    foreach mode $modes run $runs {
        set name [expr {$mode eq "specification" ? "sndr_blocks_db" : "sndr_blocks_${mode}_db"}]
        puts [format "%s = %.3f" $name [sndr_finish $run]]
    }
    set found [worst_signs $params $offset_mv $modes]
    foreach mode $modes {
        lassign [dict get $found $mode] worst sndr
        if {$mode eq "specification"} {
            model::write_params [file join $dir worst.params] $worst
            puts [format "sndr_db = %.3f" $sndr]
        } else {
            model::write_params [file join $dir worst_$mode.params] $worst
            puts [format "sndr_%s_db = %.3f" $mode $sndr]
        }
    }
} message]} {
    puts stderr "model: $message"
    exit 1
}
