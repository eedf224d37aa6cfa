port VINP io
port VINN io
port TOPP io
port TOPN io
port VGP io
port VGN io
port GATEP in
port GATEN in
port V1P out
port V1N out
port CMC out
port CMGATE in
port VBN out
port VCM in
port IB io
port P1 in
port P1B in
port P2 in
port P2B in
port VDD io
port VSS io

# OTA1 bias branch
mos MB0 pfet_01v8_lvt 24 2 2 IB IB VDD VDD {bias diode, 10 uA unit at about 0.17 V overdrive}
mos MB1 pfet_01v8_lvt 24 2 2 VBN IB VDD VDD {one unit into the sink reference}
mos MB2 nfet_01v8 6 2 1 VBN VBN VSS VSS {sink reference, density of the sinks}
mos MB3 pfet_01v8_lvt 24 2 2 VBNC IB VDD VDD {one unit into the NMOS cascode bias}
res RB1 0.35 32 VBNC NCD VSS {35 kohm, 0.35 V on the sink drains}
mos MB4 nfet_01v8_lvt 10 1 1 NCD NCD VSS VSS {density of the NMOS cascodes}
mos MB5 pfet_01v8_lvt 20 1 2 PCD PCD VDD VDD {density of the PMOS cascodes}
res RB2 0.35 28 PCD VBPC VSS {30 kohm, 0.3 V on the top sources for output swing}
mos MB6 nfet_01v8 10 4 1 VBPC VBF VSS VSS {copy of the fixed-sink reference, 10 uA}
mos MB7 pfet_01v8_lvt 24 2 2 VBF IB VDD VDD {one unit into the fixed-sink reference}
mos MB8 nfet_01v8 10 4 1 VBF VBF VSS VSS {fixed-sink reference, long for matching, 0.2 V overdrive for headroom}

# OTA1 signal path
mos MT pfet_01v8_lvt 384 2 32 TAIL IB VDD VDD {tail, sixteen units for 160 uA}
mos MP1 pfet_01v8_lvt 320 1 32 XA GATEN TAIL TAIL {input pair, area for 0.7 mV offset sigma}
mos MP2 pfet_01v8_lvt 320 1 32 XB GATEP TAIL TAIL {input pair, area for 0.7 mV offset sigma}
mos MS1 nfet_01v8 99 4 10 XA VBF VSS VSS {fixed sink, 100 uA so that MK carries one unit at VCM}
mos MS2 nfet_01v8 99 4 10 XB VBF VSS VSS {fixed sink, 100 uA so that MK carries one unit at VCM}
mos MK1 nfet_01v8 6 2 1 XA CMGATE VSS VSS {common-mode sink, one unit, small gate for the CMFB}
mos MK2 nfet_01v8 6 2 1 XB CMGATE VSS VSS {common-mode sink, one unit, small gate for the CMFB}
mos MC1 nfet_01v8_lvt 30 1 3 V1N VBNC XA VSS {NMOS cascode, wide for output swing}
mos MC2 nfet_01v8_lvt 30 1 3 V1P VBNC XB VSS {NMOS cascode, wide for output swing}
mos MU1 pfet_01v8_lvt 72 2 6 YA IB VDD VDD {top source, three units for 30 uA}
mos MU2 pfet_01v8_lvt 72 2 6 YB IB VDD VDD {top source, three units for 30 uA}
mos MPC1 pfet_01v8_lvt 60 1 6 V1N VBPC YA VDD {PMOS cascode, wide for output swing}
mos MPC2 pfet_01v8_lvt 60 1 6 V1P VBPC YB VDD {PMOS cascode, wide for output swing}

# common-mode feedback
cap CCP 5 5 CMC V1P {sensing, about 57 fF against 130 fF of sink gates}
cap CCN 5 5 CMC V1N {sensing, about 57 fF against 130 fF of sink gates}
cap CSP 3 3 BP AP {refresh, about 23 fF, 0.3 of the error a cycle}
cap CSN 3 3 BN AN {refresh, about 23 fF, 0.3 of the error a cycle}
mos S1N nfet_01v8_lvt 0.42 0.15 1 AP P2 VCM VSS {minimum LVT gate, 23 fF settles in well under a phase}
mos S1P pfet_01v8_lvt 0.42 0.35 1 AP P2B VCM VDD {narrow LVT gate, channel charge near that of the NMOS half}
mos S2N nfet_01v8_lvt 0.42 0.15 1 BP P2 VBN VSS {minimum LVT gate, 23 fF settles in well under a phase}
mos S2P pfet_01v8_lvt 0.42 0.35 1 BP P2B VBN VDD {narrow LVT gate, channel charge near that of the NMOS half}
mos S3N nfet_01v8_lvt 0.42 0.15 1 AP P1 V1P VSS {minimum LVT gate, 23 fF settles in well under a phase}
mos S3P pfet_01v8_lvt 0.42 0.35 1 AP P1B V1P VDD {narrow LVT gate, channel charge near that of the NMOS half}
mos S4N nfet_01v8_lvt 0.42 0.15 1 BP P1 CMC VSS {minimum LVT gate, 23 fF settles in well under a phase}
mos S4P pfet_01v8_lvt 0.42 0.35 1 BP P1B CMC VDD {narrow LVT gate, channel charge near that of the NMOS half}
mos S5N nfet_01v8_lvt 0.42 0.15 1 AN P2 VCM VSS {minimum LVT gate, 23 fF settles in well under a phase}
mos S5P pfet_01v8_lvt 0.42 0.35 1 AN P2B VCM VDD {narrow LVT gate, channel charge near that of the NMOS half}
mos S6N nfet_01v8_lvt 0.42 0.15 1 BN P2 VBN VSS {minimum LVT gate, 23 fF settles in well under a phase}
mos S6P pfet_01v8_lvt 0.42 0.35 1 BN P2B VBN VDD {narrow LVT gate, channel charge near that of the NMOS half}
mos S7N nfet_01v8_lvt 0.42 0.15 1 AN P1 V1N VSS {minimum LVT gate, 23 fF settles in well under a phase}
mos S7P pfet_01v8_lvt 0.42 0.35 1 AN P1B V1N VDD {narrow LVT gate, channel charge near that of the NMOS half}
mos S8N nfet_01v8_lvt 0.42 0.15 1 BN P1 CMC VSS {minimum LVT gate, 23 fF settles in well under a phase}
mos S8P pfet_01v8_lvt 0.42 0.35 1 BN P1B CMC VDD {narrow LVT gate, channel charge near that of the NMOS half}

# Cs1 and Cf1 array
for {set unit 1} {$unit <= 4} {incr unit} {
    cap CS1P$unit 4.85 4.85 TOPP VINP {sampling, 50 fF unit, the unit of Cf1 for an exact ratio}
    cap CS1N$unit 4.85 4.85 TOPN VINN {sampling, 50 fF unit, the unit of Cf1 for an exact ratio}
}
for {set unit 1} {$unit <= 8} {incr unit} {
    cap CF1P$unit 4.85 4.85 VGP V1P {integrating, 50 fF unit}
    cap CF1N$unit 4.85 4.85 VGN V1N {integrating, 50 fF unit}
}
