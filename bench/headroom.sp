* headroom: replica feed and V_X at the operating point, then switch Vds and LO swing at 100 mV input
.param lo_amp=0.4 rf_amp=0.1046 rf2_amp=0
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
op
let vx_v = v(xdut.xbias.vx)
let feed_vsd_v = v(vdd) - v(xdut.vgsw)
let feed_vdsat_v = @n.xdut.xbias.xpw1.nsg13_lv_pmos[vdss]
let feed_margin_v = feed_vsd_v - abs(feed_vdsat_v)
let vgsw_v = v(xdut.vgsw)
print vx_v feed_vsd_v feed_vdsat_v feed_margin_v vgsw_v
save v(ifp) v(ifn) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.gp) v(xdut.gn) v(rfp) v(rfn)
tran 5p 40n 20n 5p
linearize v(ifp) v(ifn) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.gp) v(xdut.gn) v(rfp) v(rfn)
wrdata headroom.txt v(ifp) v(ifn) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.gp) v(xdut.gn) v(rfp) v(rfn)
.endc
.end
