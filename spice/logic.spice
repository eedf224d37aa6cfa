* sequencer and decimator in d_cosim, with kit inverters on the controls

.subckt antova_logic RSTN CLK MODE1 MODE0 D1P D1N D2P D2N D3P D3N RST1 RST2 RST3 MASK1 MASK2 MASK3 ON3
+ VALID CODE13 CODE12 CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD VSS

* in_low equal to in_high leaves no unknown band, because an edge through x
* would clock the counter twice
ainputs [MODE1 MODE0 RSTN CLK D3N D3P D2N D2P D1N D1P]
+ [mode1_d mode0_d rstn_d clk_d d3n_d d3p_d d2n_d d2p_d d1n_d d1p_d] input_bridge
.model input_bridge adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)

* ivlng maps the first pin of each list to the vector's top bit
alogic [mode1_d mode0_d rstn_d clk_d d3n_d d3p_d d2n_d d2p_d d1n_d d1p_d]
+ [valid_d code13_d code12_d code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ on3_d mask3_d rst3_d mask2_d mask1_d rst2_d rst1_d] logic_model
.model logic_model d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/logic/antova_logic.vvp"]

aoutputs [rst1_d rst2_d rst3_d mask1_d mask2_d mask3_d on3_d]
+ [rst1_a rst2_a rst3_a mask1_a mask2_a mask3_a on3_a] control_bridge
.model control_bridge dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)
xbuffer1 rst1_a RST1 VDD VSS logic_buf
xbuffer2 rst2_a RST2 VDD VSS logic_buf
xbuffer3 mask1_a MASK1 VDD VSS logic_buf
xbuffer4 mask2_a MASK2 VDD VSS logic_buf
xbuffer5 rst3_a RST3 VDD VSS logic_buf
xbuffer6 mask3_a MASK3 VDD VSS logic_buf
xbuffer7 on3_a ON3 VDD VSS logic_buf

awords [valid_d code13_d code12_d code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [VALID CODE13 CODE12 CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0] word_bridge
.model word_bridge dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)

.ends
