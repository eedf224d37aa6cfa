#!/usr/bin/env tclsh
# real-number model with this corner's blocks and three-sigma mismatch, -1 dBFS sine

set root [pwd]
source [file join $root model blocks.tcl]
source [file join $root model model.tcl]
source [file join $root scripts sndr.tcl]

set dbfs -1
set bin 1021
set frames 4096

proc sndr_of {params name} {
    global vvp dir dbfs bin frames
    set path [model::write_params [file join $dir $name.params] $params]
    set words [model::run $vvp $path [file join $dir $name.words] [list sine $dbfs $bin $frames]]
    return [dict get [sndr::analyse [sndr::read_words $words] $bin] sndr_db]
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
    puts [format "sndr_blocks_db = %.3f" [sndr_of $params blocks]]

    # Mismatch terms, largest first. Each takes in turn the sign of the two that gives the
    # lower SNDR, with the terms before it kept at their chosen signs.
    set terms [list]
    foreach name {comp1_upper_mv comp1_lower_mv comp2_upper_mv comp2_lower_mv} {
        lappend terms $name add $offset_mv
    }
    foreach {name sigma} $blocks::sigma {
        lappend terms $name scale [expr {3 * $sigma}]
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
            set sndr [sndr_of $trial worst]
            if {$best eq "" || $sndr < $best} {
                set best $sndr
                set chosen $trial
                set chosen_sign $sign
            }
        }
        set worst $chosen
        puts "${name}_worst_sign = $chosen_sign"
    }

    puts [format "sndr_db = %.3f" [sndr_of $worst worst]]
} message]} {
    puts stderr "model: $message"
    exit 1
}
