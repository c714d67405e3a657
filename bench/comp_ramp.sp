* comp_ramp: sutmix_comp threshold, hysteresis, delay and kickback through the trim low-pass

.param vcm={vdd-0.33}
.param sweep=6m offset=0 overdrive=0
.option method=gear reltol=1e-4

* supplies
vsupply vdd 0 {vdd}
vmeter vdd vddcomp 0
vss vss 0 0

* IF stand-in
* The first run ramps from -sweep/2 up and back down. The second run sets sweep to zero
* and steps from offset-overdrive/2 to offset+overdrive/2 between strobes.
vstepp ifp rampp pwl(0 {vcm+(offset-overdrive/2)/2} 115n {vcm+(offset-overdrive/2)/2} 116n {vcm+(offset+overdrive/2)/2})
vstepn ifn rampn pwl(0 {vcm-(offset-overdrive/2)/2} 115n {vcm-(offset-overdrive/2)/2} 116n {vcm-(offset+overdrive/2)/2})
vrampp rampp 0 pwl(0 {-sweep/4} 20n {-sweep/4} 2.42u {sweep/4} 2.5u {sweep/4} 4.9u {-sweep/4})
vrampn rampn 0 pwl(0 {sweep/4} 20n {sweep/4} 2.42u {-sweep/4} 2.5u {-sweep/4} 4.9u {sweep/4})
rloadp ifp sourcep 450
rloadn ifn sourcen 450

* low-pass, 0.8 kohm and 2.4 pF a side
* Sized to three times the comparator's 0.8 pF at evaluation, with a 4 ns time constant.
* With a smaller capacitor the common-mode kick does not settle within the reset phase.
xrp sourcep inp vss rppd w=1u l=2.85u b=0
xrn sourcen inn vss rppd w=1u l=2.85u b=0
xcp inp vss cap_cmim w=40u l=40u
xcn inn vss cap_cmim w=40u l=40u

* strobe, 20 ns high in every 40 ns
vclkin clkin 0 pulse(0 {vdd} 30n 100p 100p 19.9n 40n)
xclkbuf clk clkin vdd vss sg13g2_buf_2

xcomp vddcomp vss inp inn clk cmp sutmix_comp
ccmp cmp vss 5f

* latch starts at cmp = 0
.ic v(xcomp.q)=0

.save v(ifp) v(ifn) v(inp) v(inn) v(clk) v(cmp) i(vmeter) v(vdd)

.control
* ramps
tran 20p 4.9u
let half = v(vdd)[0]/2
let input = v(ifp) - v(ifn)
let kick = v(inp) - v(inn) - input
let kick_cm = (v(inp) + v(inn) - v(ifp) - v(ifn))/2

meas tran rise_time when v(cmp)=$&half rise=1 from=30n to=2.5u
meas tran rise_input find input at=rise_time
meas tran fall_time when v(cmp)=$&half fall=1 from=2.5u to=4.9u
meas tran fall_input find input at=fall_time
meas tran kick_max max kick from=30n to=4.9u
meas tran kick_min min kick from=30n to=4.9u
meas tran kick_cm_min min kick_cm from=30n to=4.9u
meas tran supply_avg avg i(vmeter) from=30n to=4.87u

let threshold_mv = rise_input*1e3
let threshold_fall_mv = fall_input*1e3
let kick_uv = max(abs(kick_max), abs(kick_min))*1e6
let kick_cm_mv = abs(kick_cm_min)*1e3
let iavg_ua = supply_avg*1e6
print threshold_mv threshold_fall_mv kick_uv kick_cm_mv iavg_ua

* decision 1 mV above the measured threshold
let center = (rise_input + fall_input)/2
alterparam sweep = 0
alterparam offset = $&center
alterparam overdrive = 2m
reset
tran 20p 160n
let half = v(vdd)[0]/2
meas tran low_cmp find v(cmp) at=145n
meas tran strobe_time when v(clk)=$&half rise=1 from=145n
meas tran decision_time when v(cmp)=$&half rise=1 from=145n
let delay_ns = (decision_time - strobe_time)*1e9
print low_cmp delay_ns
.endc

.end
