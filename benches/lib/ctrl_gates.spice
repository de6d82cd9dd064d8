* typed out by scripts/gen_ctrl_boundary.py; edit the script, not this file
.include $ROOT/build/rtl/sar_ctrl_gates.spice
.subckt ctrl_gates vddd vssd clk pd start dec trk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 cmp_clk ref_en code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done ready
* input buffers on the logic supply
xin_clk clk_b clk vddd vssd sg13g2_buf_1
xin_pd pd_b pd vddd vssd sg13g2_buf_1
xin_start start_b start vddd vssd sg13g2_buf_1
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
xout_code0 code0 code0_i vddd vssd sg13g2_buf_1
xout_code1 code1 code1_i vddd vssd sg13g2_buf_1
xout_code2 code2 code2_i vddd vssd sg13g2_buf_1
xout_code3 code3 code3_i vddd vssd sg13g2_buf_1
xout_code4 code4 code4_i vddd vssd sg13g2_buf_1
xout_code5 code5 code5_i vddd vssd sg13g2_buf_1
xout_code6 code6 code6_i vddd vssd sg13g2_buf_1
xout_code7 code7 code7_i vddd vssd sg13g2_buf_1
xout_code8 code8 code8_i vddd vssd sg13g2_buf_1
xout_code9 code9 code9_i vddd vssd sg13g2_buf_1
xout_done done done_i vddd vssd sg13g2_buf_1
xout_ready ready ready_i vddd vssd sg13g2_buf_1

* synthesised controller on the kit's cells
xctrl clk_b pd_b start_b dec_b trk_i d0_i d1_i d2_i d3_i d4_i d5_i d6_i d7_i d8_i d9_i cmp_clk_i ref_en_i code0_i code1_i code2_i code3_i code4_i code5_i code6_i code7_i code8_i code9_i done_i ready_i vddd vssd sar_ctrl
.ends ctrl_gates
