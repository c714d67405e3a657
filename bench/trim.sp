* trim: offset search at 1.2 V and 27 C, then the code held at -40 C and 105 C over supply
* The phase parameters (search, held, supply, code_in, inject) and the control block of each ngspice
* session are written by sutmix/trim.py.
.param lo_amp=0.4 rf_amp=0 rf2_amp=0
.include $ROOT/bench/sutmix_tb.inc
.include spice/sutmix_trimlogic.sp
.model sutmix_trim_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sutmix_trim.vvp"] delay=10p

* supply: fixed for the search, 1.08 V then 1.32 V while the code is held
vdd vdd 0 pwl(0 {supply_low} 75n {supply_low} 76n {supply_high})

* tester: 50 MHz clock rising at 5 ns, reset, a start at 52 ns or a load at 25 ns
vclk clk_s 0 pulse(0 1.2 5n 100p 100p 9.9n 20n)
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 10n 0 10.1n 1.2)
rrst rst_s rst_n 1k
vstart start_s 0 pwl(0 0 52n 0 52.1n {1.2*search})
rstart start_s start 1k
vload load_s 0 pwl(0 0 20n 0 20.1n {1.2*held} 30n {1.2*held} 30.1n 0)
rload load_s load 1k
vci4 ci4 0 {1.2*ci4}
vci3 ci3 0 {1.2*ci3}
vci2 ci2 0 {1.2*ci2}
vci1 ci1 0 {1.2*ci1}
vci0 ci0 0 {1.2*ci0}

* the logic comes last, so the analog devices draw the same mismatch in every session
xlogic vdd 0 clk rst_n start cmp load ci4 ci3 ci2 ci1 ci0 c4 c3 c2 c1 c0 trim_en cmp_clk busy done sutmix_trimlogic

* offset injection for the step sweep, zero in the sign-off run
iinject 0 ifp {inject}
.end
