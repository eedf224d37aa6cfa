# datasheet plots from the real-number model: code error over the input range, output spectrum,
# SNDR against input amplitude
# usage: tclsh scripts/plots.tcl NOMINAL.params WORST.params CODES OUTDIR
# NOMINAL holds one corner's block parameters (the code error plot, drawn without noise), WORST the same with the
# three-sigma terms of the SNDR row (spectrum and SNDR plots), CODES the transistor codes of the
# eight DC inputs in the staircase format. The PNG files are written by gnuplot into OUTDIR.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts staircase.tcl]
source [file join $root scripts sndr.tcl]
source [file join $root scripts ideal.tcl]
source [file join $root model model.tcl]

if {[llength $argv] != 4} {
    puts stderr "usage: plots.tcl NOMINAL.params WORST.params CODES OUTDIR"
    exit 2
}
lassign $argv nominal worst codes outdir
set work [file join $root build plots]
file mkdir $work $outdir

proc write_data {path rows} {
    set channel [open $path w]
    foreach row $rows { puts $channel [join $row " "] }
    close $channel
}

set image [model::compile $work]

# the DC sweep without the noise estimate, as the agreement row runs it
set quiet [model::read_params $nominal]
dict set quiet noise_uv 0
set nominal [model::write_params [file join $work nominal.params] $quiet]

# code error over the whole range, 32001 points including every tie
set points 32001
set inputs [ideal::grid $points]
set sweep [file join $work sweep.u]
write_data $sweep [lmap u $inputs { format %.17g $u }]
set words [sndr::read_words [model::run $image $nominal [file join $work sweep.words] [list dc $sweep]]]
set rows [list]
foreach u $inputs word $words {
    set vin [expr {$u * $cascade::vref}]
    lappend rows [list [format %.6f $vin] [format %.4f [cascade::error_lsb9 $vin $word]]]
}
write_data [file join $work code_error.dat] $rows
set rows [list]
foreach {vin code} [staircase::read_codes $codes] {
    lappend rows [list $vin [format %.4f [cascade::error_lsb9 $vin $code]]]
}
write_data [file join $work transistor_codes.dat] $rows

# spectrum of the SNDR row's sine: -1 dBFS at bin 1021 of 4096 frames
set frames 4096
set bin 1021
set rate [expr {20e6 / 17}]
set words [sndr::read_words [model::run $image $worst [file join $work sine.words] [list sine -1 $bin $frames]]]
set power [sndr::spectrum $words]
set full [expr {408.0 * 408.0 / 2}]
set rows [list]
for {set k 1} {$k < [llength $power]} {incr k} {
    set p [expr {max([lindex $power $k], 1e-12)}]
    lappend rows [list [format %.3f [expr {$k * $rate / $frames / 1e3}]] [format %.3f [expr {10 * log10($p / $full)}]]]
}
write_data [file join $work spectrum.dat] $rows
set sndr [dict get [sndr::analyse $words $bin] sndr_db]

# SNDR against amplitude
set rows [list]
for {set dbfs -40} {$dbfs <= 0} {incr dbfs 2} {
    set words [sndr::read_words [model::run $image $worst [file join $work amplitude.words] [list sine $dbfs $bin $frames]]]
    lappend rows [list $dbfs [format %.3f [dict get [sndr::analyse $words $bin] sndr_db]]]
}
write_data [file join $work sndr_amplitude.dat] $rows

exec gnuplot -e "work='$work'; outdir='[file normalize $outdir]'; sndr='[format %.1f $sndr]'" \
    [file join $root scripts plots.gp] 2>@1
puts [format "sndr_db = %.3f" $sndr]
puts "plots written to $outdir"
