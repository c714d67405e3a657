* sutmix: downconversion mixer with offset trim
.subckt sutmix vdd vss rfp rfn lop lon ifp ifn ibias c4 c3 c2 c1 c0 trim_en cmp_clk cmp

xbias vdd vss ibias vg vgsw vbp itail idac sutmix_bias
xlobuf vdd vss lop lon itail vgsw gp gn sutmix_lobuf
xcore vdd vss rfp rfn gp gn ifp ifn vg vbp idac c4 c3 c2 c1 c0 trim_en sutmix_core
xlpf vdd vss ifp ifn trim_en inp inn sutmix_lpf
xcomp vdd vss inp inn cmp_clk cmp sutmix_comp

* wiring, estimate
cwgp gp vss 20f
cwgn gn vss 20f

.ends sutmix
