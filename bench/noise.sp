* noise: DSB noise figure estimate from .noise with the quad held at the LO swing, scaled by the measured gain
.param lo_amp=0.4 rf_amp=1m rf2_amp=0 hold=0.25
.include $ROOT/bench/sutmix_tb.inc
vdd vdd 0 {vdd}

* the whole mixer, for the conversion gain and the LO swing at the gates
vc4 c4 0 {vdd}
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vtrim trim_en 0 0
vclk cmp_clk 0 0

* the core held one way, from its own bias, a static stand-in for the LO buffer
vrefh refh 0 0.6
xrrefh refh refsh 0 rppd w=1u l=115.7u b=0
vrefsh refsh 0 0
fibiash 0 ibiash vrefsh 1
xbiash vdd 0 ibiash vgh vgswh vbph itailh idach sutmix_bias
xtailh itailh itailh 0 0 sg13_lv_nmos w=0.8u l=1u ng=1
egp gph vgswh state 0 1
egn gnh vgswh state 0 -1
vstate state 0 {hold}
vinh inh 0 dc 0 ac 1
erfph rfph_s 0 inh 0 0.5
erfnh rfnh_s 0 inh 0 -0.5
rrfph rfph_s rfph 50
rrfnh rfnh_s rfnh 50
xcoreh vdd 0 rfph rfnh gph gnh ifph ifnh vgh vbph idach vdd 0 0 0 0 0 vdd vdd vdd vdd 0 sutmix_core
xcadcph ifph 0 cap_cmim w=12.9u l=12.9u
xcadcnh ifnh 0 cap_cmim w=12.9u l=12.9u

* the transconductor alone from its own bias, drains held at the held core's level, for the noise at its gates
vrefg refg 0 0.6
xrrefg refg refsg 0 rppd w=1u l=115.7u b=0
vrefsg refsg 0 0
fibiasg 0 ibiasg vrefsg 1
xbiasg vdd 0 ibiasg vgg vgswg vbpg itailg idacg sutmix_bias
xtailg itailg itailg 0 0 sg13_lv_nmos w=0.8u l=1u ng=1
xdacg vdd 0 vdd vdd idacg vdd 0 0 0 0 0 vdd vdd vdd vdd 0 sutmix_dac
ving ing 0 dc 0 ac 1
erfpg rfpg_s 0 ing 0 0.5
erfng rfng_s 0 ing 0 -0.5
rrfpg rfpg_s rfpg 50
rrfng rfng_s rfng 50
xgmg 0 rfpg rfng vgg xpg xng sutmix_gm
expg xpg 0 xcoreh.xp 0 1
exng xng 0 xcoreh.xn 0 1

.control
save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.gp) v(xdut.gn)
tran 5p 40n 20n 5p
let lo = v(xdut.gp) - v(xdut.gn)
meas tran lo_high max lo from=20n to=40n
meas tran lo_low min lo from=20n to=40n

* each gate a side at half the peak differential swing, one way and then the other
let hold_v = (lo_high - lo_low) / 4
let hold_n = -hold_v
set hold_a = "$&hold_v"
set hold_b = "$&hold_n"
linearize v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.gp) v(xdut.gn)
wrdata noise_conv.txt v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.gp) v(xdut.gn)
alterparam hold = $hold_a
reset
noise v(ifph, ifnh) vinh lin 1 100meg 100meg
wrdata noise_a.txt inoise_spectrum onoise_spectrum
alterparam hold = $hold_b
reset
noise v(ifph, ifnh) vinh lin 1 100meg 100meg
wrdata noise_b.txt inoise_spectrum onoise_spectrum

* gate noise at the IF, where the held runs count it, and at the RF, where the mixer converts it
noise v(xgmg.gp, xgmg.gn) ving lin 1 100meg 100meg
wrdata noise_gate_if.txt inoise_spectrum onoise_spectrum
noise v(xgmg.gp, xgmg.gn) ving lin 1 2.45g 2.45g
wrdata noise_gate_rf.txt inoise_spectrum onoise_spectrum
.endc
.end
