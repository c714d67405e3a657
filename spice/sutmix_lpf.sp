* sutmix_lpf: switched low-pass from the IF outputs to the comparator
.subckt sutmix_lpf vdd vss ifp ifn trim_en inp inn

xinv trim_enb trim_en vdd vss sg13g2_inv_1

* transmission gates, closed by trim_en
xsnp ifp trim_en tp vss sg13_lv_nmos w=2u l=0.13u ng=1
xspp ifp trim_enb tp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsnn ifn trim_en tn vss sg13_lv_nmos w=2u l=0.13u ng=1
xspn ifn trim_enb tn vdd sg13_lv_pmos w=4u l=0.13u ng=1
* small, so the open gates load the IF by a few fF only

* RC, tau near 4 ns
xrp tp inp vss rppd w=1u l=9.4u b=0
xrn tn inn vss rppd w=1u l=9.4u b=0
* 2.5 kohm
xcp inp vss cap_cmim w=32.7u l=32.7u
xcn inn vss cap_cmim w=32.7u l=32.7u
* 1.6 pF, at least three times the comparator input

.ends sutmix_lpf
