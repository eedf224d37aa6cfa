# clock generator: non-overlapping phases, early phases, comparator clock, reset flip-flops and mask latches
port CLK in
port RST1 in
port RST2 in
port MASK1 in
port MASK2 in
port RST3 in
port MASK3 in
port P1 out
port P1B out
port P2 out
port P2B out
port P1E out
port P1EB out
port P2E out
port P2EB out
port CKC out
port R1 out
port R1B out
port R2 out
port R2B out
port R3 out
port R3B out
port M1 out
port M1B out
port M2 out
port M2B out
port M3 out
port M3B out
port MD3 out
port MD3B out
port VDD io
port VSS io
proc inv {name in out wn wp l why} {
    mos MP$name pfet_01v8 $wp $l 1 $out $in VDD VDD $why
    mos MN$name nfet_01v8 $wn $l 1 $out $in VSS VSS $why
}
proc nor2 {name a b out why} {
    mos MPA$name pfet_01v8 2 0.15 1 x$name $a VDD VDD $why
    mos MPB$name pfet_01v8 2 0.15 1 $out $b x$name VDD $why
    mos MNA$name nfet_01v8 0.5 0.15 1 $out $a VSS VSS $why
    mos MNB$name nfet_01v8 0.5 0.15 1 $out $b VSS VSS $why
}
proc tg {name a b en enb why} {
    mos MN$name nfet_01v8 0.5 0.15 1 $b $en $a VSS $why
    mos MP$name pfet_01v8 0.5 0.15 1 $b $enb $a VDD $why
}
# transparent while en is high; q is the inverse of d
proc latch {name d q en enb} {
    tg ${name}I $d s$name $en $enb {pass gate, minimum}
    inv ${name}F s$name $q 0.42 0.84 0.15 {storage inverter, minimum}
    inv ${name}K $q k$name 0.42 0.42 0.15 {keeper, weak against the pass gate}
    tg ${name}G k$name s$name $enb $en {keeper gate, minimum}
}

# clock input
inv CKB CLK ckb 0.5 1.2 0.15 {first load on the clock line}
inv CK ckb ck 1 2.4 0.15 {sharpens the 1 ns input edge}

# cross-coupled nor pair, fed back from the loaded phase outputs
nor2 S1 ckb P2 s1 {phase 1 start, waits for p2 low}
nor2 S2 ck P1 s2 {phase 2 start, waits for p1 low}

# non-overlap delay, long channels
inv GA1 s1 g1 0.42 0.42 0.62 {gap delay, long channel}
inv GB1 g1 e1 0.42 0.42 0.62 {gap delay, long channel}
inv GA2 s2 g2 0.42 0.42 0.62 {gap delay, long channel}
inv GB2 g2 e2 0.42 0.42 0.62 {gap delay, long channel}

# early phases
inv EA1 e1 e1n 1 2.4 0.15 {predriver, fanout four}
inv EB1 e1n P1E 2.5 6 0.15 {drives 150 fF under 0.5 ns at ss_cold}
inv EC1 e1n e1p 1 2.4 0.15 {predriver of the complement}
inv ED1 e1p P1EB 2.5 6 0.15 {drives 150 fF under 0.5 ns at ss_cold}
inv EA2 e2 e2n 1 2.4 0.15 {predriver, fanout four}
inv EB2 e2n P2E 2.5 6 0.15 {drives 150 fF under 0.5 ns at ss_cold}
inv EC2 e2n e2p 1 2.4 0.15 {predriver of the complement}
inv ED2 e2p P2EB 2.5 6 0.15 {drives 150 fF under 0.5 ns at ss_cold}

# late fall for the main phases
inv LA1 e1 l1 0.42 0.42 0.82 {early-fall delay, long channel}
inv LB1 l1 e1d 0.42 0.42 0.82 {early-fall delay, long channel}
nor2 N1 e1 e1d n1 {rises with e1, falls with the delayed copy}
inv LA2 e2 l2 0.42 0.42 0.82 {early-fall delay, long channel}
inv LB2 l2 e2d 0.42 0.42 0.82 {early-fall delay, long channel}
nor2 N2 e2 e2d n2 {rises with e2, falls with the delayed copy}

# main phases
inv MA1 n1 p1m 1.5 3.6 0.15 {predriver and latch clock}
inv MB1 p1m P1B 4 10 0.15 {drives 250 fF under 0.5 ns at ss_cold}
inv MC1 p1m p1n 1.5 3.6 0.15 {predriver and latch clock}
inv MD1 p1n P1 4 10 0.15 {drives 250 fF under 0.5 ns at ss_cold}
inv MA2 n2 p2m 1.5 3.6 0.15 {predriver}
inv MB2 p2m P2B 4 10 0.15 {drives 250 fF under 0.5 ns at ss_cold}
inv MC2 p2m p2n 1.5 3.6 0.15 {predriver}
inv MD2 p2n P2 4 10 0.15 {drives 250 fF under 0.5 ns at ss_cold}

# comparator clock, the inverse of p2
inv CC P2 CKC 1 2.4 0.15 {drives 60 fF of comparator clock}

# reset flip-flops on the falling edge of p1
foreach i {1 2 3} {
    inv RI$i RST$i rin$i 0.42 0.84 0.15 {input buffer, minimum}
    latch RM$i rin$i rmid$i p1m p1n
    latch RS$i rmid$i rq$i p1n p1m
    inv RO$i rq$i R$i 1 2.4 0.15 {drives 60 fF}
    inv RP$i rq$i rq${i}b 0.42 0.84 0.15 {predriver of the complement}
    inv RQ$i rq${i}b R${i}B 1 2.4 0.15 {drives 60 fF}
}

# mask latches, transparent in phase 1
foreach i {1 2 3} {
    inv KI$i MASK$i kin$i 0.42 0.84 0.15 {input buffer, minimum}
    latch KL$i kin$i kq$i p1m p1n
    inv KO$i kq$i M${i}B 1 2.4 0.15 {drives 60 fF}
    inv KP$i kq$i kq${i}b 0.42 0.84 0.15 {predriver of the true output}
    inv KQ$i kq${i}b M$i 1 2.4 0.15 {drives 60 fF}
}

# Mask of d2 onto stage 3's Cd3: MASK2's cycle, as stage 2's own d2, and every cycle in which
# RST3 holds stage 3 in reset, so that an unbiased stage 3 draws no reference charge from the
# bank in the two-stage mode. While ON3 is high RST3 rises only in MASK2's cycle, so MD3 is M2.
nor2 KN4 MASK2 RST3 kin4 {input gate, minimum NMOS, PMOS doubled for the series pair}
latch KL4 kin4 kq4 p1m p1n
inv KO4 kq4 MD3B 1 2.4 0.15 {drives 60 fF}
inv KP4 kq4 kq4b 0.42 0.84 0.15 {predriver of the true output}
inv KQ4 kq4b MD3 1 2.4 0.15 {drives 60 fF}
