* sutmix: downconversion mixer with offset trim
.subckt sutmix vdd vss rfp rfn lop lon ifp ifn ibias c4 c3 c2 c1 c0 trim_en cmp_clk cmp

xbias vdd vss ibias vg vgsw vbp itail idac sutmix_bias
xlobuf vdd vss lop lon itail vgsw gp gn sutmix_lobuf
xcore vdd vss rfp rfn gp gn ifp ifn vg vbp idac c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 trim_en sutmix_core
xlpf vdd vss ifp ifn trim_en inp inn sutmix_lpf
xcomp vdd vss inp inn cmp_clk cmp sutmix_comp

* code complement for the N-side DAC
xinv4 cb4 c4 vdd vss sg13g2_inv_1
xinv3 cb3 c3 vdd vss sg13g2_inv_1
xinv2 cb2 c2 vdd vss sg13g2_inv_1
xinv1 cb1 c1 vdd vss sg13g2_inv_1
xinv0 cb0 c0 vdd vss sg13g2_inv_1

* wiring, estimate
cwgp gp vss 20f
cwgn gn vss 20f

.ends sutmix
