* comp_lpf: comparator threshold through the real trim low-pass, slow differential ramp
.param vcm={vdd-0.34}

vdd vdd 0 {vdd}

* IF outputs: ramp from -4 mV to +4 mV over 2.4 us behind the 410 ohm LO-on load
vifp ifp_s 0 pwl(0 {vcm-2m} 40n {vcm-2m} 2.44u {vcm+2m})
vifn ifn_s 0 pwl(0 {vcm+2m} 40n {vcm+2m} 2.44u {vcm-2m})
rifp ifp_s ifp 410
rifn ifn_s ifn 410

* search state: low-pass connected
vtrim trim_s 0 {vdd}
xtrimbuf trim_en trim_s vdd 0 sg13g2_buf_1
xlpf vdd 0 ifp ifn trim_en inp inn sutmix_lpf

* strobe as in the search, 20 ns high in every 40 ns, through the logic's driver
vclk clk_s 0 pulse(0 {vdd} 30n 100p 100p 19.9n 40n)
xclkbuf clk clk_s vdd 0 sg13g2_buf_4

xcomp vdd 0 inp inn clk cmp sutmix_comp
ccmp cmp 0 5f
.ic v(xcomp.q)=0

.control
save v(ifp) v(ifn) v(inp) v(inn) v(clk) v(cmp)
tran 20p 2.44u 0 20p
linearize v(ifp) v(ifn) v(clk) v(cmp)
wrdata comp_lpf.txt v(ifp) v(ifn) v(clk) v(cmp)
.endc
.end
