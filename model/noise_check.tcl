#!/usr/bin/env tclsh
# one-off check of the noise referral: a seeded transient of integrator 1 with a noise source
# at the pair gates, sized from .noise, against the stored-charge referral
# usage: tclsh model/noise_check.tcl RUNFOLDER OUTFOLDER
# RUNFOLDER is a model bench's run folder at one corner (its header.spice and cells.spice)

source [file join [file dirname [file normalize [info script]]] blocks.tcl]

lassign $argv run out
if {$run eq "" || $out eq ""} {
    puts stderr "usage: tclsh model/noise_check.tcl RUNFOLDER OUTFOLDER"
    exit 2
}
file mkdir $out
set env(SIGNOFF_DIR) $out
set env(SIGNOFF_HEADER) [file join $run header.spice]
set env(SIGNOFF_NETLIST) [file join $run cells.spice]
if {![info exists env(SIGNOFF_VDD)]} {
    if {![regexp -line {^\.param\s+vdd\s*=\s*(\S+)} [blocks::read_text $env(SIGNOFF_HEADER)] -> env(SIGNOFF_VDD)]} {
        puts stderr "noise_check: $env(SIGNOFF_HEADER) sets no vdd"
        exit 1
    }
}

# 120 integrations after the reset, the source ten times the device noise so that the
# simulator's tolerances stay far below it; the figures are scaled back
set cycles 120
set scale 10.0
set hold 0.1e-9
set first 21

if {[catch {
    blocks::setup

    # device noise of the phase-2 network, and its density at the pair gates at 10 MHz
    set loop [blocks::circuit benches/ota1_loop.inc]
    set include ".include [file join $blocks::root benches ota1_loop.inc]"
    set body [string map [list $include $loop] [blocks::circuit benches/ota1_ac.sp]]
    set control [join {
        ".control"
        "set num_threads=1"
        "op"
        "let shift = 0.8 - v(vbn)"
        "alter vshift dc = shift"
        "op"
        "noise v(outp,outn) vpp dec 10 10k 10g"
        "let output_noise_uv = onoise_total * 1e6"
        "print output_noise_uv"
        "setplot previous"
        "let gate_density = inoise_spectrum\[30\]"
        "print gate_density"
        "noise v(csp,csn) vpp dec 10 10k 10g"
        "let cs1_noise_uv = onoise_total * 1e6"
        "print cs1_noise_uv"
        "quit"
        ".endc"
    } \n]
    set text [blocks::simulate noise_ac "phase-2 network noise" \
        "$body\necsp csp 0 topp botp 1\necsn csn 0 topn botn 1\n$control"]
    set output_uv [blocks::measure $text noise_ac output_noise_uv]
    set cs1_uv [blocks::measure $text noise_ac cs1_noise_uv]
    set density [blocks::measure $text noise_ac gate_density]

    # A held gaussian sequence of variance s^2 and hold T has a one-sided density of 2 s^2 T
    # well below 1/T.
    set sigma [expr {$scale * $density / sqrt(2 * $hold)}]

    # integrator 1 as in int1_paths, u = 0 and d1 = 0 in every cycle, the source in series
    # with the positive pair gate inside a copy of the stage
    set stage [blocks::inline spice/int1.spice]
    set join "rjoinp gatep vgp 2"
    if {[string first $join $stage] < 0} { error "spice/int1.spice no longer joins gatep to vgp" }
    set stage [string map [list $join "rjoinp gatep gatenoise 2\nvgate gatenoise vgp dc 0 trrandom(2 $hold 0 $sigma 0)"] $stage]
    set deck [blocks::circuit benches/int1_paths.sp]
    set deck [string map [list ".include $blocks::root/spice/int1.spice" $stage] $deck]
    if {[string first vgate $deck] < 0} { error "benches/int1_paths.sp no longer includes spice/int1.spice" }
    regsub -line {^vd1p .*$} $deck {vd1p d1p_source 0 0} deck
    regsub -line {^vd1n .*$} $deck {vd1n d1n_source 0 0} deck
    regsub -line {^vinp .*$} $deck {vinp inp_source 0 0.8} deck
    regsub -line {^vinn .*$} $deck {vinn inn_source 0 0.8} deck
    set deck [string map [list ".save v(v1p) v(v1n) v(refp) v(refn) v(inp) v(inn)" \
        ".save v(v1p) v(v1n) v(xstage1.vinp) v(xstage1.vinn) v(xstage1.topp) v(xstage1.topn)"] $deck]

    set last [expr {$first + $cycles - 1}]
    set measures ""
    for {set k $first} {$k <= $last} {incr k} {
        append measures [format "meas tran v1_%d find vd at=%.1fn\n" $k [expr {$k * 50 + 49.3}]]
        append measures [format "meas tran cs_%d find cs at=%.1fn\n" $k [expr {$k * 50 + 49.3}]]
    }
    set control "
.control
set num_threads=1
tran 50p [expr {($last + 1) * 50}]n
let vd = v(v1p) - v(v1n)
let cs = v(xstage1.topp) - v(xstage1.vinp) - v(xstage1.topn) + v(xstage1.vinn)
$measures
quit
.endc"
    set text [blocks::simulate noise_tran "integrator 1 with a seeded gate noise source" "$deck\n$control"]
    set v1 [list]
    set cs [list]
    for {set k $first} {$k <= $last} {incr k} {
        lappend v1 [blocks::measure $text noise_tran v1_$k]
        lappend cs [blocks::measure $text noise_tran cs_$k]
    }
} message]} {
    puts stderr "noise_check: $message"
    exit 1
}

proc variance {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    expr {$sum / ([llength $values] - 1)}
}

# Held charge makes V1 a random walk, so the variance of its change over L cycles grows as
# L a1^2 un^2 on top of a constant from the noise that leaves with each phase.
set lags {1 2 3 4 5 6 7 8}
set points [list]
foreach lag $lags {
    set changes [list]
    for {set k 0} {$k + $lag < [llength $v1]} {incr k} {
        lappend changes [expr {[lindex $v1 [expr {$k + $lag}]] - [lindex $v1 $k]}]
    }
    lappend points $lag [variance $changes]
}
set n [llength $lags]
set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
foreach {x y} $points {
    set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
    set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
}
set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
set a1 0.5
set walk_uv [expr {sqrt(max($slope, 0.0)) / $a1 / $scale * 1e6}]
set cs_uv [expr {sqrt([variance $cs]) / $scale * 1e6}]

puts [format "gate_density_nv = %.3f" [expr {$density * 1e9}]]
puts [format "source_sigma_mv = %.4f" [expr {$sigma * 1e3}]]
puts [format "noise_ac_output_uv = %.2f" $output_uv]
puts [format "noise_ac_cs1_uv = %.2f" $cs1_uv]
puts [format "noise_ac_output_referral_uv = %.2f" [expr {$output_uv / $a1}]]
puts [format "noise_tran_cs1_uv = %.2f" $cs_uv]
puts [format "noise_tran_walk_uv = %.2f" $walk_uv]
puts [format "noise_tran_cycles = %d" $cycles]
