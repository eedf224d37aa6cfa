# compile and run the real-number model in its harness, and its parameter files

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable names {
        ota1_gain_db ota2_gain_db ota3_gain_db int1_settle_ns int1_window_ns
        comp1_upper_mv comp1_lower_mv comp2_upper_mv comp2_lower_mv comp3_upper_mv comp3_lower_mv
        cs1_cf1 cs2_cf2 cd2_cf2 cr2_cf2 cs3_cf3 cd3_cf3 cr3_cf3 noise_uv noise_seed
        input_ratio bank_error_mv_pc bank_columns
    }
}

source [file join $model::root scripts cascade.tcl]

proc model::compile {dir} {
    variable root
    set vvp [file join [file normalize $dir] tb_model.vvp]
    exec iverilog -g2012 -Wall -o $vvp \
        [file join $root model tb_model.sv] [file join $root model antova_model.sv] \
        [file join $root rtl sequencer.sv]
    return $vvp
}

# stimulus is either {dc PATH} or {sine DBFS BIN FRAMES}; a dc run can also write its
# per-cycle decisions. The mode is one of cascade's modes.
proc model::run {vvp params words stimulus {decisions ""} {mode specification}} {
    return [finish [start $vvp $params $words $stimulus $decisions $mode]]
}

# the model in the background; finish waits for it, so that independent runs go side by side
proc model::start {vvp params words stimulus {decisions ""} {mode specification}} {
    set pins [dict get [cascade::mode $mode] pins]
    switch [lindex $stimulus 0] {
        dc {
            set plusargs [list +dc=[lindex $stimulus 1]]
            if {$decisions ne ""} {
                file delete $decisions
                lappend plusargs +decisions=$decisions
            }
        }
        sine {
            lassign $stimulus - dbfs bin frames
            set plusargs [list +sine_dbfs=$dbfs +sine_bin=$bin +frames=$frames]
        }
        default { error "model: unknown stimulus $stimulus" }
    }
    file delete $words
    set pipe [open |[list vvp -n $vvp +params=$params +words=$words +mode=$pins {*}$plusargs 2>@1] r]
    return [list $pipe $words $decisions]
}

proc model::finish {handle} {
    lassign $handle pipe words decisions
    set output [read $pipe]
    # vvp reports $fatal on stdout with exit status 1
    if {[catch {close $pipe}]} {
        error "model: the model run failed: [string trim $output]"
    }
    if {![file exists $words]} {
        error "model: the model run wrote no words: $output"
    }
    if {$decisions ne "" && ![file exists $decisions]} {
        error "model: the model run wrote no decisions: $output"
    }
    return $words
}

# Frame number -> {d1[1..16] d2[2..17]} from a two-stage file, whose first line is
# "frames N", or {d1[1..M] d2[2..M+1] d3[3..M+2]} from a three-stage one, whose first line is
# "frames N stages 3 osr M".
proc model::read_decisions {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [lindex $lines 0]
    if {[regexp {^frames\s+(\d+)$} $header -> count]} {
        set stages 2
        set osr 16
    } elseif {[regexp {^frames\s+(\d+)\s+stages\s+3\s+osr\s+(\d+)$} $header -> count osr]} {
        set stages 3
    } else {
        error "model: $path does not start with a line 'frames N' or 'frames N stages 3 osr M'"
    }
    set result [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $stages * $osr + 1} {
            error "model: $path holds a line of [llength $fields] fields: $line"
        }
        foreach field $fields {
            if {![string is integer -strict $field]} { error "model: $path holds $field in: $line" }
        }
        set decisions [list]
        for {set stage 0} {$stage < $stages} {incr stage} {
            lappend decisions [lrange $fields [expr {$stage * $osr + 1}] [expr {($stage + 1) * $osr}]]
        }
        dict set result [lindex $fields 0] $decisions
    }
    if {[dict size $result] != $count} {
        error "model: $path holds [dict size $result] frames of $count"
    }
    return $result
}

proc model::read_params {path} {
    set channel [open $path]
    set params [dict create]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            close $channel
            error "model: $path holds an unparsed line: $line"
        }
        dict set params $name $value
    }
    close $channel
    return $params
}

proc model::write_params {path params} {
    variable names
    set channel [open $path w]
    foreach name $names {
        if {![dict exists $params $name]} {
            close $channel
            error "model: parameter $name has no value"
        }
        puts $channel "$name = [dict get $params $name]"
    }
    close $channel
    return $path
}
