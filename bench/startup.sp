* startup: supply and ibias ramp up from zero in 1 us; bias lines against their operating point, then 2LO on vgsw
.param lo_amp=0.4 rf_amp=0 rf2_amp=0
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
* targets: the operating point at full supply, LO off
alter @vlop[sin] = [ 0 0 2.35e9 ]
alter @vlon[sin] = [ 0 0 2.35e9 ]
op
wrdata startup_op.txt v(ibias) v(xdut.vg) v(xdut.vgsw) v(xdut.vbp) v(xdut.itail) v(xdut.idac) v(xdut.gp) v(xdut.gn) v(xdut.xbias.nbw) v(xdut.xbias.vcas) v(xdut.xbias.vcd) v(xdut.xbias.pdr) v(xdut.xbias.vga) v(xdut.xlobuf.vbias)
let supply = v(vdd)

* supply, code and ibias ramp together; the LO (lo_amp 0.4) starts at 2.4 us, once the lines are read
alter @vdd[pwl] = [ 0 0 1e-6 $&supply ]
alter @vc4[pwl] = [ 0 0 1e-6 $&supply ]
alter @vref[pwl] = [ 0 0 1e-6 0.6 ]
alter @vlop[sin] = [ 0 0.2 2.35e9 2.4e-6 ]
alter @vlon[sin] = [ 0 -0.2 2.35e9 2.4e-6 ]
save v(ibias) v(xdut.vg) v(xdut.vgsw) v(xdut.vbp) v(xdut.itail) v(xdut.idac) v(xdut.gp) v(xdut.gn) v(xdut.xbias.nbw) v(xdut.xbias.vcas) v(xdut.xbias.vcd) v(xdut.xbias.pdr) v(xdut.xbias.vga) v(xdut.xlobuf.vbias)
tran 1n 2.46u 0 1n
wrdata startup.txt v(ibias) v(xdut.vg) v(xdut.vgsw) v(xdut.vbp) v(xdut.itail) v(xdut.idac) v(xdut.gp) v(xdut.gn) v(xdut.xbias.nbw) v(xdut.xbias.vcas) v(xdut.xbias.vcd) v(xdut.xbias.pdr) v(xdut.xbias.vga) v(xdut.xlobuf.vbias)
.endc
.end
