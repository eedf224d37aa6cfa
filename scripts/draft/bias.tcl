port IBIAS in
port IB1 io
port IB2 io
port IB3 io
port ON3 in
port VCMI out
port VDD io
port VSS io
mos MN0 nfet_01v8 10 4 1 IBIAS IBIAS VSS VSS {input diode, long for mirror accuracy}
mos MN1 nfet_01v8 10 4 1 IB1 IBIAS VSS VSS {10 uA into the ota1 bias diode}
mos MN2 nfet_01v8 10 4 1 IB2 IBIAS VSS VSS {10 uA into the ota2 bias diode}
mos MN4 nfet_01v8 10 4 1 en3 IBIAS VSS VSS {10 uA for the ota3 bias diode}
mos MS3 nfet_01v8 2 0.15 1 IB3 ON3 en3 VSS {stage-3 enable, a few tens of mV at 10 uA}
mos MU3 pfet_01v8 1 0.15 1 IB3 ON3 VDD VDD {holds the ota3 mirrors off while ON3 is low}
mos MN3 nfet_01v8 10 4 1 PD IBIAS VSS VSS {10 uA into the local PMOS diode}
mos MP0 pfet_01v8_lvt 16 2 2 PD PD VDD VDD {local PMOS diode, same unit as the OTAs}
mos MP1 pfet_01v8_lvt 16 2 2 VCMI PD VDD VDD {10 uA into the common-mode resistor}
res RV 0.35 37 VCMI VSS VSS {40 kohm, 0.4 V at 10 uA}
cap CV1 22 22 VCMI VSS {about 1 pF decoupling against the top-plate charge}
cap CV2 22 22 VCMI VSS {about 1 pF decoupling against the top-plate charge}
