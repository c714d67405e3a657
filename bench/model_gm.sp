* model_gm: transconductor through the quad held at the LO peak, transfer curves and RF input network
* sutmix/model_bench.py writes the hold levels and the control block.
.param sweep=1 sweep_hz=2meg r_if=1m

vdd vdd 0 {vdd}

* bias current: a 0.6 V reference over a kit rppd
vref ref 0 0.6
xrref ref refs 0 rppd w=1u l=115.7u b=0
vrefs refs 0 0
fibias 0 ibias vrefs 1
xbias vdd 0 ibias vg vgsw vbp itail idac sutmix_bias
xtail itail itail 0 0 sg13_lv_nmos w=0.8u l=1u ng=1

* quad gates at the LO peak, gp high
vholdp gp vgsw {hold}
vholdn vgsw gn {hold}

* slow differential sweep through the RF couplers, 50 ohm a side, and 1 V differential AC
vrfp rfp_s 0 dc 0 sin(0 {sweep / 2} {sweep_hz}) ac 0.5
vrfn rfn_s 0 dc 0 sin(0 {-sweep / 2} {sweep_hz}) ac -0.5
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50

* IF outputs at their level in the mixer, held (r_if near zero) or swinging as in the mixer
rifp ifp ifp_hold {r_if}
vifp ifp_hold 0 {if_p}
rifn ifn ifn_hold {r_if}
vifn ifn_hold 0 {if_n}

* trim at mid-scale, search idle
vc4 c4 0 {vdd}
vcb4 cb4 0 0
vc3 c3 0 0
vcb3 cb3 0 {vdd}
vc2 c2 0 0
vcb2 cb2 0 {vdd}
vc1 c1 0 0
vcb1 cb1 0 {vdd}
vc0 c0 0 0
vcb0 cb0 0 {vdd}
vtrim trim_en 0 0

xcore vdd 0 rfp rfn gp gn ifp ifn vg vbp idac c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 trim_en sutmix_core
.end
