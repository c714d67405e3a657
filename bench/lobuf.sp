* lobuf: LO buffer into the quad gates

* supply and bias stand-ins
vdd vdd 0 {vdd}
vss vss 0 0
iitail vdd itail 20u
vgsw vgswsrc vss 0.85
rgsw vgswsrc vgsw 2k

* LO from 50 ohm a side
vlop lopsrc vss dc 0 ac 0.5 sin(0 0.2 2.35g)
vlon lonsrc vss dc 0 ac 0.5 180 sin(0 -0.2 2.35g)
rlop lopsrc lop 50
rlon lonsrc lon 50

xlobuf vdd vss lop lon itail vgsw gp gn sutmix_lobuf

* quad gates, one switch pair on each transconductor side
vif drain vss 0.88
xa1 drain gp sa vss sg13_lv_nmos w=64u l=0.13u ng=16
xa2 drain gn sa vss sg13_lv_nmos w=64u l=0.13u ng=16
xb1 drain gn sb vss sg13_lv_nmos w=64u l=0.13u ng=16
xb2 drain gp sb vss sg13_lv_nmos w=64u l=0.13u ng=16
isa sa vss 0.7m
isb sb vss 0.7m

.option method=gear reltol=1e-4

.control
save v(gp) v(gn) v(vgsw) v(itail) v(lop) v(lon) i(vdd) i(vlop) xlobuf.tail xlobuf.inp xlobuf.outp

op
let itail_mv = 1e3 * v(itail)
let tail_mv = 1e3 * v(xlobuf.tail)
print itail_mv tail_mv v(xlobuf.inp) v(xlobuf.outp) v(gp) v(vgsw)

* input impedance and small-signal gain at the LO frequency
ac lin 1 2.35g 2.35g
let zin = (v(lop) - v(lon)) / (-i(vlop))
let zin_re_ohm = real(zin)
let zin_im_ohm = imag(zin)
let ac_gain_db = db((v(gp) - v(gn)) / (v(lop) - v(lon)))
print zin_re_ohm zin_im_ohm ac_gain_db

* settle 60 ns, then read exactly 47 LO periods
tran 1p 80n 0 2p
let vd = v(gp) - v(gn)
let wc = vd * cos(2 * pi * 2.35e9 * time)
let ws = vd * sin(2 * pi * 2.35e9 * time)
let vc = (v(gp) + v(gn)) / 2 - v(vgsw)
meas tran ic integ wc from=60n to=80n
meas tran is integ ws from=60n to=80n
meas tran vd_max max vd from=60n to=80n
meas tran vd_min min vd from=60n to=80n
meas tran idd_avg avg i(vdd) from=60n to=80n
meas tran vc_avg avg vc from=60n to=80n
meas tran vc_early avg vc from=40n to=60n

let lo_gate_mv = 1e3 * 2 / 20n * sqrt(ic^2 + is^2)
let idd_ma = -1e3 * idd_avg
let gate_dc_mv = 1e3 * vc_avg
let gate_dc_early_mv = 1e3 * vc_early

* 20% to 80% of the differential swing, one edge late in the window
let lo20 = vd_min + 0.2 * (vd_max - vd_min)
let hi80 = vd_min + 0.8 * (vd_max - vd_min)
meas tran tr trig vd val=$&lo20 td=75n rise=1 targ vd val=$&hi80 td=75n rise=1
let rise_ps = 1e12 * tr

print ic is vd_max vd_min lo20 hi80 tr
print lo_gate_mv idd_ma rise_ps gate_dc_mv gate_dc_early_mv
.endc

.end
