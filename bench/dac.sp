* dac: trim reach and step at the IF output, codes 0, 15, 16 and 31 with the LO on
.param lo_amp=0.4 rf_amp=0 rf2_amp=0
.include $ROOT/bench/sutmix_tb.inc
vdd vdd 0 {vdd}

* code steps 0, 15, 16, 31 with 100 ps edges, each level measured over the 20 ns before the next step
vc4 c4 0 pwl(0 0 60n 0 60.1n {vdd})
vc3 c3 0 pwl(0 0 35n 0 35.1n {vdd} 60n {vdd} 60.1n 0 85n 0 85.1n {vdd})
vc2 c2 0 pwl(0 0 35n 0 35.1n {vdd} 60n {vdd} 60.1n 0 85n 0 85.1n {vdd})
vc1 c1 0 pwl(0 0 35n 0 35.1n {vdd} 60n {vdd} 60.1n 0 85n 0 85.1n {vdd})
vc0 c0 0 pwl(0 0 35n 0 35.1n {vdd} 60n {vdd} 60.1n 0 85n 0 85.1n {vdd})
vtrim trim_en 0 0
vclk cmp_clk 0 0

.control
save v(ifp) v(ifn)
tran 20p 110n 15n 20p
linearize v(ifp) v(ifn)
wrdata dac.txt v(ifp) v(ifn)
.endc
.end
