* model_am: one RF tone through the bias, LO buffer and core as in the mixer, the IF free into the ADC
* sutmix/model_bench.py writes the gate wiring, the amplitudes and the control block.
.param lo_amp=0.4 rf_amp=5m wire_gate=0

vdd vdd 0 {vdd}

* bias current: a 0.6 V reference over a kit rppd
vref ref 0 0.6
xrref ref refs 0 rppd w=1u l=115.7u b=0
vrefs refs 0 0
fibias 0 ibias vrefs 1
xbias vdd 0 ibias vg vgsw vbp itail idac sutmix_bias

* LO, 50 ohm a side
vlop lop_s 0 sin(0 {lo_amp/2} 2.35g)
vlon lon_s 0 sin(0 {-lo_amp/2} 2.35g)
rlop lop_s lop 50
rlon lon_s lon 50
xlobuf vdd 0 lop lon itail vgsw gp gn sutmix_lobuf
cwgp gp 0 {wire_gate}
cwgn gn 0 {wire_gate}

* RF at 2.45 GHz, 50 ohm a side
vrfp rfp_s 0 sin(0 {rf_amp/2} 2.45g)
vrfn rfn_s 0 sin(0 {-rf_amp/2} 2.45g)
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50

* the core, trim at mid-scale and idle, into the ADC inputs
xcore vdd 0 rfp rfn gp gn ifp ifn vg vbp idac vdd 0 0 0 0 0 vdd vdd vdd vdd 0 sutmix_core
xcadcp ifp 0 cap_cmim w=12.9u l=12.9u
xcadcn ifn 0 cap_cmim w=12.9u l=12.9u
.end
