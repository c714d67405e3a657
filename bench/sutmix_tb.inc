* sutmix testbench surroundings: bias, LO, RF sources, ADC loads
.include spice/sutmix_core.sp
.include spice/sutmix.sp

* bias current: a 0.6 V reference over a kit rppd
vref ref 0 0.6
xrref ref refs 0 rppd w=1u l=115.7u b=0
vrefs refs 0 0
fibias 0 ibias vrefs 1

* LO, 50 ohm a side
vlop lop_s 0 sin(0 {lo_amp/2} 2.35g)
vlon lon_s 0 sin(0 {-lo_amp/2} 2.35g)
rlop lop_s lop 50
rlon lon_s lon 50

* RF tones at 2.45 and 2.55 GHz, 50 ohm a side, and 1 V differential AC for .ac runs
vrfp rfp_s rfp_t sin(0 {rf_amp/2} 2.45g) ac 0.5
vrfp2 rfp_t 0 sin(0 {rf2_amp/2} 2.55g)
vrfn rfn_s rfn_t sin(0 {-rf_amp/2} 2.45g) ac -0.5
vrfn2 rfn_t 0 sin(0 {-rf2_amp/2} 2.55g)
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50

xdut vdd 0 rfp rfn lop lon ifp ifn ibias c4 c3 c2 c1 c0 trim_en cmp_clk cmp sutmix

* ADC inputs and the logic input on cmp
xcadcp ifp 0 cap_cmim w=12.9u l=12.9u
xcadcn ifn 0 cap_cmim w=12.9u l=12.9u
ccmp cmp 0 5f
