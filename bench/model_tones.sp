* model_tones: the whole mixer with two RF tones, for the model's intermodulation rows
* sutmix/model_bench.py and sutmix/linearity.py write the tones and the control block.
.param lo_amp=0.4 rf_amp=0 rf2_amp=0 tone_hz=2.45g tone2_hz=2.5g phase=0
.include $ROOT/spice/sutmix.sp
vdd vdd 0 {vdd}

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

* two RF tones, 50 ohm a side, the first at a phase in degrees
vrfp rfp_s rfp_t sin(0 {rf_amp/2} {tone_hz} 0 0 {phase})
vrfp2 rfp_t 0 sin(0 {rf2_amp/2} {tone2_hz})
vrfn rfn_s rfn_t sin(0 {-rf_amp/2} {tone_hz} 0 0 {phase})
vrfn2 rfn_t 0 sin(0 {-rf2_amp/2} {tone2_hz})
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50

* trim at mid-scale, search idle
vc4 c4 0 {vdd}
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vtrim trim_en 0 0
vclk cmp_clk 0 0

xdut vdd 0 rfp rfn lop lon ifp ifn ibias c4 c3 c2 c1 c0 trim_en cmp_clk cmp sutmix

* ADC inputs and the logic input on cmp
xcadcp ifp 0 cap_cmim w=12.9u l=12.9u
xcadcn ifn 0 cap_cmim w=12.9u l=12.9u
ccmp cmp 0 5f
.end
