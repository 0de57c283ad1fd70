* ---------------------------------------------------------------------------
* logic_cosim.inc  Conversion logic in Icarus, bridged to kit buffers
* ---------------------------------------------------------------------------
* Needs .param vdd, and build/logic/bamvik_logic_cosim.vvp from 'make logic'.
.subckt bamvik_logic_cosim_a
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14
+ code15 code16 code17 code18 clk rst_n scan_clk scan_in scan_update dout0 dout1 dout2 dout3 dout4
+ dout5 dout6 dout7 dout8 dout9 backend0 backend1 backend2 backend3 backend4 backend5 backend6
+ backend7 backend8 forced force_en0 force_en1 force_en2 force_en3 force_en4 force_en5 force_en6
+ force_en7 force_code0 force_code1 force_code2 force_code3 force_code4 force_code5 force_code6
+ force_code7 force_code8 force_code9 force_code10 force_code11 force_code12 force_code13
+ force_code14 force_code15 vdd vss

* Input bridges
abridge_in
+ [ %vd(code0 vss) %vd(code1 vss) %vd(code2 vss) %vd(code3 vss) %vd(code4 vss) %vd(code5 vss)
+ %vd(code6 vss) %vd(code7 vss) %vd(code8 vss) %vd(code9 vss) %vd(code10 vss) %vd(code11 vss)
+ %vd(code12 vss) %vd(code13 vss) %vd(code14 vss) %vd(code15 vss) %vd(code16 vss) %vd(code17 vss)
+ %vd(code18 vss) %vd(clk vss) %vd(rst_n vss) %vd(scan_clk vss) %vd(scan_in vss)
+ %vd(scan_update vss) ]
+ [ in_code0 in_code1 in_code2 in_code3 in_code4 in_code5 in_code6 in_code7 in_code8 in_code9
+ in_code10 in_code11 in_code12 in_code13 in_code14 in_code15 in_code16 in_code17 in_code18 in_clk
+ in_rst_n in_scan_clk in_scan_in in_scan_update ] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Icarus model
* The first node of each list is the MSB of the vector. The delay stands
* for clock-to-output of the synthesised logic.
acore
+ [ in_scan_update in_scan_in in_scan_clk in_rst_n in_clk in_code18 in_code17 in_code16 in_code15
+ in_code14 in_code13 in_code12 in_code11 in_code10 in_code9 in_code8 in_code7 in_code6 in_code5
+ in_code4 in_code3 in_code2 in_code1 in_code0 ]
+ [ out_force_code15 out_force_code14 out_force_code13 out_force_code12 out_force_code11
+ out_force_code10 out_force_code9 out_force_code8 out_force_code7 out_force_code6 out_force_code5
+ out_force_code4 out_force_code3 out_force_code2 out_force_code1 out_force_code0 out_force_en7
+ out_force_en6 out_force_en5 out_force_en4 out_force_en3 out_force_en2 out_force_en1 out_force_en0
+ out_forced out_backend8 out_backend7 out_backend6 out_backend5 out_backend4 out_backend3
+ out_backend2 out_backend1 out_backend0 out_dout9 out_dout8 out_dout7 out_dout6 out_dout5
+ out_dout4 out_dout3 out_dout2 out_dout1 out_dout0 ] logic_core
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/bamvik_logic_cosim.vvp"] delay=200p

* Output bridges
abridge_out
+ [ out_dout0 out_dout1 out_dout2 out_dout3 out_dout4 out_dout5 out_dout6 out_dout7 out_dout8
+ out_dout9 out_backend0 out_backend1 out_backend2 out_backend3 out_backend4 out_backend5
+ out_backend6 out_backend7 out_backend8 out_forced out_force_en0 out_force_en1 out_force_en2
+ out_force_en3 out_force_en4 out_force_en5 out_force_en6 out_force_en7 out_force_code0
+ out_force_code1 out_force_code2 out_force_code3 out_force_code4 out_force_code5 out_force_code6
+ out_force_code7 out_force_code8 out_force_code9 out_force_code10 out_force_code11
+ out_force_code12 out_force_code13 out_force_code14 out_force_code15 ]
+ [ drive_dout0 drive_dout1 drive_dout2 drive_dout3 drive_dout4 drive_dout5 drive_dout6 drive_dout7
+ drive_dout8 drive_dout9 drive_backend0 drive_backend1 drive_backend2 drive_backend3
+ drive_backend4 drive_backend5 drive_backend6 drive_backend7 drive_backend8 drive_forced
+ drive_force_en0 drive_force_en1 drive_force_en2 drive_force_en3 drive_force_en4 drive_force_en5
+ drive_force_en6 drive_force_en7 drive_force_code0 drive_force_code1 drive_force_code2
+ drive_force_code3 drive_force_code4 drive_force_code5 drive_force_code6 drive_force_code7
+ drive_force_code8 drive_force_code9 drive_force_code10 drive_force_code11 drive_force_code12
+ drive_force_code13 drive_force_code14 drive_force_code15 ] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* Kit buffers on every output
xbuf_dout0          dout0         drive_dout0         vdd vss sg13g2_buf_1
xbuf_dout1          dout1         drive_dout1         vdd vss sg13g2_buf_1
xbuf_dout2          dout2         drive_dout2         vdd vss sg13g2_buf_1
xbuf_dout3          dout3         drive_dout3         vdd vss sg13g2_buf_1
xbuf_dout4          dout4         drive_dout4         vdd vss sg13g2_buf_1
xbuf_dout5          dout5         drive_dout5         vdd vss sg13g2_buf_1
xbuf_dout6          dout6         drive_dout6         vdd vss sg13g2_buf_1
xbuf_dout7          dout7         drive_dout7         vdd vss sg13g2_buf_1
xbuf_dout8          dout8         drive_dout8         vdd vss sg13g2_buf_1
xbuf_dout9          dout9         drive_dout9         vdd vss sg13g2_buf_1
xbuf_backend0       backend0      drive_backend0      vdd vss sg13g2_buf_1
xbuf_backend1       backend1      drive_backend1      vdd vss sg13g2_buf_1
xbuf_backend2       backend2      drive_backend2      vdd vss sg13g2_buf_1
xbuf_backend3       backend3      drive_backend3      vdd vss sg13g2_buf_1
xbuf_backend4       backend4      drive_backend4      vdd vss sg13g2_buf_1
xbuf_backend5       backend5      drive_backend5      vdd vss sg13g2_buf_1
xbuf_backend6       backend6      drive_backend6      vdd vss sg13g2_buf_1
xbuf_backend7       backend7      drive_backend7      vdd vss sg13g2_buf_1
xbuf_backend8       backend8      drive_backend8      vdd vss sg13g2_buf_1
xbuf_forced         forced        drive_forced        vdd vss sg13g2_buf_1
xbuf_force_en0      force_en0     drive_force_en0     vdd vss sg13g2_buf_1
xbuf_force_en1      force_en1     drive_force_en1     vdd vss sg13g2_buf_1
xbuf_force_en2      force_en2     drive_force_en2     vdd vss sg13g2_buf_1
xbuf_force_en3      force_en3     drive_force_en3     vdd vss sg13g2_buf_1
xbuf_force_en4      force_en4     drive_force_en4     vdd vss sg13g2_buf_1
xbuf_force_en5      force_en5     drive_force_en5     vdd vss sg13g2_buf_1
xbuf_force_en6      force_en6     drive_force_en6     vdd vss sg13g2_buf_1
xbuf_force_en7      force_en7     drive_force_en7     vdd vss sg13g2_buf_1
xbuf_force_code0    force_code0   drive_force_code0   vdd vss sg13g2_buf_1
xbuf_force_code1    force_code1   drive_force_code1   vdd vss sg13g2_buf_1
xbuf_force_code2    force_code2   drive_force_code2   vdd vss sg13g2_buf_1
xbuf_force_code3    force_code3   drive_force_code3   vdd vss sg13g2_buf_1
xbuf_force_code4    force_code4   drive_force_code4   vdd vss sg13g2_buf_1
xbuf_force_code5    force_code5   drive_force_code5   vdd vss sg13g2_buf_1
xbuf_force_code6    force_code6   drive_force_code6   vdd vss sg13g2_buf_1
xbuf_force_code7    force_code7   drive_force_code7   vdd vss sg13g2_buf_1
xbuf_force_code8    force_code8   drive_force_code8   vdd vss sg13g2_buf_1
xbuf_force_code9    force_code9   drive_force_code9   vdd vss sg13g2_buf_1
xbuf_force_code10   force_code10  drive_force_code10  vdd vss sg13g2_buf_1
xbuf_force_code11   force_code11  drive_force_code11  vdd vss sg13g2_buf_1
xbuf_force_code12   force_code12  drive_force_code12  vdd vss sg13g2_buf_1
xbuf_force_code13   force_code13  drive_force_code13  vdd vss sg13g2_buf_1
xbuf_force_code14   force_code14  drive_force_code14  vdd vss sg13g2_buf_1
xbuf_force_code15   force_code15  drive_force_code15  vdd vss sg13g2_buf_1
.ends bamvik_logic_cosim_a
