* conv: conversion gain at 100 MHz and 200 MHz IF, and supply power
.param lo_amp=0.4 rf_amp=1m rf2_amp=1m
.include $ROOT/bench/sutmix_tb.inc

* blocks around the drawn core, where a configuration does not supply them
.include spice/sutmix_bias.sp
.include spice/sutmix_lobuf.sp
.include spice/sutmix_lpf.sp
.include spice/sutmix_comp.sp
vdd vdd 0 {vdd}

* trim at mid-scale, search idle
vc4 c4 0 {vdd}
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vtrim trim_en 0 0
vclk cmp_clk 0 0

.control
save v(ifp) v(ifn) v(rfp) v(rfn) v(vdd) i(vdd)
tran 5p 40n 20n 5p
linearize v(ifp) v(ifn) v(rfp) v(rfn) v(vdd) i(vdd)
wrdata conv.txt v(ifp) v(ifn) v(rfp) v(rfn) v(vdd) i(vdd)
.endc
.end
