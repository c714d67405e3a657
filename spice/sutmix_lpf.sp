* sutmix_lpf: switched low-pass from the IF outputs to the comparator
.subckt sutmix_lpf vdd vss ifp ifn trim_en inp inn

xinv trim_enb trim_en vdd vss sg13g2_inv_1

* transmission gates, closed by trim_en
xsnp ifp trim_en tp vss sg13_lv_nmos w=4u l=0.13u ng=2
xspp ifp trim_enb tp vdd sg13_lv_pmos w=16u l=0.13u ng=2
xsnn ifn trim_en tn vss sg13_lv_nmos w=4u l=0.13u ng=2
xspn ifn trim_enb tn vdd sg13_lv_pmos w=16u l=0.13u ng=2
* The PMOS carries the path at 1.08 V and -40 C, where the NMOS has about 0.32 V of drive (980 ohm with 8 um).

* RC, tau near 4 ns with the 410 ohm IF source and the gates
xrp tp inp vss rppd w=2u l=4.4u b=0
xrn tn inn vss rppd w=2u l=4.4u b=0
* 600 ohm
xcp inp vss cap_cmim w=41.6u l=41.6u
xcn inn vss cap_cmim w=41.6u l=41.6u
* 2.6 pF, three times the comparator input while it evaluates (0.8 pF)

* DC path while the gates are open
xrhp ifp inp vss rppd w=0.5u l=194u b=0
xrhn ifn inn vss rppd w=0.5u l=194u b=0
* 100 kohm, so the comparator inputs never float; 0.04 dB of IF loading

.ends sutmix_lpf
