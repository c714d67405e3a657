* rf_input: small-signal transfer of the RF input network, pin and gate against the 1 V differential source EMF
.param lo_amp=0 rf_amp=0 rf2_amp=0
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
ac lin 11 1.95g 2.95g
let pin = v(rfp) - v(rfn)
let gate = v(xdut.xcore.xgm.gp) - v(xdut.xcore.xgm.gn)
let pin_mag = mag(pin)
let gate_mag = mag(gate)
wrdata rf_input.txt pin_mag gate_mag
.endc
.end
