* trim: offset search at 1.2 V and 27 C, the logic in Icarus through d_cosim
* sutmix/trim.py writes the inject parameter and the control block.
.param lo_amp=0.4 rf_amp=0 rf2_amp=0
.include $ROOT/bench/sutmix_tb.inc

* mismatch witness, tied off: both sessions print its threshold shift to show they drew the same mismatch
xwitness 0 0 0 0 sg13_lv_nmos w=1u l=1u ng=1
.include spice/sutmix_trimlogic.sp
.model sutmix_trim_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sutmix_trim.vvp"] delay=10p

vdd vdd 0 1.2

* tester: 50 MHz clock rising at 5 ns, reset, a start at 52 ns
vclk clk_s 0 pulse(0 1.2 5n 100p 100p 9.9n 20n)
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 10n 0 10.1n 1.2)
rrst rst_s rst_n 1k
vstart start_s 0 pwl(0 0 52n 0 52.1n 1.2)
rstart start_s start 1k

* no stored code to load
vload load 0 0
vcode_in code_in 0 0

* The logic comes last, so the analog devices draw the same mismatch as in the held session.
xlogic vdd 0 clk rst_n start cmp load code_in code_in code_in code_in code_in c4 c3 c2 c1 c0 trim_en cmp_clk busy
+ done sutmix_trimlogic

* offset injection for the step sweep, zero in the sign-off run
iinject 0 ifp {inject}
.end
