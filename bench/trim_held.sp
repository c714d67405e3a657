* trim held: the found code on plain sources, residual at 1.2 V and 27 C, then the held points
* sutmix/trim.py writes the supply, code, precharge and inject parameters and the control block.
.param lo_amp=0.4 rf_amp=0 rf2_amp=0
.include $ROOT/bench/sutmix_tb.inc

* mismatch witness, tied off: both sessions print its threshold shift to show they drew the same mismatch
xwitness 0 0 0 0 sg13_lv_nmos w=1u l=1u ng=1

vdd vdd 0 {supply}

* code pins at the supply, as the logic's output buffers drive them
ec4 c4 0 vdd 0 {code4}
ec3 c3 0 vdd 0 {code3}
ec2 c2 0 vdd 0 {code2}
ec1 c1 0 vdd 0 {code1}
ec0 c0 0 vdd 0 {code0}

* The low-pass is closed for the first few ns (precharge), as it was through the search, so that its hold
* capacitors start at the IF level with the LO on. From the operating point alone they would keep the
* LO-off offset and pull on the IF outputs through their 100 kohm paths for about a microsecond.
vtrim_en trim_en 0 pwl(0 {supply} {precharge} {supply} {precharge + 100p} 0)

* comparator held in reset
vcmp_clk cmp_clk 0 0

* offset injection for the step sweep, zero in the sign-off run
iinject 0 ifp {inject}
.end
