* typed out by scripts/gen_ctrl_boundary.py; edit the script, not this file
.subckt ctrl_rtl vddd vssd clk pd start dec trk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 cmp_clk ref_en code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done ready
* Only the nets that meet the analog blocks pass through kit buffers: the transistors of the other fifteen
* were about a tenth of those in the adc bench, and no bench reads the timing of CODE, DONE, READY, CLK, PD or
* START to better than a clock. ctrl_gates keeps every buffer, for the logic supply's current.
* input buffers on the logic supply
xin_dec dec_b dec vddd vssd sg13g2_buf_1

* output buffers on the logic supply
xout_trk trk trk_i vddd vssd sg13g2_buf_1
xout_d0 d0 d0_i vddd vssd sg13g2_buf_1
xout_d1 d1 d1_i vddd vssd sg13g2_buf_1
xout_d2 d2 d2_i vddd vssd sg13g2_buf_1
xout_d3 d3 d3_i vddd vssd sg13g2_buf_1
xout_d4 d4 d4_i vddd vssd sg13g2_buf_1
xout_d5 d5 d5_i vddd vssd sg13g2_buf_1
xout_d6 d6 d6_i vddd vssd sg13g2_buf_1
xout_d7 d7 d7_i vddd vssd sg13g2_buf_1
xout_d8 d8 d8_i vddd vssd sg13g2_buf_1
xout_d9 d9 d9_i vddd vssd sg13g2_buf_1
xout_cmp_clk cmp_clk cmp_clk_i vddd vssd sg13g2_buf_1
xout_ref_en ref_en ref_en_i vddd vssd sg13g2_buf_1

* pins that meet no analog block, wired straight to the bridges
vin_clk clk_b clk 0
vin_pd pd_b pd 0
vin_start start_b start 0
vout_code0 code0 code0_i 0
vout_code1 code1 code1_i 0
vout_code2 code2 code2_i 0
vout_code3 code3 code3_i 0
vout_code4 code4 code4_i 0
vout_code5 code5 code5_i 0
vout_code6 code6 code6_i 0
vout_code7 code7 code7_i 0
vout_code8 code8 code8_i 0
vout_code9 code9 code9_i 0
vout_done done done_i 0
vout_ready ready ready_i 0

* controller RTL in Icarus, between bridges with their own delays
* one threshold, since a level between two would reach Icarus as x and clock the flops twice
abridge_in [clk_b pd_b start_b dec_b] [clk_d pd_d start_d dec_d] to_logic
.model to_logic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p
actrl [clk_d pd_d start_d dec_d] [trk_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d cmp_clk_d ref_en_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d ready_d] sar_ctrl_rtl
.model sar_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"]
abridge_out [trk_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d cmp_clk_d ref_en_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d ready_d] [trk_i d9_i d8_i d7_i d6_i d5_i d4_i d3_i d2_i d1_i d0_i cmp_clk_i ref_en_i code9_i code8_i code7_i code6_i code5_i code4_i code3_i code2_i code1_i code0_i done_i ready_i] to_volts
.model to_volts dac_bridge out_low=0 out_high={vddd} t_rise=50p t_fall=50p
.ends ctrl_rtl
