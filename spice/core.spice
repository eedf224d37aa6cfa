* antova analog core: clock generator, bias, three integrators, three quantizers

.subckt core INP INN REFP REFN VCM THH THL IBIAS CLK RST1 RST2 RST3 MASK1 MASK2 MASK3 ON3
+ D1P D1N D2P D2N D3P D3N V1P V1N V2P V2N V3P V3N VDD VSS

xclock CLK RST1 RST2 MASK1 MASK2 RST3 MASK3 p1 p1b p2 p2b p1e p1eb p2e p2eb ckc
+ r1 r1b r2 r2b r3 r3b m1 m1b m2 m2b m3 m3b md3 md3b VDD VSS clkgen

xbias IBIAS ib1 ib2 ib3 ON3 vcmi VDD VSS bias

xstage1 INP INN REFP REFN VCM vcmi ib1 D1P D1N m1 m1b r1 r1b
+ p1 p1b p2 p2b p1e p1eb p2e p2eb V1P V1N VDD VSS int1

xstage2 V1P V1N REFP REFN VCM vcmi ib2 D1P D1N m1 m1b D2P D2N m2 m2b r2 r2b
+ p1 p1b p2 p2b p1e p1eb p2e p2eb V2P V2N VDD VSS int2

* Stage 3 is the stage-2 integrator as it is, one cycle later: it samples V2, takes d2 back
* through Cd3 and d3 through Cr3, and is held in reset with its bias off while ON3 is low.
* Its d2 DAC takes MD3, which is M2 while stage 3 runs and masks it while RST3 holds stage 3,
* so that in the two-stage mode Cd3 draws no charge from REFP and REFN.
xstage3 V2P V2N REFP REFN VCM vcmi ib3 D2P D2N md3 md3b D3P D3N m3 m3b r3 r3b
+ p1 p1b p2 p2b p1e p1eb p2e p2eb V3P V3N VDD VSS int2

* every quantizer decides on the bank's thresholds
xquant1 V1P V1N THH THL ckc D1P D1N VDD VSS quant
xquant2 V2P V2N THH THL ckc D2P D2N VDD VSS quant
xquant3 V3P V3N THH THL ckc D3P D3N VDD VSS quant

* estimated wire loads between the blocks
cwire_d1p D1P VSS 10f
cwire_d1n D1N VSS 10f
cwire_d2p D2P VSS 10f
cwire_d2n D2N VSS 10f
cwire_d3p D3P VSS 10f
cwire_d3n D3N VSS 10f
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
cwire_r3 r3 VSS 10f
cwire_r3b r3b VSS 10f
cwire_m3 m3 VSS 10f
cwire_m3b m3b VSS 10f
cwire_md3 md3 VSS 10f
cwire_md3b md3b VSS 10f
cwire_vcmi vcmi VSS 10f

.ends

* core with the sequencer and decimator
.subckt antova INP INN REFP REFN VCM THH THL IBIAS CLK RSTN MODE1 MODE0
+ D1P D1N D2P D2N D3P D3N V1P V1N V2P V2N V3P V3N VALID
+ CODE13 CODE12 CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD VSS
xcore INP INN REFP REFN VCM THH THL IBIAS CLK rst1 rst2 rst3 mask1 mask2 mask3 on3
+ D1P D1N D2P D2N D3P D3N V1P V1N V2P V2N V3P V3N VDD VSS core
xlogic RSTN CLK MODE1 MODE0 D1P D1N D2P D2N D3P D3N rst1 rst2 rst3 mask1 mask2 mask3 on3 VALID
+ CODE13 CODE12 CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD VSS antova_logic
.ends
