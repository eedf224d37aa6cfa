namespace eval ota1 {
    variable origin {66.0 2.0}
    variable pins {}

    proc paint_box {layer x1 y1 x2 y2} {
        variable origin
        lassign $origin ox oy
        box [expr {$x1 + $ox}]um [expr {$y1 + $oy}]um [expr {$x2 + $ox}]um [expr {$y2 + $oy}]um
        paint $layer
    }

    # the metal pads widen a 0.23 um strip enough for the via's end overlap
    proc via1 {x y} {
        paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        paint_box metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    proc via2 {x y} {
        paint_box metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        paint_box via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }

    proc bus {y x1 x2} { paint_box metal2 [expr {min($x1, $x2) - 0.3}] [expr {$y - 0.25}] [expr {max($x1, $x2) + 0.3}] [expr {$y + 0.25}] }

    proc trunk {x y1 y2} { paint_box metal3 [expr {$x - 0.3}] [expr {min($y1, $y2) - 0.3}] [expr {$x + 0.3}] [expr {max($y1, $y2) + 0.3}] }

    # m1 rail or pad up to metal3
    proc stack {x y} {
        via1 $x $y
        via2 $x $y
    }

    proc pin {net x y} {
        variable pins
        variable origin
        lassign $origin ox oy
        paint_box metal3 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
        dict lappend pins $net [list metal3 [expr {$x - 0.6 + $ox}] [expr {$y - 0.6 + $oy}] [expr {$x + 0.6 + $ox}] [expr {$y + 0.6 + $oy}]]
    }

    # place one gencell centred at x, with its well edge at base (bottom, or top when flipped)
    proc unit {name model w l nf x base {mirror 0} {flip 0} {tied 1}} {
        variable origin
        lassign $origin ox oy
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$model ota1_$name w $w l $l nf $nf topc 1 botc 0 viagb 100
        select cell ota1_$name
        lassign [box values] x1 y1 x2 y2
        set width [expr {($x2 - $x1) / 200.0}]
        set height [expr {($y2 - $y1) / 200.0}]
        if {$mirror} { sideways }
        if {$flip} { upsidedown }
        set bottom [expr {$flip ? $base - $height : $base}]
        move to [expr {$x - $width / 2 + $ox}]um [expr {$bottom + $oy}]um
        select clear

        set pitch [expr {$l + 0.29}]
        set strips {}
        for {set k 0} {$k <= $nf} {incr k} {
            set offset [expr {($k - $nf / 2.0) * $pitch}]
            lappend strips [expr {$mirror ? $x - $offset : $x + $offset}]
        }
        set sorted [lsort -real $strips]
        set left [expr {[lindex $sorted 0] + 0.165}]
        set right [expr {[lindex $sorted end] - 0.165}]
        set top [expr {$bottom + $height}]
        if {$flip} {
            set dtop [expr {$top - 0.74}]
            set dbot [expr {$dtop - $w}]
            set bar [list [expr {$dbot - 0.44}] [expr {$dbot - 0.16}]]
            set rail [list [expr {$top - 0.45}] [expr {$top - 0.1}]]
        } else {
            set dbot [expr {$bottom + 0.74}]
            set dtop [expr {$dbot + $w}]
            set bar [list [expr {$dtop + 0.16}] [expr {$dtop + 0.44}]]
            set rail [list [expr {$bottom + 0.1}] [expr {$bottom + 0.45}]]
        }

        # gate bar across the top contacts
        paint_box metal1 $left [lindex $bar 0] $right [lindex $bar 1]

        # sources that share the bulk net go straight to the rail
        if {$tied} {
            for {set k 0} {$k <= $nf} {incr k 2} {
                set sx [lindex $strips $k]
                if {$flip} {
                    paint_box metal1 [expr {$sx - 0.115}] $dtop [expr {$sx + 0.115}] [lindex $rail 1]
                } else {
                    paint_box metal1 [expr {$sx - 0.115}] [lindex $rail 0] [expr {$sx + 0.115}] $dbot
                }
            }
        }

        set sources {}
        set drains {}
        for {set k 0} {$k <= $nf} {incr k} {
            if {$k % 2} { lappend drains [lindex $strips $k] } else { lappend sources [lindex $strips $k] }
        }
        return [dict create x $x s $sources d $drains dbot $dbot dtop $dtop \
                    bar $bar rail $rail left [expr {$x - $width / 2}] right [expr {$x + $width / 2}] \
                    bottom $bottom top $top flip $flip]
    }

    # bus slot inside the diffusion, counted from the rail side
    proc slot {u n} {
        if {[dict get $u flip]} {
            return [expr {[dict get $u dtop] - 1.0 - 1.2 * ($n - 1)}]
        }
        return [expr {[dict get $u dbot] + 1.0 + 1.2 * ($n - 1)}]
    }

    # the stub starts on the bar, so that it never reaches a strip below
    proc gate {u x y} {
        lassign [dict get $u bar] low high
        if {[dict get $u flip]} {
            paint_box metal1 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] $high
        } else {
            paint_box metal1 [expr {$x - 0.15}] $low [expr {$x + 0.15}] [expr {$y + 0.25}]
        }
        via1 $x $y
    }

    proc strap {u role y {extend {}}} {
        set xs [dict get $u $role]
        foreach x $xs { via1 $x $y }
        bus $y [tcl::mathfunc::min {*}$xs {*}$extend] [tcl::mathfunc::max {*}$xs {*}$extend]
    }

    # The kit's own ring vias (viagb and the like) crowd the corners of a ring this narrow and
    # fail mcon spacing, so the ring's metal is drawn over it here instead.
    proc resistor {name l x bottom} {
        variable origin
        lassign $origin ox oy
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 ota1_$name l $l
        select cell ota1_$name
        lassign [box values] x1 y1 x2 y2
        set width [expr {($x2 - $x1) / 200.0}]
        set height [expr {($y2 - $y1) / 200.0}]
        move to [expr {$x - $width / 2 + $ox}]um [expr {$bottom + $oy}]um
        select clear
        set inset 0.18
        ptap_ring [expr {$x - $width / 2 + $inset}] [expr {$bottom + $inset}] \
            [expr {$x + $width / 2 - $inset}] [expr {$bottom + $height - $inset}] 0
        return [list [expr {$bottom + 1.9125}] [expr {$bottom + $height - 1.9125}]]
    }

    # p-tap ring drawn the way the device generator draws its own, with metal1 all round;
    # over a ring that the generator drew, only the metal is added
    proc ptap_ring {x1 y1 x2 y2 {tap 1}} {
        set t 0.17
        foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $t}] $x1 [expr {$y2 - $t}] $x2 $y2 \
                               $x1 $y1 [expr {$x1 + $t}] $y2 [expr {$x2 - $t}] $y1 $x2 $y2] {
            if {$tap} {
                paint_box psubdiff $a $b $c $d
                paint_box locali $a $b $c $d
            }
            paint_box metal1 [expr {$a - 0.03}] [expr {$b - 0.03}] [expr {$c + 0.03}] [expr {$d + 0.03}]
        }
        set layers [expr {$tap ? {psubdiffcont mcon} : {mcon}}]
        foreach layer $layers {
            paint_box $layer [expr {$x1 + 0.48}] $y1 [expr {$x2 - 0.48}] [expr {$y1 + $t}]
            paint_box $layer [expr {$x1 + 0.48}] [expr {$y2 - $t}] [expr {$x2 - 0.48}] $y2
            paint_box $layer $x1 [expr {$y1 + 0.48}] [expr {$x1 + $t}] [expr {$y2 - 0.48}]
            paint_box $layer [expr {$x2 - $t}] [expr {$y1 + 0.48}] $x2 [expr {$y2 - 0.48}]
        }
    }

    proc draw {} {
        variable pins
        variable origin
        set pins {}
        lassign $origin ox oy

        # row heights and channel slots
        set n1 0.0
        set c1 [list [expr {$n1 + 11.69 + 0.8}] [expr {$n1 + 11.69 + 1.8}]]
        set n2 14.69
        set n2top [expr {$n2 + 11.79}]
        set c2 [list [expr {$n2top + 0.8}] [expr {$n2top + 1.8}] [expr {$n2top + 2.8}]]
        set p1 [expr {$n2top + 4.2}]
        set p1top [expr {$p1 + 13.84}]
        set c3 [list [expr {$p1top + 0.8}] [expr {$p1top + 1.8}] [expr {$p1top + 2.8}]]
        set p2 [expr {$p1top + 3.8}]
        set p2top [expr {$p2 + 13.84}]
        set ringlow [expr {$p2top + 1.0}]
        set p3 [expr {$ringlow + 0.17 + 1.17}]
        set p3top [expr {$p3 + 11.84}]
        set c5 [list [expr {$p3top + 0.8}] [expr {$p3top + 1.8}]]
        set p4 [expr {$p3top + 3.0}]
        set p4top [expr {$p4 + 11.84}]
        set ringhigh [expr {$p4top + 1.17}]
        set pinrow [expr {$ringhigh + 1.2}]

        # folding sinks, ABBA, with the common-mode sinks outside
        set ms_width [expr {5 * 4.29 + 1.67}]
        set mk_width [expr {2.29 + 1.67}]
        set n1units {}
        foreach {name model w l nf x mirror} [list \
                MK1 nfet_01v8 6 2 1 [expr {-2 * $ms_width - $mk_width / 2}] 0 \
                MS1a nfet_01v8 9.9 4 5 [expr {-1.5 * $ms_width}] 0 \
                MS2a nfet_01v8 9.9 4 5 [expr {-0.5 * $ms_width}] 0 \
                MS2b nfet_01v8 9.9 4 5 [expr {0.5 * $ms_width}] 1 \
                MS1b nfet_01v8 9.9 4 5 [expr {1.5 * $ms_width}] 1 \
                MK2 nfet_01v8 6 2 1 [expr {2 * $ms_width + $mk_width / 2}] 1] {
            dict set n1units $name [unit $name $model $w $l $nf $x $n1 $mirror]
        }
        set edge [expr {2 * $ms_width + $mk_width}]
        set rail [dict get [dict get $n1units MK1] rail]
        paint_box metal1 -$edge [lindex $rail 0] $edge [lindex $rail 1]
        set n1rail [expr {([lindex $rail 0] + [lindex $rail 1]) / 2}]

        set xa_n1 [slot [dict get $n1units MK1] 1]
        set xb_n1 [slot [dict get $n1units MK1] 2]
        foreach name {MK1 MS1a MS1b} { foreach x [dict get [dict get $n1units $name] d] { via1 $x $xa_n1 } }
        foreach name {MK2 MS2a MS2b} { foreach x [dict get [dict get $n1units $name] d] { via1 $x $xb_n1 } }
        set dl [dict get [dict get $n1units MK1] d]
        set dr [dict get [dict get $n1units MK2] d]
        bus $xa_n1 [lindex $dl 0] [lindex [dict get [dict get $n1units MS1b] d] 0]
        bus $xb_n1 [lindex [dict get [dict get $n1units MS2a] d] 0] [lindex $dr 0]

        # sink gates: CMC below VBF
        foreach name {MK1 MK2} { gate [dict get $n1units $name] [dict get [dict get $n1units $name] x] [lindex $c1 0] }
        foreach name {MS1a MS2a MS2b MS1b} { gate [dict get $n1units $name] [dict get [dict get $n1units $name] x] [lindex $c1 1] }
        bus [lindex $c1 0] [dict get [dict get $n1units MK1] x] [dict get [dict get $n1units MK2] x]
        bus [lindex $c1 1] -43.0 [dict get [dict get $n1units MS1b] x]
        via2 24.0 [lindex $c1 0]
        pin CMC 24.0 [lindex $c1 0]

        # nmos cascodes, mirrored about the axis
        set mc_width [expr {3 * 1.29 + 1.67}]
        set mc1 [unit MC1 nfet_01v8_lvt 10 1 3 [expr {-$mc_width / 2}] $n2 0 0 0]
        set mc2 [unit MC2 nfet_01v8_lvt 10 1 3 [expr {$mc_width / 2}] $n2 1 0 0]
        strap $mc1 s [slot $mc1 1] -4.5
        strap $mc2 s [slot $mc2 1] 4.5
        strap $mc1 d [slot $mc1 2] -8.0
        strap $mc2 d [slot $mc2 2] 8.0
        gate $mc1 [dict get $mc1 x] [lindex $c2 1]
        gate $mc2 [dict get $mc2 x] [lindex $c2 1]

        # bias columns, outermost first: MB5/MB6, MB3/MB4, MB7/MB8, MB1/MB2, MB0
        set xcol {-55.285 -50.035 -43.785 -37.535 -31.285}
        set mb6 [unit MB6 nfet_01v8 10 4 1 [lindex $xcol 0] $n2]
        set mb4 [unit MB4 nfet_01v8_lvt 10 1 1 [lindex $xcol 1] $n2]
        set mb8 [unit MB8 nfet_01v8 10 4 1 [lindex $xcol 2] $n2]
        set mb2 [unit MB2 nfet_01v8 6 2 1 [lindex $xcol 3] $n2]
        set rail [dict get $mc1 rail]
        paint_box metal1 [dict get $mb6 left] [lindex $rail 0] 28.0 [lindex $rail 1]
        set n2rail [expr {([lindex $rail 0] + [lindex $rail 1]) / 2}]

        set p1units {}
        foreach {name model w l nf x} [list \
                MB5 pfet_01v8_lvt 10 1 2 [lindex $xcol 0] \
                MB3 pfet_01v8_lvt 12 2 2 [lindex $xcol 1] \
                MB7 pfet_01v8_lvt 12 2 2 [lindex $xcol 2] \
                MB1 pfet_01v8_lvt 12 2 2 [lindex $xcol 3] \
                MB0 pfet_01v8_lvt 12 2 2 [lindex $xcol 4]] {
            dict set p1units $name [unit $name $model $w $l $nf $x $p1]
        }

        # top sources and pmos cascodes, ABBA each, cascodes inside
        set mu_width [expr {3 * 2.29 + 1.67}]
        set mpc_width [expr {3 * 1.29 + 1.67}]
        set order [list MPC2 $mpc_width MPC1 $mpc_width MU2 $mu_width MU1 $mu_width]
        set x 0.0
        foreach {name width} $order {
            set centre [expr {$x + $width / 2}]
            set model pfet_01v8_lvt
            if {[string match MU* $name]} {
                set tied 1
                set size {12 2 3}
            } else {
                set tied 0
                set size {10 1 3}
            }
            dict set p1units ${name}a [unit ${name}a $model {*}$size -$centre $p1 0 0 $tied]
            dict set p1units ${name}b [unit ${name}b $model {*}$size $centre $p1 1 0 $tied]
            set x [expr {$x + $width}]
        }
        set rail [dict get [dict get $p1units MB5] rail]
        paint_box metal1 [dict get [dict get $p1units MB5] left] [lindex $rail 0] $x [lindex $rail 1]
        set p1rail [expr {([lindex $rail 0] + [lindex $rail 1]) / 2}]

        set ref [dict get $p1units MU1a]
        set q [lmap n {1 2 3 4} { slot $ref $n }]
        set ya {}
        set yb {}
        set outn {}
        set outp {}
        foreach side {a b} {
            lappend ya {*}[dict get [dict get $p1units MU1$side] d] {*}[dict get [dict get $p1units MPC1$side] s]
            lappend yb {*}[dict get [dict get $p1units MU2$side] d] {*}[dict get [dict get $p1units MPC2$side] s]
            lappend outn {*}[dict get [dict get $p1units MPC1$side] d]
            lappend outp {*}[dict get [dict get $p1units MPC2$side] d]
        }
        foreach {xs y extend} [list $ya [lindex $q 0] {} $yb [lindex $q 1] {} $outn [lindex $q 2] {} $outp [lindex $q 3] {-8.0 8.0}] {
            foreach xv $xs { via1 $xv $y }
            bus $y [tcl::mathfunc::min {*}$xs {*}$extend] [tcl::mathfunc::max {*}$xs {*}$extend]
        }

        foreach name [dict keys $p1units] {
            set u [dict get $p1units $name]
            switch -glob $name {
                MB5 { gate $u [dict get $u x] [lindex $c3 0] }
                MPC* { gate $u [dict get $u x] [lindex $c3 1] }
                default { gate $u [expr {[dict get $u x] - 0.8}] [lindex $c3 2] }
            }
        }

        # tail, four units upside down so that its gates face the top sources
        set p2units {}
        set mt_width [expr {8 * 2.29 + 1.67}]
        foreach {name x mirror} [list MTa [expr {-1.5 * $mt_width}] 0 MTb [expr {-0.5 * $mt_width}] 0 \
                                     MTc [expr {0.5 * $mt_width}] 1 MTd [expr {1.5 * $mt_width}] 1] {
            set u [unit $name pfet_01v8_lvt 12 2 8 $x $p2top $mirror 1]
            dict set p2units $name $u
            gate $u [expr {$x + 0.8}] [lindex $c3 2]
        }
        set rail [dict get [dict get $p2units MTa] rail]
        paint_box metal1 [expr {-2 * $mt_width}] [lindex $rail 0] [expr {2 * $mt_width}] [lindex $rail 1]
        set p2rail [expr {([lindex $rail 0] + [lindex $rail 1]) / 2}]
        set tail_p2 [slot [dict get $p2units MTa] 1]
        set tails {}
        foreach name [dict keys $p2units] { lappend tails {*}[dict get [dict get $p2units $name] d] }
        foreach xv $tails { via1 $xv $tail_p2 }
        bus $tail_p2 [tcl::mathfunc::min {*}$tails] [tcl::mathfunc::max {*}$tails]

        bus [lindex $c3 0] [lindex $xcol 0] -54.5
        bus [lindex $c3 1] -57.0 [dict get [dict get $p1units MPC1b] x]
        bus [lindex $c3 2] [expr {[lindex $xcol 1] - 0.8}] [expr {1.5 * $mt_width + 0.8}]

        # input pair: ABBA below, BAAB above, facing each other across the gate channel
        set mp_width [expr {8 * 1.29 + 1.67}]
        set p3units {}
        set p4units {}
        foreach {name x mirror} [list A1 -1.5 0 B1 -0.5 0 B2 0.5 1 A2 1.5 1] {
            set device [expr {[string index $name 0] eq "A" ? "MP1" : "MP2"}]
            set u [unit ${device}_lo$name pfet_01v8_lvt 10 1 8 [expr {$x * $mp_width}] $p3 $mirror]
            dict set p3units $name $u
            gate $u [expr {$x * $mp_width - 1.5}] [lindex $c5 [expr {$device eq "MP1" ? 0 : 1}]]
        }
        foreach {name x mirror} [list B1 -1.5 0 A1 -0.5 0 A2 0.5 1 B2 1.5 1] {
            set device [expr {[string index $name 0] eq "A" ? "MP1" : "MP2"}]
            set u [unit ${device}_hi$name pfet_01v8_lvt 10 1 8 [expr {$x * $mp_width}] $p4top $mirror 1]
            dict set p4units $name $u
            gate $u [expr {$x * $mp_width + 1.5}] [lindex $c5 [expr {$device eq "MP1" ? 0 : 1}]]
        }
        bus [lindex $c5 0] [expr {-1.5 * $mp_width - 1.5}] [expr {1.5 * $mp_width + 1.5}]
        bus [lindex $c5 1] [expr {-1.5 * $mp_width - 1.5}] [expr {1.5 * $mp_width + 1.5}]
        foreach units [list $p3units $p4units] {
            set ref [dict get $units A1]
            set rail [dict get $ref rail]
            paint_box metal1 [expr {-2 * $mp_width}] [lindex $rail 0] [expr {2 * $mp_width}] [lindex $rail 1]
            foreach {net n} {A 1 B 2} {
                set y [slot $ref $n]
                set xs {}
                foreach name [list ${net}1 ${net}2] { lappend xs {*}[dict get [dict get $units $name] d] }
                foreach xv $xs { via1 $xv $y }
                bus $y [expr {-2 * $mp_width + 1.0}] [expr {2 * $mp_width - 1.0}]
            }
        }
        set p3rail [expr {[lindex [dict get [dict get $p3units A1] rail] 0] + 0.175}]
        set p4rail [expr {[lindex [dict get [dict get $p4units A1] rail] 0] + 0.175}]

        # wells and the substrate ring around the pair
        paint_box nwell [dict get [dict get $p1units MB5] left] $p1 [expr {2 * $mt_width}] $p2top
        paint_box nwell [expr {-2 * $mp_width}] $p3 [expr {2 * $mp_width}] $p4top
        set ring [expr {2 * $mp_width + 1.17}]
        ptap_ring -$ring $ringlow $ring [expr {$ringhigh}]

        # bias resistors at the left edge, their guard rings on the sink rail
        lassign [resistor RB1 32 -60.6 0.0] rb1_low rb1_high
        lassign [resistor RB2 28 -63.4 0.0] rb2_low rb2_high
        paint_box metal1 -63.4 [expr {$n1rail - 0.175}] -$edge [expr {$n1rail + 0.175}]

        # supply trunks
        foreach x {-14.0 14.0} {
            stack $x $n1rail
            stack $x $n2rail
            trunk $x $n1rail $n2rail
            stack $x $p1rail
            stack $x $p2rail
            trunk $x $p1rail $p2rail
        }
        pin VSS -14.0 [lindex $c1 1]
        pin VDD 14.0 [lindex $c3 1]

        # pair's ring down to the cascode rail at both sides
        set ringrail [expr {$ringlow + 0.085}]
        foreach x {-20.0 20.0} {
            stack $x $n2rail
            stack $x $ringrail
            trunk $x $n2rail $ringrail
        }

        # folded nodes and outputs
        set s1 [slot $mc1 1]
        set s2 [slot $mc1 2]
        set s3 [slot $mc1 3]
        set s4 [slot $mc1 4]
        set xa_p3 [slot [dict get $p3units A1] 1]
        set xb_p3 [slot [dict get $p3units A1] 2]
        set xa_p4 [slot [dict get $p4units A1] 1]
        set xb_p4 [slot [dict get $p4units A1] 2]
        foreach {x ys} [list -4.5 [list $xa_n1 $s1 $xa_p3 $xa_p4] 4.5 [list $xb_n1 $s1 $xb_p3 $xb_p4]] {
            foreach y $ys { via2 $x $y }
            trunk $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        }
        foreach {net x y} [list OUTN -8.0 [lindex $q 2] OUTP 8.0 [lindex $q 3]] {
            via2 $x $s2
            via2 $x $y
            trunk $x $s2 $pinrow
            pin $net $x $pinrow
        }
        foreach {net x y} [list INP -2.5 [lindex $c5 0] INN 2.5 [lindex $c5 1]] {
            via2 $x $y
            trunk $x $y $pinrow
            pin $net $x $pinrow
        }

        # tail node
        via2 0.0 $tail_p2
        stack 0.0 $p3rail
        stack 0.0 $p4rail
        trunk 0.0 $tail_p2 $p4rail
        box [expr {-0.3 + $ox}]um [expr {$p3rail + 2.0 + $oy}]um [expr {0.3 + $ox}]um [expr {$p3rail + 2.6 + $oy}]um
        label TAIL c metal3
        select clear

        # bias nets
        set mb5 [dict get $p1units MB5]
        set mb3 [dict get $p1units MB3]
        set mb7 [dict get $p1units MB7]
        set mb1 [dict get $p1units MB1]
        set mb0 [dict get $p1units MB0]
        set q1 [lindex $q 0]

        # PCD: MB5 diode and the top of RB2
        strap $mb5 d $q1 -54.5
        gate $mb5 [dict get $mb5 x] [lindex $c3 0]
        stack -63.4 $rb2_high
        trunk -63.4 $rb2_high [lindex $q 1]
        via2 -63.4 [lindex $q 1]
        bus [lindex $q 1] -63.4 -54.5
        foreach y [list $q1 [lindex $q 1] [lindex $c3 0]] { via2 -54.5 $y }
        trunk -54.5 $q1 [lindex $c3 0]

        # VBPC: bottom of RB2, MB6 drain, cascode gates
        stack -63.4 $rb2_low
        trunk -63.4 $rb2_low $s4
        via2 -63.4 $s4
        via1 [lindex [dict get $mb6 d] 0] $s4
        bus $s4 -63.4 [lindex [dict get $mb6 d] 0]
        foreach y [list $s4 [lindex $c3 1]] { via2 -57.0 $y }
        trunk -57.0 $s4 [lindex $c3 1]

        # VBNC: MB3 drain, top of RB1, nmos cascode gates
        strap $mb3 d $q1 -48.0
        stack -60.6 $rb1_high
        trunk -60.6 $rb1_high [lindex $q 2]
        via2 -60.6 [lindex $q 2]
        bus [lindex $q 2] -60.6 -48.0
        bus [lindex $c2 1] -48.0 [dict get $mc2 x]
        foreach y [list $q1 [lindex $q 2] [lindex $c2 1]] { via2 -48.0 $y }
        trunk -48.0 [lindex $c2 1] [lindex $q 2]

        # NCD: bottom of RB1, MB4 diode
        stack -60.6 $rb1_low
        trunk -60.6 $rb1_low $s3
        via2 -60.6 $s3
        via1 [lindex [dict get $mb4 d] 0] $s3
        bus $s3 -60.6 [lindex [dict get $mb4 d] 0]
        gate $mb4 [dict get $mb4 x] [lindex $c2 0]
        bus [lindex $c2 0] [dict get $mb4 x] -52.5
        foreach y [list $s3 [lindex $c2 0]] { via2 -52.5 $y }
        trunk -52.5 $s3 [lindex $c2 0]

        # VBF: MB7 and MB8 drains, MB6 and MB8 gates, sink gates
        strap $mb7 d $q1 -43.0
        strap $mb8 d $s1 -43.0
        gate $mb6 [dict get $mb6 x] [lindex $c2 2]
        gate $mb8 [dict get $mb8 x] [lindex $c2 2]
        bus [lindex $c2 2] [dict get $mb6 x] -43.0
        foreach y [list [lindex $c1 1] $s1 [lindex $c2 2] $q1] { via2 -43.0 $y }
        trunk -43.0 [lindex $c1 1] $q1

        # VBN: MB1 drain, MB2 diode
        strap $mb1 d $q1 -37.0
        strap $mb2 d $s1 -37.0
        gate $mb2 [dict get $mb2 x] [lindex $c2 0]
        bus [lindex $c2 0] [dict get $mb2 x] -37.0
        foreach y [list $s1 [lindex $c2 0] $q1] { via2 -37.0 $y }
        trunk -37.0 $s1 $q1
        pin VBN -37.0 [lindex $c2 2]

        # IB: MB0 diode and the gate bus of every current source
        strap $mb0 d $q1 -31.0
        foreach y [list $q1 [lindex $c3 2]] { via2 -31.0 $y }
        trunk -31.0 $q1 [lindex $c3 2]
        pin IB -31.0 [expr {($q1 + [lindex $c3 2]) / 2}]

        set height [expr {$pinrow + 0.6 + 1.5 + $oy}]
        dict set pins bbox [list 0 0 [expr {$ox + 2 * $ms_width + $mk_width + 1.5}] $height]
        return $pins
    }
}
