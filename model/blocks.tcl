# block simulations at a run's corner, for the real-number model's parameters

namespace eval blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable slot [file join $root scripts slot.sh]
    variable dir ""
    variable header ""
    variable netlist ""
    variable vdd ""
    variable temp 27.0

    # phi2 from its rising edge to the opening of the virtual-ground switch, as in int1_step
    variable int1_window_ns 21.8

    variable boltzmann 1.380649e-23

    # relative sigma of each capacitor ratio from the kit's mismatch model
    variable sigma [dict create]

    # figures that explain a parameter, printed by the benches
    variable figures [dict create]

    # Five seeds give 20 comparator samples, ten decks of about half a minute each at tt.
    # Sigma from 20 samples has a standard error of about 16 %.
    variable seeds {1 2 3 4 5}

    # Independent decks run side by side, at most this many at once, one thread each: a
    # corner's blocks then take about as long as their longest deck, not the sum of all.
    variable width 8
    # decks written by a batch's first pass and not run yet, and the logs of those run
    variable collecting 0
    variable written [list]
    variable logs [dict create]
}

source [file join $blocks::root benches deck.tcl]

proc blocks::setup {} {
    variable dir
    variable header
    variable netlist
    variable vdd
    variable temp
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set; run through signoff"
        }
    }
    set dir [file normalize $env(SIGNOFF_DIR)]
    set header [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set vdd $env(SIGNOFF_VDD)
    if {[info exists env(SIGNOFF_TEMP)]} { set temp $env(SIGNOFF_TEMP) }
}

proc blocks::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# a project file with $ROOT filled in
proc blocks::inline {path} {
    variable root
    return [string map [list {$ROOT} $root] [read_text [file join $root $path]]]
}

# lines of a deck after its title, up to its control block
proc blocks::circuit {path} {
    set lines [lrange [split [inline $path] \n] 1 end]
    set end [lsearch -regexp $lines {^\.(control|end)\s*$}]
    if {$end >= 0} { set lines [lrange $lines 0 $end-1] }
    return [join $lines \n]
}

# Each deck gets the corner's header and cells, and its log decides: any error line or
# missing measure stops the bench. Inside a batch's first pass the deck is only written.
proc blocks::simulate {name title body {corner ""}} {
    variable dir
    variable header
    variable netlist
    variable collecting
    variable written
    variable logs
    if {[dict exists $logs $name]} { return [dict get $logs $name] }
    if {$corner eq ""} { set corner $header }
    set deck [file join $dir $name.sp]
    set channel [open $deck w]
    puts $channel "* $title"
    puts $channel ".include $corner"
    puts $channel ".include $netlist"
    puts $channel $body
    puts $channel ".end"
    close $channel
    if {$collecting} {
        lappend written $name
        return -code error -errorcode {BLOCKS WRITTEN} "$name written"
    }
    return [collect $name [launch $name]]
}

# A deck's key covers its text and every project or run-folder file that it includes, so a
# deck that another bench at the same corner has run, or is running, is read from the shared
# store in build/blocks rather than simulated again.
proc blocks::expand {path} {
    variable root
    variable dir
    set text ""
    foreach line [split [read_text $path] \n] {
        if {[string match {\**} $line]} continue
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> included]} {
            set included [file normalize $included]
            foreach folder [list $root $dir] {
                if {[string first $folder/ $included] == 0} {
                    set line [expand $included]
                    break
                }
            }
        }
        append text $line\n
    }
    return $text
}

proc blocks::key {name} {
    variable dir
    return [lindex [exec sha1sum << [expand [file join $dir $name.sp]]] 0]
}

# Runs a written deck, takes its log from the store, or finds it running for another bench.
# The run itself copies a log that ngspice closed into the store, so that no bench waits on
# another bench's reading of it. ngspice returns non-zero on some warnings, so the log
# decides. It runs in the run folder, where the kit's model checks leave their report files,
# in the first class of scripts/slot.sh, because benches wait for its log.
proc blocks::launch {name} {
    variable root
    variable slot
    variable dir
    set store [file join $root build blocks [key $name]]
    file mkdir $store
    set log [file join $dir $name.log]
    if {[file exists $store/log]} {
        file copy -force $store/log $log
        return [list ready $log]
    }
    if {[catch {open $store/lock {WRONLY CREAT EXCL}} channel]} {
        return [list waiting $log $store]
    }
    puts $channel [pid]
    close $channel
    file delete $log
    set here [pwd]
    cd $dir
    set script {sh "$4" 0 ngspice -b "$1" -o "$2" 2>&1; if tail -n 1 "$2" | grep -q '^ngspice.* done'; then cp "$2" "$3/log.$$" && mv "$3/log.$$" "$3/log"; fi}
    set pipe [open |[list sh -c $script sh [file join $dir $name.sp] $log $store $slot] r]
    cd $here
    return [list running $pipe $log]
}

# A deck whose owner stopped before its log reached the store is run again here.
proc blocks::collect {name handle} {
    set handle [lassign $handle state]
    switch $state {
        ready { return [deck::check $name [lindex $handle 0]] }
        running { return [deck::finish $name $handle] }
    }
    lassign $handle log store
    while {![file exists $store/log]} {
        set owner ""
        catch {set owner [string trim [read_text $store/lock]]}
        if {$owner ne "" && ![file exists /proc/$owner]} {
            file delete $store/lock
            return [collect $name [launch $name]]
        }
        after 2000
    }
    file copy -force $store/log $log
    return [deck::check $name $log]
}

# Calls each command twice. The first pass only writes the decks that it would simulate;
# these then run side by side, and the second pass reads their logs. A command whose first
# pass fails for another reason meets that failure again in the second.
proc blocks::batch {args} {
    variable dir
    variable width
    variable collecting
    variable written
    variable logs
    set written [list]
    set collecting 1
    foreach command $args { catch {{*}$command} }
    set collecting 0
    # running holds name and handle of each deck in flight; decks that other benches run are
    # read last
    set running [list]
    set elsewhere [list]
    set failure ""
    foreach name [concat $written [list ""]] {
        while {[llength $running] >= 2 * $width || ($name eq "" && [llength $running] > 0)} {
            set running [lassign $running oldest handle]
            if {[catch {collect $oldest $handle} text]} {
                if {$failure eq ""} { set failure $text }
            } else {
                dict set logs $oldest $text
            }
        }
        if {$name ne ""} {
            set handle [launch $name]
            if {[lindex $handle 0] eq "running"} {
                lappend running $name $handle
            } else {
                lappend elsewhere $name $handle
            }
        }
    }
    foreach {name handle} $elsewhere {
        if {[catch {collect $name $handle} text]} {
            if {$failure eq ""} { set failure $text }
        } else {
            dict set logs $name $text
        }
    }
    if {$failure ne ""} { error $failure }
}

proc blocks::measure {text deck name} {
    if {![regexp -line "^$name\\s+=\\s+(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "$deck: measure $name is missing or failed"
    }
    return $value
}

# differential DC gain in the integrating-phase network with both loops closed
proc blocks::gain_control {} {
    return {
.control
set num_threads=1
op
let shift = 0.8 - v(vbn)
alter vshift dc = shift
op
alter @vpp[acmag] = 1
alter @vpn[acmag] = 1
alter @vpn[acphase] = 180
ac dec 10 10 1k
let gain = (v(outp) - v(outn)) / (v(ap) - v(an))
let dc_gain_db = db(gain[0])
print dc_gain_db
alter @vpp[acmag] = 0
alter @vpn[acmag] = 0
alter @vpn[acphase] = 0
NOISE
quit
.endc}
}

proc blocks::ota1 {} {
    variable root
    set loop [circuit benches/ota1_loop.inc]
    set include ".include [file join $root benches ota1_loop.inc]"
    set body [string map [list $include $loop] [circuit benches/ota1_ac.sp]]
    if {[string first $loop $body] < 0} { error "ota1: benches/ota1_ac.sp no longer includes its loop" }
    # .noise needs the default sparse solver, which the header keeps
    # the probes read the voltage across each Cs1 and draw no current
    set probes "ecsp csp 0 topp botp 1\necsn csn 0 topn botn 1"
    set noise [join {
        "noise v(outp,outn) vpp dec 10 10k 10g"
        "let output_noise_uv = onoise_total * 1e6"
        "print output_noise_uv"
        "noise v(csp,csn) vpp dec 10 10k 10g"
        "let cs1_noise_uv = onoise_total * 1e6"
        "print cs1_noise_uv"
    } \n]
    set text [simulate ota1 "integrator-1 core, gain and phase-2 noise" \
        "$body\n$probes\n[string map [list NOISE $noise] [gain_control]]"]
    return [list [measure $text ota1 dc_gain_db] [measure $text ota1 output_noise_uv] [measure $text ota1 cs1_noise_uv]]
}

proc blocks::ota2 {} {
    set text [simulate ota2 "ota2 with cmfb2, gain" \
        "[circuit benches/ota2_ac.sp]\n[string map [list NOISE {}] [gain_control]]"]
    return [measure $text ota2 dc_gain_db]
}

# stage-1 charge of the input path against the DAC path, on the core with its switches
proc blocks::int1_paths {} {
    set text [simulate int1_paths "integrator-1 input path against dac path" [circuit benches/int1_paths.sp]\n[control_of benches/int1_paths.sp]]
    return [measure $text int1_paths input_ratio]
}

proc blocks::int1_settling {} {
    set text [simulate int1_step "integrator-1 settling" [circuit benches/int1_step.sp]\n[control_of benches/int1_step.sp]]
    return [measure $text int1_step settle_ns]
}

# the control block of a deck, with quit added
proc blocks::control_of {path} {
    set lines [split [inline $path] \n]
    set start [lsearch -regexp $lines {^\.control\s*$}]
    set end [lsearch -regexp $lines {^\.endc\s*$}]
    if {$start < 0 || $end < $start} { error "$path has no control block" }
    return [join [concat [lrange $lines $start $end-1] [list quit .endc]] \n]
}

# Trip points of both quantizers on one pair of thresholds, as in the core, found by a coarse
# ramp and a fine ramp as in comp_offset. The lower comparators are reached by reversing the
# ramp, on the reference bank's thresholds. Each trip error is the trip's distance beyond 0.2 V.
# A mismatch sample passes its nominal trip errors as centre, and its ramps then cover
# +-64 mV around them, with 0.25 mV steps in the fine pass, which halves its time.
proc blocks::comparators {side {corner ""} {tag ""} {centre ""}} {
    if {$side eq "upper"} {
        set polarity 1
        set output p
    } else {
        set polarity -1
        set output n
    }
    set thresholds ".include \$ROOT/benches/bank.inc"
    set nominal {0.2}
    set measured {0.2}
    if {$centre eq ""} {
        set span 0.124
        set coarse 62
        set fine 110
        set resolution 0.1m
        set low1 "{thnom - $span}"
        set low2 $low1
        set control_low1 "thnom - $span"
        set control_low2 $control_low1
    } else {
        lassign $centre error1 error2
        set span 0.064
        set coarse 32
        set fine 44
        set resolution 0.25m
        set low1 [format %.6f [expr {0.2 + $error1 / 1000.0 - $span}]]
        set low2 [format %.6f [expr {0.2 + $error2 / 1000.0 - $span}]]
        set control_low1 $low1
        set control_low2 $low2
    }

    # coarse ramp from 160 ns, fine ramp from 410 ns, one decision every 50 ns
    set coarse_stop [expr {160 + 50 * $coarse}]
    set fine_stop [expr {410 + 50 * $fine}]
    set body [string map [list POLARITY $polarity OUTPUT $output THRESHOLDS $thresholds \
        CENTRE $nominal MEASURED $measured LOW1 $low1 LOW2 $low2 CONTROL1 $control_low1 \
        CONTROL2 $control_low2 COARSE_STEPS $coarse FINE_STEPS $fine RESOLUTION $resolution \
        COARSE_LAST [expr {$coarse_stop - 240}]n COARSE_END [expr {$coarse_stop + 10}]n \
        COARSE_STOP [expr {$coarse_stop + 40}]n FINE_END [expr {$fine_stop + 10}]n \
        FINE_STOP [expr {$fine_stop + 20}]n] {
.include $ROOT/spice/quant.spice

.param vcm = 0.8
.param period = 50n
.param tfirst = 10n
.param thnom = CENTRE
.param warm = 3
.param xlo1 = LOW1
.param xlo2 = LOW2
.param xstep = 4m
.param steps = COARSE_STEPS
.param tstart = {tfirst + warm*period}
.param tstop = {tstart + steps*period}

vsup vdd 0 {vdd}

* ramps, each decision seeing one step more than the last
vramp1p src1p 0 pwl(0 {vcm + POLARITY*xlo1/2} {tstart} {vcm + POLARITY*xlo1/2} {tstop} {vcm + POLARITY*(xlo1 + steps*xstep)/2})
vramp1n src1n 0 pwl(0 {vcm - POLARITY*xlo1/2} {tstart} {vcm - POLARITY*xlo1/2} {tstop} {vcm - POLARITY*(xlo1 + steps*xstep)/2})
vramp2p src2p 0 pwl(0 {vcm + POLARITY*xlo2/2} {tstart} {vcm + POLARITY*xlo2/2} {tstop} {vcm + POLARITY*(xlo2 + steps*xstep)/2})
vramp2n src2n 0 pwl(0 {vcm - POLARITY*xlo2/2} {tstart} {vcm - POLARITY*xlo2/2} {tstop} {vcm - POLARITY*(xlo2 + steps*xstep)/2})
rsrc1p src1p v1p 1k
rsrc1n src1n v1n 1k
rsrc2p src2p v2p 1k
rsrc2n src2n v2n 1k

* stage 1 drives Cs2 and its wire, stage 2 drives Cf2 and its wire
cload1p v1p 0 250f
cload1n v1n 0 250f
cload2p v2p 0 110f
cload2n v2n 0 110f

vclock clksrc 0 pulse(0 {vdd} {tfirst - 0.25n} 0.5n 0.5n {period/2 - 0.5n} {period})
rclock clksrc ckc 100

THRESHOLDS
xquant1 v1p v1n thh thl ckc d1p d1n vdd 0 quant
xquant2 v2p v2n thh thl ckc d2p d2n vdd 0 quant
cd1p d1p 0 30f
cd1n d1n 0 30f
cd2p d2p 0 30f
cd2n d2n 0 30f

* a decision near the trip needs trtol=1, as in comp_offset
.option trtol=1

.control
set num_threads=1
save v(d1OUTPUT) v(d2OUTPUT) v(thh) v(thl) v(vdd)

* coarse pass, 4 mV a cycle
tran 1n COARSE_STOP
meas tran supply find v(vdd) at=1n
let thnom = MEASURED
let high1 = v(d1OUTPUT) / supply
let high2 = v(d2OUTPUT) / supply
meas tran first1 avg high1 from=170n to=420n
meas tran last1 avg high1 from=COARSE_LAST to=COARSE_END
meas tran count1 integ high1 from=170n to=COARSE_END
meas tran first2 avg high2 from=170n to=420n
meas tran last2 avg high2 from=COARSE_LAST to=COARSE_END
meas tran count2 integ high2 from=170n to=COARSE_END
let coarse1 = COARSE_STEPS - floor(count1 / 50n + 0.5)
let coarse2 = COARSE_STEPS - floor(count2 / 50n + 0.5)
let fine1 = CONTROL1 + (coarse1 - 1) * 4m - 5.5m
let fine2 = CONTROL2 + (coarse2 - 1) * 4m - 5.5m
set supply = "$&supply"
set fine1 = "$&fine1"
set fine2 = "$&fine2"
set first1 = "$&first1"
set last1 = "$&last1"
set first2 = "$&first2"
set last2 = "$&last2"

* fine pass over 11 mV after eight cycles for the threshold taps to settle
alterparam warm = 8
alterparam xlo1 = $fine1
alterparam xlo2 = $fine2
alterparam xstep = RESOLUTION
alterparam steps = FINE_STEPS
reset
tran 1n FINE_STOP
let high1 = v(d1OUTPUT) / $supply
let high2 = v(d2OUTPUT) / $supply
meas tran fine_high1 integ high1 from=420n to=FINE_END
meas tran fine_high2 integ high2 from=420n to=FINE_END
let count1 = FINE_STEPS - floor(fine_high1 / 50n + 0.5)
let count2 = FINE_STEPS - floor(fine_high2 / 50n + 0.5)
let trip1 = $fine1 + (count1 - 0.5) * RESOLUTION
let trip2 = $fine2 + (count2 - 0.5) * RESOLUTION

* a trip outside either ramp gives no value
if $first1 < 0.5 & $last1 > 0.5 & count1 > 0 & count1 < FINE_STEPS
  let trip1_error_mv = (trip1 - 0.2) * 1000
  print trip1_error_mv
end
if $first2 < 0.5 & $last2 > 0.5 & count2 > 0 & count2 < FINE_STEPS
  let trip2_error_mv = (trip2 - 0.2) * 1000
  print trip2_error_mv
end
quit
.endc}]
    set name comp_$side$tag
    set text [simulate $name "quantizer trip points, $side comparators" [string map [list {$ROOT} $blocks::root] $body] $corner]
    return [list [measure $text $name trip1_error_mv] [measure $text $name trip2_error_mv]]
}

# Reference error of the bank against the charge that its columns draw in one phi2: the bank
# on its bench references, first quiet for ten cycles and then switching a load of about
# 15 pF a side between VCM in phi1 and REFP or REFN in phi2, which is what 64 busy columns
# draw. Both ends of the load's swing are read at the end of phi2, with the charge from a
# sense source in series with the REFP load. RELTOL is tightened because the error is a few mV
# on 0.8 V.
proc blocks::bank_error {} {
    set load ""
    foreach side {p n} line {refp refn} {
        append load "vsense$side $line sense$side 0\n"
        append load "xs2n$side sense$side p2 plate$side 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58\n"
        append load "xs2p$side sense$side p2b plate$side vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58\n"
        append load "xs1n$side vcm p1 plate$side 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58\n"
        append load "xs1p$side vcm p1b plate$side vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58\n"
        for {set unit 1} {$unit <= 8} {incr unit} {
            append load "xc$side$unit plate$side 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30\n"
        }
    }
    set body [string map [list LOAD $load] {
.include $ROOT/benches/bank.inc
vsup vdd 0 {vdd}

* phases from cycle 10 on: phi1 from 2 to 25.5 ns and phi2 from 27.5 to 49.5 ns of each cycle,
* with phi1 held on while the bank is quiet
vp1 p1_source 0 pulse({vdd} 0 525.5n 0.2n 0.2n 23.8n 50n)
vp1b p1b_source 0 pulse(0 {vdd} 525.5n 0.2n 0.2n 23.8n 50n)
vp2 p2_source 0 pulse(0 {vdd} 527.5n 0.2n 0.2n 21.8n 50n)
vp2b p2b_source 0 pulse({vdd} 0 527.5n 0.2n 0.2n 21.8n 50n)
rp1 p1_source p1 100
rp1b p1b_source p1b 100
rp2 p2_source p2 100
rp2b p2b_source p2b 100

LOAD
.options reltol=1e-5
.save v(refp) v(refn) i(vsensep)

.control
set num_threads=1
tran 0.1n 1000n
let reference = v(refp) - v(refn)
meas tran quiet find reference at=499.3n
meas tran busy find reference at=999.3n
meas tran charge integ i(vsensep) from=977.5n to=999.5n
let bank_charge_pc = charge * 1e12
let bank_error_mv_pc = (quiet - busy) * 1000 / bank_charge_pc
let bank_quiet_mv = quiet * 1000
let bank_busy_mv = busy * 1000
print bank_quiet_mv bank_busy_mv bank_charge_pc
print bank_error_mv_pc
quit
.endc}]
    set text [simulate bank_error "reference bank under a charge load" [string map [list {$ROOT} $blocks::root] $body]]
    return [list [measure $text bank_error bank_error_mv_pc] [measure $text bank_error bank_charge_pc] \
        [measure $text bank_error bank_quiet_mv] [measure $text bank_error bank_busy_mv]]
}

# A mismatch sample's header is its corner's with mismatch switched on and its own seed.
proc blocks::sample_header {seed} {
    variable dir
    variable header
    set text [read_text $header]
    set count 0
    incr count [regsub -line {^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$} $text {.param MC_MM_SWITCH=1} text]
    incr count [regsub -line {^\.option\s+seed\s*=\s*\d+\s*$} $text ".option seed=$seed" text]
    if {$count != 2} { error "comparator offset: $header has no MC_MM_SWITCH=0 or no seed line" }
    set path [file join $dir header_seed$seed.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Offset of every comparator of both decks in each seed, against the same comparator's
# nominal trip at this corner. The four comparators are the same cell, so their offsets are
# pooled into one sigma.
proc blocks::comparator_offsets {nominal} {
    variable seeds
    set commands [list]
    foreach seed $seeds {
        set corner [sample_header $seed]
        lappend commands [list comparators upper $corner _seed$seed [lrange $nominal 0 1]] \
            [list comparators lower $corner _seed$seed [lrange $nominal 2 3]]
    }
    batch {*}$commands
    set offsets [list]
    foreach seed $seeds {
        set corner [sample_header $seed]
        set trips [concat [comparators upper $corner _seed$seed [lrange $nominal 0 1]] \
            [comparators lower $corner _seed$seed [lrange $nominal 2 3]]]
        foreach trip $trips reference $nominal {
            lappend offsets [expr {$trip - $reference}]
        }
    }
    set count [llength $offsets]
    set mean [expr {[tcl::mathop::+ {*}$offsets] / $count}]
    set sum 0.0
    foreach offset $offsets { set sum [expr {$sum + pow($offset - $mean, 2)}] }
    return [list [expr {sqrt($sum / ($count - 1))}] $count $mean]
}

# the corner's MIM capacitance per um2 and its edge growth, from the header's parameter file
proc blocks::mim_parameters {} {
    variable header
    set text [read_text $header]
    set factor 1.0
    regexp -line {^\.param\s+corner_factor\s*=\s*(\S+)} $text -> factor
    if {![regexp -line {^\.include\s+(\S*parameters_cap_\w+\.spice)} $text -> path]} {
        error "capacitors: the header names no capacitor parameter file"
    }
    set values [read_text $path]
    set result [dict create]
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
        if {![regexp -line "^\\.param\\s+$name\\s*=\\s*\\{(\[^\}\]*)\\}" $values -> formula]} {
            error "capacitors: $path has no $name"
        }
        dict set result $name [expr [string map [list corner_factor $factor] $formula]]
    }
    if {![regexp -line {^\.include\s+(\S*models_global\.spice)} $text -> path]
        || ![regexp -line {sw_mm_cmim\s*=\s*([0-9.eE+-]+)} [read_text $path] -> mismatch]} {
        error "capacitors: the header names no MIM mismatch coefficient"
    }
    set scale 1.0
    regexp -line {^\.param\s+mismatch_factor\s*=\s*(\S+)} $text -> scale
    dict set result sw_mm_cmim [expr {$mismatch * $scale}]
    return $result
}

# capacitance between each pair of nets of one subcircuit, MIM devices and plain capacitors,
# with the variance of the MIM mismatch in the kit's model
proc blocks::capacitances {text cell} {
    set mim [mim_parameters]
    set area [dict get $mim sw_cap_mim_ca]
    set grow [expr {[dict get $mim sw_cap_mim_dw] * 1e6}]
    set mismatch [dict get $mim sw_mm_cmim]
    set lines [split [string map [list "\n+" " "] $text] \n]
    set start [lsearch -regexp -nocase $lines "^\\.subckt\\s+$cell\\s"]
    if {$start < 0} { error "capacitors: no subcircuit $cell" }
    set pairs [dict create]
    foreach line [lrange $lines $start+1 end] {
        if {[regexp -nocase {^\.ends} $line]} break
        set line [lindex [split $line {$}] 0]
        if {[regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$} $line -> a b parameters]} {
            set w ""
            set l ""
            set mult 1
            regexp -nocase {\mw\s*=\s*([0-9.eE+-]+)} $parameters -> w
            regexp -nocase {\ml\s*=\s*([0-9.eE+-]+)} $parameters -> l
            regexp -nocase {\mmult\s*=\s*([0-9.eE+-]+)} $parameters -> mult
            if {$w eq "" || $l eq ""} { error "capacitors: no size in $line" }
            set size [expr {($w + $grow) * ($l + $grow)}]
            set value [expr {$area * $size * $mult}]
            set variance [expr {pow($value * $mismatch / sqrt($size * $mult), 2)}]
        } elseif {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$} $line -> a b value]} {
            set variance 0.0
        } else {
            continue
        }
        set key [lsort [list [string tolower $a] [string tolower $b]]]
        if {![dict exists $pairs $key]} { dict set pairs $key {0.0 0.0} }
        lassign [dict get $pairs $key] total spread
        dict set pairs $key [list [expr {$total + $value}] [expr {$spread + $variance}]]
    }
    return $pairs
}

# capacitance from any net of one group to any net of another, and its variance
proc blocks::between {pairs from to} {
    set total 0.0
    set spread 0.0
    foreach a $from {
        foreach b $to {
            set key [lsort [list $a $b]]
            if {[dict exists $pairs $key]} {
                lassign [dict get $pairs $key] value variance
                set total [expr {$total + $value}]
                set spread [expr {$spread + $variance}]
            }
        }
    }
    return [list $total $spread]
}

# Relative sigma of a ratio of two capacitors of one side. The differential ratio is the
# mean of the two sides' ratios, which halves the variance.
proc blocks::ratio_sigma {numerator denominator} {
    lassign $numerator top top_variance
    lassign $denominator bottom bottom_variance
    return [expr {sqrt(($top_variance / ($top * $top) + $bottom_variance / ($bottom * $bottom)) / 2)}]
}

# Every capacitance from a side's virtual-ground nets (top plates, Cf plate, pair gate) to the
# bottom plates counts as Cs1 and to the outputs as Cf1. Couplings to the other side subtract,
# because the signal there is opposite.
proc blocks::int1_ratio {} {
    variable netlist
    variable sigma
    set pairs [capacitances [read_text $netlist] int1_core]
    set plus {topp vgp gatep}
    set minus {topn vgn gaten}
    set cs [expr {([lindex [between $pairs $plus vinp] 0] - [lindex [between $pairs $plus vinn] 0]
                   + [lindex [between $pairs $minus vinn] 0] - [lindex [between $pairs $minus vinp] 0]) / 2}]
    set cf [expr {([lindex [between $pairs $plus v1p] 0] - [lindex [between $pairs $plus v1n] 0]
                   + [lindex [between $pairs $minus v1n] 0] - [lindex [between $pairs $minus v1p] 0]) / 2}]
    if {$cs <= 0 || $cf <= 0} { error "capacitors: no Cs1 or Cf1 in int1_core" }
    dict set sigma cs1_cf1 [ratio_sigma [between $pairs $plus vinp] [between $pairs $plus v1p]]
    return [list [expr {$cs / $cf}] $cs $cf]
}

proc blocks::int2_ratios {} {
    variable sigma
    set pairs [capacitances [inline spice/int2.spice] int2]
    set cf [expr {([lindex [between $pairs vgp v2p] 0] + [lindex [between $pairs vgn v2n] 0]) / 2}]
    if {$cf <= 0} { error "capacitors: no Cf2 in int2" }
    set ratios [list]
    foreach plate {sam cd cr} name {cs2_cf2 cd2_cf2 cr2_cf2} {
        set c [expr {([lindex [between $pairs topp ${plate}p] 0] + [lindex [between $pairs topn ${plate}n] 0]) / 2}]
        if {$c <= 0} { error "capacitors: no capacitor on ${plate}p in int2" }
        dict set sigma $name [ratio_sigma [between $pairs topp ${plate}p] [between $pairs vgp v2p]]
        lappend ratios [expr {$c / $cf}]
    }
    return $ratios
}

# every parameter of the model at this corner, without mismatch
proc blocks::parameters {} {
    variable netlist
    variable int1_window_ns
    variable boltzmann
    variable temp
    variable figures
    variable sigma
    set bank [regexp -nocase -line {^\.subckt\s+refbank\s} [read_text $netlist]]
    set commands {ota1 ota2 int1_settling {comparators upper} {comparators lower} int1_paths}
    if {$bank} { lappend commands bank_error }
    batch {*}$commands
    lassign [ota1] ota1_gain output_noise_uv cs1_noise_uv
    set ota2_gain [ota2]
    set settle [int1_settling]
    lassign [comparators upper] comp1_upper comp2_upper
    lassign [comparators lower] comp1_lower comp2_lower
    lassign [int1_ratio] cs1_cf1 cs1
    lassign [int2_ratios] cs2_cf2 cd2_cf2 cr2_cf2

    # Integrator 3 is built from the integrator-2 cells with the same units and ratios, so it
    # takes ota2's gain and int2's ratios, each ratio with a mismatch draw of its own.
    # Quantizer 3 is quantizer 2's strongarm pair on the same bank thresholds, and V3 carries
    # the same Cf and wire load that V2 carries in the comparator deck, so it takes quantizer 2's
    # simulated trips.
    foreach plate {cs cd cr} {
        dict set sigma ${plate}3_cf3 [dict get $sigma ${plate}2_cf2]
    }

    set input_ratio [int1_paths]

    # the bank's reference error enters once the bench's cells hold the bank
    set bank_error 0
    if {$bank} {
        lassign [bank_error] bank_error charge quiet busy
        dict set figures bank_charge_pc [format %.3f $charge]
        dict set figures bank_quiet_mv [format %.3f $quiet]
        dict set figures bank_busy_mv [format %.3f $busy]
    }

    # Input-referred noise of one sample, an estimate. Cs1 samples kT/C on both sides in phi1.
    # The virtual-ground node holds its charge through phi2, so when the top-plate switch opens
    # Cf1 keeps q = -Cs1 (vtop - vbottom) of the phase-2 noise; the rest of the output noise
    # leaves with the phase. The input enters as Cs1 u, so
    #     un^2 = 2 k T / Cs1 + vcs^2
    # with vcs the differential noise across Cs1 in the phase-2 network (.noise, 10 kHz to 10 GHz).
    set ktc [expr {2 * $boltzmann * ($temp + 273.15) / $cs1}]
    set noise [expr {sqrt($ktc + pow($cs1_noise_uv * 1e-6, 2)) * 1e6}]
    dict set figures noise_ktc_uv [format %.2f [expr {sqrt($ktc) * 1e6}]]
    dict set figures noise_phase2_output_uv [format %.2f $output_noise_uv]
    dict set figures noise_phase2_cs1_uv [format %.2f $cs1_noise_uv]
    dict set figures noise_output_referral_uv \
        [format %.2f [expr {sqrt($ktc + pow($output_noise_uv * 1e-6 / $cs1_cf1, 2)) * 1e6}]]

    return [dict create \
        ota1_gain_db [format %.3f $ota1_gain] \
        ota2_gain_db [format %.3f $ota2_gain] \
        ota3_gain_db [format %.3f $ota2_gain] \
        int1_settle_ns [format %.3f $settle] \
        int1_window_ns $int1_window_ns \
        comp1_upper_mv [format %.2f $comp1_upper] \
        comp1_lower_mv [format %.2f $comp1_lower] \
        comp2_upper_mv [format %.2f $comp2_upper] \
        comp2_lower_mv [format %.2f $comp2_lower] \
        comp3_upper_mv [format %.2f $comp2_upper] \
        comp3_lower_mv [format %.2f $comp2_lower] \
        cs1_cf1 [format %.6f $cs1_cf1] \
        input_ratio [format %.6f $input_ratio] \
        cs2_cf2 [format %.6f $cs2_cf2] \
        cd2_cf2 [format %.6f $cd2_cf2] \
        cr2_cf2 [format %.6f $cr2_cf2] \
        cs3_cf3 [format %.6f $cs2_cf2] \
        cd3_cf3 [format %.6f $cd2_cf2] \
        cr3_cf3 [format %.6f $cr2_cf2] \
        noise_uv [format %.2f $noise] \
        noise_seed 1 \
        bank_error_mv_pc [format %.5f $bank_error] \
        bank_columns 64]
}
