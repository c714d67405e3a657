* model_lo: LO buffer from its 50 ohm source, with its bias and the drawn core's gates as its load
* sutmix/model_bench.py writes the gate wiring and the control block.
.param lo_amp=0.4 wire_gate=0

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

* the core as the load, RF pins at rest through 50 ohm, trim at mid-scale and idle
rrfp rfp 0 50
rrfn rfn 0 50
xcore vdd 0 rfp rfn gp gn ifp ifn vg vbp idac vdd 0 0 0 0 0 vdd vdd vdd vdd 0 sutmix_core
xcadcp ifp 0 cap_cmim w=12.9u l=12.9u
xcadcn ifn 0 cap_cmim w=12.9u l=12.9u
.end
