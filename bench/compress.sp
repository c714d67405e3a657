* compress: gain at 100 mV and at 300 mV peak differential at the RF pins against 5 mV
.param lo_amp=0.4 rf_amp=5m rf2_amp=0
.include $ROOT/bench/sutmix_tb.inc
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
save v(ifp) v(ifn) v(rfp) v(rfn)
tran 5p 40n 20n 5p
let pins = v(rfp) - v(rfn)
meas tran pin_high max pins from=20n to=40n
meas tran pin_low min pins from=20n to=40n

* The input network is linear, so the small run's pin-to-source ratio sets the source for 100 mV and 300 mV at the pins.
let source_v = 0.1 * 0.005 * 2 / (pin_high - pin_low)
let source_mv = source_v * 1e3
let source_300_v = 3 * source_v
print source_mv
set emf = "$&source_v"
set emf_300 = "$&source_300_v"
linearize v(ifp) v(ifn) v(rfp) v(rfn)
wrdata small.txt v(ifp) v(ifn) v(rfp) v(rfn)
alterparam rf_amp = $emf
reset
tran 5p 40n 20n 5p
linearize v(ifp) v(ifn) v(rfp) v(rfn)
wrdata large.txt v(ifp) v(ifn) v(rfp) v(rfn)
alterparam rf_amp = $emf_300
reset
tran 5p 40n 20n 5p
linearize v(ifp) v(ifn) v(rfp) v(rfn)
wrdata large_300.txt v(ifp) v(ifn) v(rfp) v(rfn)
.endc
.end
