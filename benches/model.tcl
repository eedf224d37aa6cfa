#!/usr/bin/env tclsh
# real-number model with this corner's blocks and three-sigma mismatch, -1 dBFS sine, in each mode

set root [pwd]
source [file join $root model blocks.tcl]
source [file join $root model model.tcl]
source [file join $root scripts sndr.tcl]

set dbfs -1
set bin 1021
set frames 4096

proc sndr_of {params name mode} {
    global vvp dir dbfs bin frames
    set path [model::write_params [file join $dir $name.params] $params]
    set words [model::run $vvp $path [file join $dir $name.words] [list sine $dbfs $bin $frames] "" $mode]
    return [dict get [sndr::analyse [sndr::read_words $words] $bin [cascade::full_scale $mode]] sndr_db]
}

# Mismatch terms, largest first, and stage 3's in the three-stage modes. Each takes in turn the
# sign of the two that gives the lower SNDR, with the terms before it kept at their chosen signs.
# Returns the worst parameters and their SNDR.
proc worst_signs {params mode offset_mv prefix} {
    set comparators {comp1_upper_mv comp1_lower_mv comp2_upper_mv comp2_lower_mv}
    set ratios {cs1_cf1 cs2_cf2 cd2_cf2 cr2_cf2}
    if {[dict get [cascade::mode $mode] stages] == 3} {
        lappend comparators comp3_upper_mv comp3_lower_mv
        lappend ratios cs3_cf3 cd3_cf3 cr3_cf3
    }
    set terms [list]
    foreach name $comparators {
        lappend terms $name add $offset_mv
    }
    foreach name $ratios {
        lappend terms $name scale [expr {3 * [dict get $blocks::sigma $name]}]
    }
    set worst $params
    foreach {name kind size} $terms {
        set nominal [dict get $params $name]
        set best ""
        foreach sign {1 -1} {
            set trial $worst
            if {$kind eq "add"} {
                dict set trial $name [format %.2f [expr {$nominal + $sign * $size}]]
            } else {
                dict set trial $name [format %.6f [expr {$nominal * (1 + $sign * $size)}]]
            }
            set sndr [sndr_of $trial trial_$mode $mode]
            if {$best eq "" || $sndr < $best} {
                set best $sndr
                set chosen $trial
                set chosen_sign $sign
            }
        }
        set worst $chosen
        puts "$prefix${name}_worst_sign = $chosen_sign"
    }
    return [list $worst $best]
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

    puts [format "sndr_blocks_db = %.3f" [sndr_of $params blocks specification]]
    lassign [worst_signs $params specification $offset_mv ""] worst sndr
    model::write_params [file join $dir worst.params] $worst
    puts [format "sndr_db = %.3f" $sndr]

    foreach mode {high_resolution high_speed} {
        puts [format "sndr_blocks_%s_db = %.3f" $mode [sndr_of $params blocks_$mode $mode]]
        lassign [worst_signs $params $mode $offset_mv ${mode}_] worst sndr
        model::write_params [file join $dir worst_$mode.params] $worst
        puts [format "sndr_%s_db = %.3f" $mode $sndr]
    }
} message]} {
    puts stderr "model: $message"
    exit 1
}
