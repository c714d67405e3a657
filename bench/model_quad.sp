* model_quad: the quad held at one LO state, fed by the transconductor and loaded by the IF load and DAC
* sutmix/model_bench.py writes the hold, the wiring from the extracted core and the control block.
.param hold=0 wire_x=0 wire_if=0 inject=0 rf_ac=0.5

vdd vdd 0 {vdd}

* bias current: a 0.6 V reference over a kit rppd
vref ref 0 0.6
xrref ref refs 0 rppd w=1u l=115.7u b=0
vrefs refs 0 0
fibias 0 ibias vrefs 1
xbias vdd 0 ibias vg vgsw vbp itail idac sutmix_bias

* the buffer idle, as the bias's load; the quad gates held about vgsw, gp high for a positive hold
vlop lop 0 0
vlon lon 0 0
xlobuf vdd 0 lop lon itail vgsw lgp lgn sutmix_lobuf
vholdp gp vgsw {hold / 2}
vholdn vgsw gn {hold / 2}

* RF from 50 ohm a side, 1 V differential AC while rf_ac is 0.5
vrfp rfp_s 0 dc 0 ac {rf_ac}
vrfn rfn_s 0 dc 0 ac {-rf_ac}
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50

* blocks of the core, with ammeters at the transconductor's drains and the quad's drains
xgm 0 rfp rfn vg xpg xng sutmix_gm
vmp xpg xp 0
vmn xng xn 0
xquad 0 xp xn gp gn ifqp ifqn sutmix_quad
vqp ifqp ifp 0
vqn ifqn ifn 0
xload vdd 0 ifp ifn xp xn vbp sutmix_load
xdac vdd 0 ifp ifn idac vdd 0 0 0 0 0 vdd vdd vdd vdd 0 sutmix_dac

* wiring of the drawn core, and the ADC inputs
cwxp xp 0 {wire_x}
cwxn xn 0 {wire_x}
cwifp ifp 0 {wire_if}
cwifn ifn 0 {wire_if}
xcadcp ifp 0 cap_cmim w=12.9u l=12.9u
xcadcn ifn 0 cap_cmim w=12.9u l=12.9u

* differential test current into the IF nodes, for the load's admittance
iinjp 0 ifp dc 0 ac {inject}
iinjn 0 ifn dc 0 ac {-inject}
.end
