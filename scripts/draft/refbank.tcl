# reference bank shared by N = 64 columns
# Each line is a two-stage regulator: a differential pair with a mirror load drives a common-source pass
# device, and the bank decoupling on the output sets the dominant pole. The pair's output node is loaded
# by a resistor in series with a capacitor, so the pass gate is low in impedance at the crossover while
# the pair keeps its full gain at DC, where the reference accuracy is set. The ladder current is the
# standing current of both pass devices.
# Most of the decoupling sits between REFP and REFN, because the DAC charge leaves REFP as it enters REFN,
# and a capacitor between the two lines holds their difference with a quarter of the area of two
# capacitors to ground. The capacitors to ground hold the common mode of the two lines.
# MOS capacitors, LVT so that the 0.4 to 1.2 V gates stay near or above inversion: 25 units of 4000 um2
# for the lines and taps plus 3 for the zeros, about 0.11 mm2 (a strip about 90 um deep across the
# 64 columns at their 20 um pitch).
port VRP in
port VRN in
port VRC in
port IBANK in
port REFP out
port REFN out
port VCM out
port THH out
port THL out
port VDD io
port VSS io

# bias
mos MB0 nfet_01v8 10 4 1 IBANK IBANK VSS VSS {input diode, 10 uA, unit of the column bias}
mos MB1 nfet_01v8 10 4 1 PB IBANK VSS VSS {10 uA into the PMOS diode}
mos MB2 pfet_01v8_lvt 24 2 2 PB PB VDD VDD {PMOS diode, 10 uA at about 0.17 V overdrive}

# REFP: NMOS pair at 1.2 V, PMOS pass
mos MPT nfet_01v8 400 4 40 TP IBANK VSS VSS {tail, forty units for 400 uA, gm for the crossover and slew for the start-up}
mos MP1 nfet_01v8_lvt 80 1 8 DP REFP TP VSS {feedback half of the pair, weak inversion, 80 um2 for about 0.6 mV offset sigma, small so that its tail drags the 10 kohm reference pin little}
mos MP2 nfet_01v8_lvt 80 1 8 XREFP VRP TP VSS {reference half of the pair}
mos MP3 pfet_01v8_lvt 160 1 16 DP DP VDD VDD {mirror diode, low overdrive so that the pair keeps 0.2 V at 1.62 V}
mos MP4 pfet_01v8_lvt 160 1 16 XREFP DP VDD VDD {mirror output}
mos MP5 pfet_01v8_lvt 160 1 16 REFP XREFP VDD VDD {pass device, one mirror unit, so no systematic offset at the idle 200 uA of the ladder}
res RPZ 2 13 XREFP ZP VSS {2.4 kohm, sets the gate node impedance at the crossover, gate pole well above it}
mos MPZ pfet_01v8_lvt 1000 4 200 VDD ZP VDD VDD {about 30 pF to VDD, zero near 2 MHz, below the crossover, short enough a time constant for the start-up}

# REFN: PMOS pair at 0.4 V, NMOS pass
mos MNT pfet_01v8_lvt 960 2 80 TN PB VDD VDD {tail, forty units for 400 uA, 0.4 V on it at 1.62 V}
mos MN1 pfet_01v8_lvt 80 1 8 DN REFN TN TN {feedback half of the pair, body on the tail against the body effect, small so that its tail drags the reference pin little}
mos MN2 pfet_01v8_lvt 80 1 8 XREFN VRN TN TN {reference half of the pair}
mos MN3 nfet_01v8_lvt 64 1 8 DN DN VSS VSS {mirror diode, LVT so that the pair keeps its drain headroom at ff_hot}
mos MN4 nfet_01v8_lvt 64 1 8 XREFN DN VSS VSS {mirror output}
mos MN5 nfet_01v8_lvt 64 1 8 REFN XREFN VSS VSS {pass device, one mirror unit, so no systematic offset at the idle 200 uA of the ladder}
res RNZ 2 20 XREFN ZN VSS {3.5 kohm, above RPZ because the PMOS pair has less gm, the small NMOS pass gate keeps its pole well above the crossover}
mos MNZ nfet_01v8_lvt 700 4 140 VSS ZN VSS VSS {about 20 pF to VSS, zero near 2 MHz}

# VCM: NMOS pair at 0.8 V, PMOS pass against a fixed sink
mos MCT nfet_01v8 200 4 20 TC IBANK VSS VSS {tail, twenty units for 200 uA, gm for the phase margin at ff_hot}
mos MC1 nfet_01v8_lvt 80 1 8 DC VCM TC VSS {feedback half of the pair, weak inversion leaves 0.25 V on the tail}
mos MC2 nfet_01v8_lvt 80 1 8 XVCM VRC TC VSS {reference half of the pair}
mos MC3 pfet_01v8_lvt 40 0.5 4 DC DC VDD VDD {mirror diode}
mos MC4 pfet_01v8_lvt 40 0.5 4 XVCM DC VDD VDD {mirror output}
mos MC5 pfet_01v8_lvt 40 0.5 4 VCM XVCM VDD VDD {pass device, one mirror unit for the 100 uA of the sink}
mos MCS nfet_01v8 100 4 10 VCM IBANK VSS VSS {fixed sink, 100 uA, lets VCM both source and sink column charge}
res RCZ 2 23 XVCM ZC VSS {4 kohm, sets the gate node impedance at the crossover}
mos MCZ pfet_01v8_lvt 1000 4 200 VDD ZC VDD VDD {about 30 pF to VDD, zero near 1.3 MHz}

# threshold ladder across the buffered reference: 3 units, THH, 2 units, THL, 3 units
set nets {REFP top1 top2 THH mid THL bottom1 bottom2 REFN}
for {set i 0} {$i < 8} {incr i} {
    res RL[expr {$i + 1}] 4 5 [lindex $nets $i] [lindex $nets [expr {$i + 1}]] VSS {500 ohm unit, 200 uA through 4 kohm, also the standing current of both pass devices}
}

# bank decoupling, units of W = 1000 and L = 4 (about 29 pF each, short for a low channel resistance)
for {set i 1} {$i <= 8} {incr i} {
    mos CD$i nfet_01v8_lvt 1000 4 200 REFN REFP REFN VSS {between REFP and REFN, 0.8 V on the gate}
}
for {set i 1} {$i <= 6} {incr i} {
    mos CP$i nfet_01v8_lvt 1000 4 200 VSS REFP VSS VSS {REFP to VSS}
}
for {set i 1} {$i <= 6} {incr i} {
    mos CN$i nfet_01v8_lvt 1000 4 200 VSS REFN VSS VSS {REFN to VSS, near threshold at 0.4 V, about 22 pF each}
}
for {set i 1} {$i <= 3} {incr i} {
    mos CC$i nfet_01v8_lvt 1000 4 200 VSS VCM VSS VSS {VCM to VSS}
}
mos CH nfet_01v8_lvt 1000 4 200 VSS THH VSS VSS {threshold tap, 27 ns through the ladder against comparator kickback}
mos CL nfet_01v8_lvt 1000 4 200 VSS THL VSS VSS {threshold tap, 27 ns through the ladder against comparator kickback}
