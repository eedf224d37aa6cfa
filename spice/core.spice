* antova analog core: clock generator, bias, two integrators, two quantizers

.subckt core INP INN REFP REFN VCM THH THL IBIAS CLK RST1 RST2 MASK1 MASK2
+ D1P D1N D2P D2N V1P V1N V2P V2N VDD VSS

xclock CLK RST1 RST2 MASK1 MASK2 p1 p1b p2 p2b p1e p1eb p2e p2eb ckc
+ r1 r1b r2 r2b m1 m1b m2 m2b VDD VSS clkgen

xbias IBIAS ib1 ib2 vcmi VDD VSS bias

xstage1 INP INN REFP REFN VCM vcmi ib1 D1P D1N m1 m1b r1 r1b
+ p1 p1b p2 p2b p1e p1eb p2e p2eb V1P V1N VDD VSS int1

xstage2 V1P V1N REFP REFN VCM vcmi ib2 D1P D1N m1 m1b D2P D2N m2 m2b r2 r2b
+ p1 p1b p2 p2b p1e p1eb p2e p2eb V2P V2N VDD VSS int2

* both quantizers decide on the bank's thresholds
xquant1 V1P V1N THH THL ckc D1P D1N VDD VSS quant
xquant2 V2P V2N THH THL ckc D2P D2N VDD VSS quant

* estimated wire loads between the blocks
cwire_d1p D1P VSS 10f
cwire_d1n D1N VSS 10f
cwire_d2p D2P VSS 10f
cwire_d2n D2N VSS 10f
cwire_p1 p1 VSS 20f
cwire_p1b p1b VSS 20f
cwire_p2 p2 VSS 20f
cwire_p2b p2b VSS 20f
cwire_p1e p1e VSS 15f
cwire_p2e p2e VSS 15f
cwire_ckc ckc VSS 10f
cwire_r1 r1 VSS 10f
cwire_r1b r1b VSS 10f
cwire_r2 r2 VSS 10f
cwire_r2b r2b VSS 10f
cwire_m1 m1 VSS 10f
cwire_m1b m1b VSS 10f
cwire_m2 m2 VSS 10f
cwire_m2b m2b VSS 10f
cwire_vcmi vcmi VSS 10f

.ends

* core with the sequencer and decimator
.subckt antova INP INN REFP REFN VCM THH THL IBIAS CLK RSTN D1P D1N D2P D2N V1P V1N V2P V2N
+ VALID CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD VSS
xcore INP INN REFP REFN VCM THH THL IBIAS CLK rst1 rst2 mask1 mask2
+ D1P D1N D2P D2N V1P V1N V2P V2N VDD VSS core
xlogic RSTN CLK D1P D1N D2P D2N rst1 rst2 mask1 mask2
+ VALID CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD VSS antova_logic
.ends
