* Trim logic (sutmix_trim in Icarus through d_cosim) with kit cells at its pins

* The deck that uses this cell must supply the d_cosim card
* (.model sutmix_trim_cosim d_cosim simulation="ivlng" sim_args=[...vvp] delay=...)
* and the kit standard-cell netlist (sutmix.ngspice puts it in the header).
.subckt sutmix_trimlogic vdd vss clk rst_n start cmp load ci4 ci3 ci2 ci1 ci0
+ c4 c3 c2 c1 c0 trim_en cmp_clk busy done

* input receivers
xrclk clk_r clk vdd vss sg13g2_buf_1
xrrst rst_n_r rst_n vdd vss sg13g2_buf_1
xrstart start_r start vdd vss sg13g2_buf_1
xrcmp cmp_r cmp vdd vss sg13g2_buf_1
xrload load_r load vdd vss sg13g2_buf_1
xrci4 ci4_r ci4 vdd vss sg13g2_buf_1
xrci3 ci3_r ci3 vdd vss sg13g2_buf_1
xrci2 ci2_r ci2 vdd vss sg13g2_buf_1
xrci1 ci1_r ci1 vdd vss sg13g2_buf_1
xrci0 ci0_r ci0 vdd vss sg13g2_buf_1

* analog to event
abridge_in [clk_r rst_n_r start_r cmp_r load_r ci4_r ci3_r ci2_r ci1_r ci0_r]
+ [clk_d rst_n_d start_d cmp_d load_d ci4_d ci3_d ci2_d ci1_d ci0_d] trimlogic_adc
.model trimlogic_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* Both vectors are MSB first, the order in which ivlng maps a port list.
* Input pins_in[9:0] is clk, rst_n, start, cmp, load, code_in[4:0].
* Output pins_out[8:0] is ~code[4], code[3:0], trim_en, cmp_clk, busy, done.
alogic [clk_d rst_n_d start_d cmp_d load_d ci4_d ci3_d ci2_d ci1_d ci0_d]
+ [c4_n_d c3_d c2_d c1_d c0_d trim_en_d cmp_clk_d busy_d done_d] sutmix_trim_cosim

* event to analog
abridge_out [c4_n_d c3_d c2_d c1_d c0_d trim_en_d cmp_clk_d busy_d done_d]
+ [c4_n_a c3_a c2_a c1_a c0_a trim_en_a cmp_clk_a busy_a done_a] trimlogic_dac
.model trimlogic_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=50p t_fall=50p)

* output drivers
* d_cosim outputs are low through the operating point, so code[4] arrives
* inverted and this inverter presents the reset code 10000 from time zero.
xdc4 c4 c4_n_a vdd vss sg13g2_inv_1
xdc3 c3 c3_a vdd vss sg13g2_buf_1
xdc2 c2 c2_a vdd vss sg13g2_buf_1
xdc1 c1 c1_a vdd vss sg13g2_buf_1
xdc0 c0 c0_a vdd vss sg13g2_buf_1
xdtrim trim_en trim_en_a vdd vss sg13g2_buf_1
* comparator clock devices and the latch reset PMOS
xdcmpclk cmp_clk cmp_clk_a vdd vss sg13g2_buf_4
xdbusy busy busy_a vdd vss sg13g2_buf_1
xddone done done_a vdd vss sg13g2_buf_1

.ends sutmix_trimlogic
