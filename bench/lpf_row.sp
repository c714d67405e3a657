* lpf_row: low-pass time constant with the switches closed, between the extracted core and the comparator
.param lo_amp=0.4
.include $ROOT/build/extracted/sutmix_core_merged.spice
.include $ROOT/spice/sutmix.sp
.include $ROOT/spice/sutmix_bias.sp
.include $ROOT/spice/sutmix_lobuf.sp
.include $ROOT/spice/sutmix_lpf.sp
.include $ROOT/spice/sutmix_comp.sp
vdd vdd 0 {vdd}

* bias current: a 0.6 V reference over a kit rppd
vref ref 0 0.6
xrref ref refs 0 rppd w=1u l=115.7u b=0
vrefs refs 0 0
fibias 0 ibias vrefs 1

* LO on from its 50 ohm sources, RF pins on 50 ohm and no tone
vlop lop_s 0 sin(0 {lo_amp/2} 2.35g)
vlon lon_s 0 sin(0 {-lo_amp/2} 2.35g)
rlop lop_s lop 50
rlon lon_s lon 50
rrfp rfp 0 50
rrfn rfn 0 50

xdut vdd 0 rfp rfn lop lon ifp ifn ibias c4 c3 c2 c1 c0 trim_en cmp_clk cmp sutmix
xcadcp ifp 0 cap_cmim w=12.9u l=12.9u
xcadcn ifn 0 cap_cmim w=12.9u l=12.9u
ccmp cmp 0 5f

* The steps come from the trim DAC, so the IF outputs drive the low-pass through the loads' own impedance.
* Code 16 to 31 at 10 ns with the comparator in reset, then a strobe at 30 ns that latches it, and code 31 back
* to 16 at 45 ns. A search settles the low-pass with the comparator in reset and then strobes it, and the two
* states load inp and inn differently.
vc4 c4 0 {vdd}
vc3 c3 0 pwl(0 0 10n 0 10.1n {vdd} 45n {vdd} 45.1n 0)
vc2 c2 0 pwl(0 0 10n 0 10.1n {vdd} 45n {vdd} 45.1n 0)
vc1 c1 0 pwl(0 0 10n 0 10.1n {vdd} 45n {vdd} 45.1n 0)
vc0 c0 0 pwl(0 0 10n 0 10.1n {vdd} 45n {vdd} 45.1n 0)
vtrim trim_en 0 {vdd}
vclk clk_s 0 pwl(0 0 30n 0 30.1n {vdd})
xclkbuf cmp_clk clk_s vdd 0 sg13g2_buf_4

.control
save v(ifp) v(ifn) v(xdut.inp) v(xdut.inn)
tran 5p 62n 0 5p
linearize v(ifp) v(ifn) v(xdut.inp) v(xdut.inn)
wrdata lpf_row.txt v(ifp) v(ifn) v(xdut.inp) v(xdut.inn)
.endc
.end
