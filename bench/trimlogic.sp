Trim logic bench with a stand-in comparator at code 11001 and a load of 01101

.option method=gear reltol=1e-4
.model sutmix_trim_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/sutmix_trim.vvp"] delay=10p

vsupply vdd 0 {vdd}

* 50 MHz clock, rising at 5 ns and every 20 ns after
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clk_src clk 100

* reset, start and load stimulus
vrst rst_src 0 pwl(0 0 30n 0 30.1n {vdd})
rrst rst_src rst_n 1k
vstart start_src 0 pwl(0 0 52n 0 52.1n {vdd} 92n {vdd} 92.1n 0)
rstart start_src start 1k
vload load_src 0 pwl(0 0 405n 0 405.1n {vdd} 425n {vdd} 425.1n 0)
rload load_src load 1k

* code_in = 01101 from 380 ns to 460 ns, 00000 otherwise
vci_high ci_src 0 pwl(0 0 380n 0 380.1n {vdd} 460n {vdd} 460.1n 0)
rci4 ci4 0 1k
rci3 ci_src ci3 1k
rci2 ci_src ci2 1k
rci1 ci1 0 1k
rci0 ci_src ci0 1k

xlogic vdd 0 clk rst_n start cmp load ci4 ci3 ci2 ci1 ci0 c4 c3 c2 c1 c0 trim_en cmp_clk busy done
+ sutmix_trimlogic

* stand-in comparator, latching code <= 25 on the rising cmp_clk
bcode code 0 v = 16*u(v(c4)-{vdd/2}) + 8*u(v(c3)-{vdd/2}) + 4*u(v(c2)-{vdd/2})
+ + 2*u(v(c1)-{vdd/2}) + u(v(c0)-{vdd/2})
bdecide decide 0 v = v(code) < 25.5 ? 1 : 0
abridge_decide [decide] [decide_d] decide_adc
.model decide_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p)
abridge_strobe [cmp_clk] [strobe_d] strobe_adc
.model strobe_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
alatch decide_d strobe_d null null cmp_q null latch
.model latch d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p
+ fall_delay=100p ic=0)
abridge_cmp [cmp_q] [cmp_src] cmp_dac
.model cmp_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
rcmp cmp_src cmp 1k

* next-stage loads
* estimate, DAC switch gates
cc4 c4 0 10f
cc3 c3 0 10f
cc2 c2 0 10f
cc1 c1 0 10f
cc0 c0 0 10f
* estimate, low-pass switches and the half-step cell
ctrim trim_en 0 10f
* estimate, StrongARM clocked devices
ccmpclk cmp_clk 0 30f
* estimate, pins to the tester
cbusy busy 0 5f
cdone done 0 5f

.control
save v(vdd) v(start) v(load) v(done) v(busy) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 10p 520n 0 50p

meas tran supply find v(vdd) at=0
let half = supply / 2

* code at the operating point
meas tran p4 find v(c4) at=0
meas tran p3 find v(c3) at=0
meas tran p2 find v(c2) at=0
meas tran p1 find v(c1) at=0
meas tran p0 find v(c0) at=0
let preset = 16*(p4 gt half) + 8*(p3 gt half) + 4*(p2 gt half) + 2*(p1 gt half) + (p0 gt half)

* search
meas tran t_start when v(start)=$&half rise=1
meas tran t_busy when v(busy)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
let t_read = t_done + 20n
meas tran f4 find v(c4) at=$&t_read
meas tran f3 find v(c3) at=$&t_read
meas tran f2 find v(c2) at=$&t_read
meas tran f1 find v(c1) at=$&t_read
meas tran f0 find v(c0) at=$&t_read
let final = 16*(f4 gt half) + 8*(f3 gt half) + 4*(f2 gt half) + 2*(f1 gt half) + (f0 gt half)
let search = (t_done - t_start) * 1e9
let busy_ns = (t_done - t_busy) * 1e9

* load, read back after load and code_in have fallen
meas tran t_load_fall when v(load)=$&half fall=1
meas tran l4 find v(c4) at=500n
meas tran l3 find v(c3) at=500n
meas tran l2 find v(c2) at=500n
meas tran l1 find v(c1) at=500n
meas tran l0 find v(c0) at=500n
let loaded = 16*(l4 gt half) + 8*(l3 gt half) + 4*(l2 gt half) + 2*(l1 gt half) + (l0 gt half)
let load_fall_ns = t_load_fall * 1e9
let done_ns = t_done * 1e9

echo "preset_code = $&preset"
echo "final_code = $&final"
echo "search_ns = $&search"
echo "busy_ns = $&busy_ns"
echo "done_ns = $&done_ns"
echo "load_fall_ns = $&load_fall_ns"
echo "loaded_code = $&loaded"
echo "code levels after the search (V): $&f4 $&f3 $&f2 $&f1 $&f0"
.endc

.end
