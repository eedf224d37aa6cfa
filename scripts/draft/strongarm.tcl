# StrongARM comparator with signal and threshold pairs, buffered into a NOR set-reset latch
port INP in
port INN in
port THP in
port THN in
port CK in
port Q out
port QB out
port VDD io
port VSS io
mos M1 nfet_01v8 4 0.5 1 DM INP S1 VSS {signal input, standard vt for 40 % less mismatch than low vt}
mos M2 nfet_01v8 4 0.5 1 DP INN S2 VSS {signal input, standard vt for 40 % less mismatch than low vt}
mos M3 nfet_01v8 4 0.5 1 DP THP S3 VSS {threshold input, matched to the signal inputs}
mos M4 nfet_01v8 4 0.5 1 DM THN S4 VSS {threshold input, matched to the signal inputs}
mos M26 nfet_01v8 0.5 1.6 1 S1 VDD TAIL VSS {always on, about 6 kohm, linearizes the branch}
mos M27 nfet_01v8 0.5 1.6 1 S2 VDD TAIL VSS {always on, about 6 kohm, linearizes the branch}
mos M28 nfet_01v8 0.5 1.6 1 S3 VDD TAIL VSS {always on, about 6 kohm, linearizes the branch}
mos M29 nfet_01v8 0.5 1.6 1 S4 VDD TAIL VSS {always on, about 6 kohm, linearizes the branch}
mos M13 nfet_01v8 2 0.15 1 TAIL CK VSS VSS {tail switch, sets the integration current}
mos M5 nfet_01v8 2 0.3 1 OUTM OUTP DM VSS {latch nmos, long for matching}
mos M6 nfet_01v8 2 0.3 1 OUTP OUTM DP VSS {latch nmos, long for matching}
mos M7 pfet_01v8 2 0.3 1 OUTM OUTP VDD VDD {latch pmos, long for matching}
mos M8 pfet_01v8 2 0.3 1 OUTP OUTM VDD VDD {latch pmos, long for matching}
mos M9 pfet_01v8 0.42 0.15 1 OUTM CK VDD VDD {precharge, minimum width}
mos M10 pfet_01v8 0.42 0.15 1 OUTP CK VDD VDD {precharge, minimum width}
mos M11 pfet_01v8 0.42 0.15 1 DM CK VDD VDD {precharge, minimum width}
mos M12 pfet_01v8 0.42 0.15 1 DP CK VDD VDD {precharge, minimum width}
mos M14 pfet_01v8 0.84 0.15 1 SETQ OUTM VDD VDD {buffer, same load on both outputs in either state}
mos M15 nfet_01v8 0.42 0.15 1 SETQ OUTM VSS VSS {buffer, same load on both outputs in either state}
mos M16 pfet_01v8 0.84 0.15 1 CLRQ OUTP VDD VDD {buffer, same load on both outputs in either state}
mos M17 nfet_01v8 0.42 0.15 1 CLRQ OUTP VSS VSS {buffer, same load on both outputs in either state}
mos M18 pfet_01v8 2 0.15 1 NQ CLRQ VDD VDD {nor, series pmos sized for 30 fF}
mos M19 pfet_01v8 2 0.15 1 Q QB NQ VDD {nor, series pmos sized for 30 fF}
mos M20 nfet_01v8 1 0.15 1 Q CLRQ VSS VSS {nor, drives 30 fF}
mos M21 nfet_01v8 1 0.15 1 Q QB VSS VSS {nor, drives 30 fF}
mos M22 pfet_01v8 2 0.15 1 NQB SETQ VDD VDD {nor, mirror of the q side}
mos M23 pfet_01v8 2 0.15 1 QB Q NQB VDD {nor, mirror of the q side}
mos M24 nfet_01v8 1 0.15 1 QB SETQ VSS VSS {nor, mirror of the q side}
mos M25 nfet_01v8 1 0.15 1 QB Q VSS VSS {nor, mirror of the q side}
