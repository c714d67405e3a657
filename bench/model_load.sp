* model_load: IF load impedance at ifp and ifn with the quad switching, RF at bias
* sutmix/model_bench.py writes the control block.
.param lo_amp=0.4 rf_amp=0 rf2_amp=0 inject=10u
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

* differential test current at 100 MHz and 200 MHz, drawn from ifp and pushed into ifn
iinjp ifp 0 sin(0 {inject} 100meg)
iinjp2 ifp 0 sin(0 {inject} 200meg)
iinjn ifn 0 sin(0 {-inject} 100meg)
iinjn2 ifn 0 sin(0 {-inject} 200meg)
.end
