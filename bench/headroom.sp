* headroom: VDS - VDSAT of the bias mirrors and cascodes, then switch Vds, LO swing and the transconductor copy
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

* sense copies of the transconductor and its replica
* Each copy's gate follows vg and its drain follows the drain of the device it copies, so its current is that
* device's bias current without a probe inside the drawn core. The RF on the real gates is left out.
esg sg 0 xdut.vg 0 1
esdp sdp 0 xdut.xcore.xp 0 1
esdn sdn 0 xdut.xcore.xn 0 1
esdr sdr 0 xdut.xbias.vxr 0 1
visp sdp sdp_i 0
visn sdn sdn_i 0
visr sdr sdr_i 0
xsensep sdp_i sg 0 0 sg13_lv_nmos w=120u l=0.3u ng=10
xsensen sdn_i sg 0 0 sg13_lv_nmos w=120u l=0.3u ng=10
xsenser sdr_i sg 0 0 sg13_lv_nmos w=24u l=0.3u ng=2

.control
op
let vx_v = v(xdut.xbias.vx)
let vxr_v = v(xdut.xbias.vxr)
let feed_vsd_v = v(vdd) - v(xdut.vgsw)
let feed_vdsat_v = @n.xdut.xbias.xpw1.nsg13_lv_pmos[vdss]
let feed_margin_v = feed_vsd_v - abs(feed_vdsat_v)
let vgsw_v = v(xdut.vgsw)
print vx_v vxr_v feed_vsd_v feed_vdsat_v feed_margin_v vgsw_v
let nref_margin_v = abs(@n.xdut.xbias.xnref.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xnref.nsg13_lv_nmos[vdss])
let np_margin_v = abs(@n.xdut.xbias.xnp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xnp.nsg13_lv_nmos[vdss])
let nw_margin_v = abs(@n.xdut.xbias.xnw.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xnw.nsg13_lv_nmos[vdss])
let nvs_margin_v = abs(@n.xdut.xbias.xnvs.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xnvs.nsg13_lv_nmos[vdss])
let pref_margin_v = abs(@n.xdut.xbias.xpref.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xpref.nsg13_lv_pmos[vdss])
let ptail_margin_v = abs(@n.xdut.xbias.xptail.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xptail.nsg13_lv_pmos[vdss])
let pcas_margin_v = abs(@n.xdut.xbias.xpcas.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xpcas.nsg13_lv_pmos[vdss])
let nd_margin_v = abs(@n.xdut.xbias.xnd.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xnd.nsg13_lv_nmos[vdss])
let pdr_margin_v = abs(@n.xdut.xbias.xpdr.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xpdr.nsg13_lv_pmos[vdss])
let pdac_margin_v = abs(@n.xdut.xbias.xpdac.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xpdac.nsg13_lv_pmos[vdss])
let nmain_margin_v = abs(@n.xdut.xbias.xnmain.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xnmain.nsg13_lv_nmos[vdss])
let pmain_margin_v = abs(@n.xdut.xbias.xpmain.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xpmain.nsg13_lv_pmos[vdss])
let pbase_margin_v = abs(@n.xdut.xbias.xpbase.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xpbase.nsg13_lv_pmos[vdss])
let nbase_margin_v = abs(@n.xdut.xbias.xnbase.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xnbase.nsg13_lv_nmos[vdss])
let ntb_margin_v = abs(@n.xdut.xbias.xntb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xntb.nsg13_lv_nmos[vdss])
let ptb_margin_v = abs(@n.xdut.xbias.xptb.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xptb.nsg13_lv_pmos[vdss])
let pta_margin_v = abs(@n.xdut.xbias.xpta.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xpta.nsg13_lv_pmos[vdss])
let pia_margin_v = abs(@n.xdut.xbias.xpia.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xpia.nsg13_lv_pmos[vdss])
let pib_margin_v = abs(@n.xdut.xbias.xpib.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xpib.nsg13_lv_pmos[vdss])
let nma_margin_v = abs(@n.xdut.xbias.xnma.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xnma.nsg13_lv_nmos[vdss])
let nmb_margin_v = abs(@n.xdut.xbias.xnmb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xnmb.nsg13_lv_nmos[vdss])
let pwref_margin_v = abs(@n.xdut.xbias.xpwref.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xpwref.nsg13_lv_pmos[vdss])
let pw1_margin_v = abs(@n.xdut.xbias.xpw1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xpw1.nsg13_lv_pmos[vdss])
let pw2_margin_v = abs(@n.xdut.xbias.xpw2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xpw2.nsg13_lv_pmos[vdss])
let nsr_margin_v = abs(@n.xdut.xbias.xnsr.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xnsr.nsg13_lv_nmos[vdss])
let nsc_margin_v = abs(@n.xdut.xbias.xnsc.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xnsc.nsg13_lv_nmos[vdss])
let ncas_margin_v = abs(@n.xdut.xbias.xncas.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xncas.nsg13_lv_nmos[vdss])
let ngr_margin_v = abs(@n.xdut.xbias.xngr.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xngr.nsg13_lv_nmos[vdss])
let lobuf_ref_margin_v = abs(@n.xdut.xlobuf.xref.nsg13_lv_nmos[vds]) - abs(@n.xdut.xlobuf.xref.nsg13_lv_nmos[vdss])
let lobuf_tail_margin_v = abs(@n.xdut.xlobuf.xtail.nsg13_lv_nmos[vds]) - abs(@n.xdut.xlobuf.xtail.nsg13_lv_nmos[vdss])
let lobuf_bias_margin_v = abs(@n.xdut.xlobuf.xbias.nsg13_lv_nmos[vds]) - abs(@n.xdut.xlobuf.xbias.nsg13_lv_nmos[vdss])
print nref_margin_v np_margin_v nw_margin_v nvs_margin_v pref_margin_v ptail_margin_v
print pcas_margin_v nd_margin_v pdr_margin_v pdac_margin_v nmain_margin_v pmain_margin_v
print pbase_margin_v nbase_margin_v ntb_margin_v ptb_margin_v pta_margin_v pia_margin_v
print pib_margin_v nma_margin_v nmb_margin_v pwref_margin_v pw1_margin_v pw2_margin_v
print nsr_margin_v nsc_margin_v ncas_margin_v ngr_margin_v lobuf_ref_margin_v lobuf_tail_margin_v
print lobuf_bias_margin_v
let nref_gmid = @n.xdut.xbias.xnref.nsg13_lv_nmos[gm] / abs(@n.xdut.xbias.xnref.nsg13_lv_nmos[ids])
let nd_gmid = @n.xdut.xbias.xnd.nsg13_lv_nmos[gm] / abs(@n.xdut.xbias.xnd.nsg13_lv_nmos[ids])
let pdr_gmid = @n.xdut.xbias.xpdr.nsg13_lv_pmos[gm] / abs(@n.xdut.xbias.xpdr.nsg13_lv_pmos[ids])
let pdac_gmid = @n.xdut.xbias.xpdac.nsg13_lv_pmos[gm] / abs(@n.xdut.xbias.xpdac.nsg13_lv_pmos[ids])
print nref_gmid nd_gmid pdr_gmid pdac_gmid
save v(ifp) v(ifn) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.gp) v(xdut.gn) v(rfp) v(rfn) i(visp) i(visn) i(visr)
tran 5p 40n 20n 5p
linearize v(ifp) v(ifn) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.gp) v(xdut.gn) v(rfp) v(rfn) i(visp) i(visn) i(visr)
wrdata headroom.txt v(ifp) v(ifn) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.gp) v(xdut.gn) v(rfp) v(rfn) i(visp) i(visn) i(visr)
.endc
.end
