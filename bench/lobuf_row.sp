* lobuf_row: LO swing at the quad's gates, the buffer between the bias and the extracted core
.param lo_amp=0.4

* surroundings: the bias block and the drawn core as extracted
.include spice/sutmix_bias.sp
.include build/extracted/sutmix_core_merged.spice

vdd vdd 0 {vdd}

* bias current: a 0.6 V reference over a kit rppd, as in the mixer's testbench
vref ref 0 0.6
xrref ref refs 0 rppd w=1u l=115.7u b=0
vrefs refs 0 0
fibias 0 ibias vrefs 1

* LO, 50 ohm a side
vlop lop_s 0 sin(0 {lo_amp/2} 2.35g)
vlon lon_s 0 sin(0 {-lo_amp/2} 2.35g)
rlop lop_s lop 50
rlon lon_s lon 50

xbias vdd 0 ibias vg vgsw vbp itail idac sutmix_bias
xlobuf vdd 0 lop lon itail vgsw gp gn sutmix_lobuf
xcore vdd 0 rfp rfn gp gn ifp ifn vg vbp idac c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 trim_en sutmix_core

* core idle: RF pins terminated, trim at mid-scale and off, IF into the ADC inputs
rrfp rfp 0 50
rrfn rfn 0 50
vc4 c4 0 {vdd}
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vcb4 cb4 0 0
vcb3 cb3 0 {vdd}
vcb2 cb2 0 {vdd}
vcb1 cb1 0 {vdd}
vcb0 cb0 0 {vdd}
vtrim trim_en 0 0
xcadcp ifp 0 cap_cmim w=12.9u l=12.9u
xcadcn ifn 0 cap_cmim w=12.9u l=12.9u

.control
save v(gp) v(gn)
tran 5p 40n 20n 5p
linearize v(gp) v(gn)
wrdata lobuf_row.txt v(gp) v(gn)
.endc
.end
