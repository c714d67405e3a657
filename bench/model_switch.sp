* model_switch: transconductor and quad switching at 2.45 GHz, IF outputs held, for the switching efficiency
* sutmix/model_bench.py writes the hold levels and the control block.
.param lo_amp=0.4 rf_amp=1m rf2_amp=1m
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

* IF outputs held at their level in the mixer, so the sources read the quad's output current
vifp ifp 0 {if_p}
vifn ifn 0 {if_n}
.end
