* model_gm: transconductor with its bias, drains held at the quad sources' level
* sutmix/model_bench.py writes the drain level and the control block.
.param drain=0.35

vdd vdd 0 {vdd}

* bias current: a 0.6 V reference over a kit rppd
vref ref 0 0.6
xrref ref refs 0 rppd w=1u l=115.7u b=0
vrefs refs 0 0
fibias 0 ibias vrefs 1
xbias vdd 0 ibias vg vgsw vbp itail idac sutmix_bias

* the buffer and the DAC idle, as the bias's loads
vlop lop 0 0
vlon lon 0 0
xlobuf vdd 0 lop lon itail vgsw lgp lgn sutmix_lobuf
xdac vdd 0 vdd vdd idac vdd 0 0 0 0 0 vdd vdd vdd vdd 0 sutmix_dac

* RF from 50 ohm a side, 1 V differential AC
vrfp rfp_s 0 dc 0 ac 0.5
vrfn rfn_s 0 dc 0 ac -0.5
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50

xgm 0 rfp rfn vg xp xn sutmix_gm

* drains held; the sources read the drain currents
vdp xp 0 {drain}
vdn xn 0 {drain}
.end
