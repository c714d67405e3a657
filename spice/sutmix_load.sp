* sutmix_load: IF loads, filter and quad bleed
.subckt sutmix_load vdd vss ifp ifn xp xn vbp

* load resistors, two parallel segments a side
xrlp1 vdd ifp vss rppd w=2u l=6.66u b=0
xrlp2 vdd ifp vss rppd w=2u l=6.66u b=0
xrln1 vdd ifn vss rppd w=2u l=6.66u b=0
xrln2 vdd ifn vss rppd w=2u l=6.66u b=0
* 450 ohm a side; in parallel, not series, so no extra contact heads

* IF filter
xcfp ifp vss cap_cmim w=17.5u l=17.5u
xcfn ifn vss cap_cmim w=17.5u l=17.5u
* 460 fF, with the ADC and wiring the pole sits near 450 MHz

* bleed into the quad sources
xbp xp vbp vdd vdd sg13_lv_pmos w=72u l=1u ng=16
xbn xn vbp vdd vdd sg13_lv_pmos w=72u l=1u ng=16
* fifteen bias units, 300 uA a side; even fingers for the A B B A halves

.ends sutmix_load
