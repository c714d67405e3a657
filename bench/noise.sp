* noise: DSB noise figure estimate from .noise with the quad held at each switch state
.include spice/sutmix_core.sp
.param hold=0.3

* supply and bias current: a 0.6 V reference over a kit rppd
vdd vdd 0 {vdd}
vref ref 0 0.6
xrref ref refs 0 rppd w=1u l=115.7u b=0
vrefs refs 0 0
fibias 0 ibias vrefs 1
xbias vdd 0 ibias vg vgsw vbp itail idac sutmix_bias
xtail itail itail 0 0 sg13_lv_nmos w=0.8u l=1u ng=1

* quad gates held one way, a static stand-in for the LO buffer
egp gp vgsw state 0 1
egn gn vgsw state 0 -1
vstate state 0 {hold}

* differential RF source, 50 ohm a side
vin in 0 dc 0 ac 1
erfp rfp_s 0 in 0 0.5
erfn rfn_s 0 in 0 -0.5
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50

xcore vdd 0 rfp rfn gp gn ifp ifn vg vbp idac {vdd} 0 0 0 0 0 {vdd} {vdd} {vdd} {vdd} 0 sutmix_core
xcadcp ifp 0 cap_cmim w=12.9u l=12.9u
xcadcn ifn 0 cap_cmim w=12.9u l=12.9u

.control
noise v(ifp,ifn) vin lin 1 100meg 100meg
setplot noise1
wrdata noise_a.txt inoise_spectrum onoise_spectrum
alterparam hold=-0.3
reset
noise v(ifp,ifn) vin lin 1 100meg 100meg
wrdata noise_b.txt inoise_spectrum onoise_spectrum
.endc
.end
