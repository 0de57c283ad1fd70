* ---------------------------------------------------------------------------
* test_mode_cosim.inc  Logic and scan tester in Icarus, force bits bridged
* ---------------------------------------------------------------------------
* Needs .param vdd and a d_cosim model test_mode_core built from
* benches/logic/test_mode_cosim.sv, which the bench defines with its paths.
.subckt test_mode_logic
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14
+ code15 code16 code17 code18 clk rst_n force_en0 force_en1 force_en2 force_en3 force_en4 force_en5
+ force_en6 force_en7 force_code0 force_code1 force_code2 force_code3 force_code4 force_code5
+ force_code6 force_code7 force_code8 force_code9 force_code10 force_code11 force_code12
+ force_code13 force_code14 force_code15
+ vdd vss

* Input bridges
abridge_in
+ [ %vd(code0 vss) %vd(code1 vss) %vd(code2 vss) %vd(code3 vss) %vd(code4 vss) %vd(code5 vss)
+ %vd(code6 vss) %vd(code7 vss) %vd(code8 vss) %vd(code9 vss) %vd(code10 vss) %vd(code11 vss)
+ %vd(code12 vss) %vd(code13 vss) %vd(code14 vss) %vd(code15 vss) %vd(code16 vss) %vd(code17 vss)
+ %vd(code18 vss) %vd(clk vss) %vd(rst_n vss) ]
+ [ in_code0 in_code1 in_code2 in_code3 in_code4 in_code5 in_code6 in_code7 in_code8 in_code9
+ in_code10 in_code11 in_code12 in_code13 in_code14 in_code15 in_code16 in_code17 in_code18 in_clk
+ in_rst_n ] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Icarus model
* The first node of each list is the MSB of the vector. The delay stands
* for clock-to-output of the synthesised logic.
acore
+ [ in_rst_n in_clk in_code18 in_code17 in_code16 in_code15 in_code14 in_code13 in_code12 in_code11
+ in_code10 in_code9 in_code8 in_code7 in_code6 in_code5 in_code4 in_code3 in_code2 in_code1
+ in_code0 ]
+ [ out_force_code15 out_force_code14 out_force_code13 out_force_code12 out_force_code11
+ out_force_code10 out_force_code9 out_force_code8 out_force_code7 out_force_code6 out_force_code5
+ out_force_code4 out_force_code3 out_force_code2 out_force_code1 out_force_code0 out_force_en7
+ out_force_en6 out_force_en5 out_force_en4 out_force_en3 out_force_en2 out_force_en1 out_force_en0
+ ] test_mode_core

* Output bridges and kit buffers
abridge_out
+ [ out_force_en0 out_force_en1 out_force_en2 out_force_en3 out_force_en4 out_force_en5
+ out_force_en6 out_force_en7 out_force_code0 out_force_code1 out_force_code2 out_force_code3
+ out_force_code4 out_force_code5 out_force_code6 out_force_code7 out_force_code8 out_force_code9
+ out_force_code10 out_force_code11 out_force_code12 out_force_code13 out_force_code14
+ out_force_code15 ]
+ [ drive_force_en0 drive_force_en1 drive_force_en2 drive_force_en3 drive_force_en4 drive_force_en5
+ drive_force_en6 drive_force_en7 drive_force_code0 drive_force_code1 drive_force_code2
+ drive_force_code3 drive_force_code4 drive_force_code5 drive_force_code6 drive_force_code7
+ drive_force_code8 drive_force_code9 drive_force_code10 drive_force_code11 drive_force_code12
+ drive_force_code13 drive_force_code14 drive_force_code15 ] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
xbuf_force_en0     force_en0     drive_force_en0     vdd vss sg13g2_buf_1
xbuf_force_en1     force_en1     drive_force_en1     vdd vss sg13g2_buf_1
xbuf_force_en2     force_en2     drive_force_en2     vdd vss sg13g2_buf_1
xbuf_force_en3     force_en3     drive_force_en3     vdd vss sg13g2_buf_1
xbuf_force_en4     force_en4     drive_force_en4     vdd vss sg13g2_buf_1
xbuf_force_en5     force_en5     drive_force_en5     vdd vss sg13g2_buf_1
xbuf_force_en6     force_en6     drive_force_en6     vdd vss sg13g2_buf_1
xbuf_force_en7     force_en7     drive_force_en7     vdd vss sg13g2_buf_1
xbuf_force_code0   force_code0   drive_force_code0   vdd vss sg13g2_buf_1
xbuf_force_code1   force_code1   drive_force_code1   vdd vss sg13g2_buf_1
xbuf_force_code2   force_code2   drive_force_code2   vdd vss sg13g2_buf_1
xbuf_force_code3   force_code3   drive_force_code3   vdd vss sg13g2_buf_1
xbuf_force_code4   force_code4   drive_force_code4   vdd vss sg13g2_buf_1
xbuf_force_code5   force_code5   drive_force_code5   vdd vss sg13g2_buf_1
xbuf_force_code6   force_code6   drive_force_code6   vdd vss sg13g2_buf_1
xbuf_force_code7   force_code7   drive_force_code7   vdd vss sg13g2_buf_1
xbuf_force_code8   force_code8   drive_force_code8   vdd vss sg13g2_buf_1
xbuf_force_code9   force_code9   drive_force_code9   vdd vss sg13g2_buf_1
xbuf_force_code10  force_code10  drive_force_code10  vdd vss sg13g2_buf_1
xbuf_force_code11  force_code11  drive_force_code11  vdd vss sg13g2_buf_1
xbuf_force_code12  force_code12  drive_force_code12  vdd vss sg13g2_buf_1
xbuf_force_code13  force_code13  drive_force_code13  vdd vss sg13g2_buf_1
xbuf_force_code14  force_code14  drive_force_code14  vdd vss sg13g2_buf_1
xbuf_force_code15  force_code15  drive_force_code15  vdd vss sg13g2_buf_1
.ends test_mode_logic
