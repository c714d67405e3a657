* sutmix_bias: replica-mirror bias of the mixer
.subckt sutmix_bias vdd vss ibias vg vgsw vbp itail idac

* reference from the ibias pin
xrref ibias nr vss rppd w=1u l=16.3u b=0
xnref nr ibias vss vss sg13_lv_nmos w=24u l=17u ng=4
* The 4.25 kohm shift holds the drain 85 mV below the gate, where the DAC copy's cascode can hold xnd at
* 1.08 V and 105 C. A cascode here would need its own Vdsat under this gate voltage, which does not fit.

* NMOS mirror outputs, one unit each
xnp vbp ibias vss vss sg13_lv_nmos w=24u l=17u ng=4
xnw nbw ibias vss vss sg13_lv_nmos w=24u l=17u ng=4
xnvs vg ibias vss vss sg13_lv_nmos w=3u l=1u ng=1
* short, so it keeps saturation at vg where a unit would not; its current is not critical

* PMOS mirror (vbp line): bleed, tail, replica and cascode-line currents
xpref vbp vbp vdd vdd sg13_lv_pmos w=4.8u l=1u ng=1
xptail itail vbp vdd vdd sg13_lv_pmos w=4.8u l=1u ng=1
xpcas vga vbp vdd vdd sg13_lv_pmos w=52.8u l=1u ng=11
* eleven units: the replica's 200 uA and about one more for the vg shift
xpb1 tb vbp vdd vdd sg13_lv_pmos w=4.8u l=1u ng=1
xpb2 vcd vbp vdd vdd sg13_lv_pmos w=4.8u l=1u ng=1

* DAC cascode line
xrb tb sb vss rppd w=1u l=16.3u b=0
xnbr sb tb vss vss sg13_lv_nmos w=48u l=17u ng=8
* twice the reference at twice its current, so sb sits at the reference's drain
xnbc vcd vcd sb vss sg13_lv_nmos w=80u l=2u ng=16

* DAC reference chain
xnd nd ibias vss vss sg13_lv_nmos w=24u l=17u ng=4
xndc pdr vcd nd vss sg13_lv_nmos w=80u l=2u ng=16
xpdr pdr pdr vdd vdd sg13_lv_pmos w=160u l=8u ng=32
xpdac idac pdr vdd vdd sg13_lv_pmos w=305.8u l=8u ng=64
* 1.911 to 1, which centres the trim step between the two crossings

* vgsw: switch replica on the V_X resistor
xpwref nbw nbw vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xpw1 vgsw nbw vdd vdd sg13_lv_pmos w=44u l=0.5u ng=8
* gm/ID near 15, so this feed keeps saturation with vgsw near 0.9 V at 1.08 V
xnsr vgsw vgsw vx vss sg13_lv_nmos w=8u l=0.13u ng=2
* quad finger width and density, 44 uA against 350 uA in a 64 um switch
xrx vx vss vss rppd w=1u l=24.3u b=0
* 6.36 kohm, V_X = 0.28 V at 44 uA
xcsw vgsw vss cap_cmim w=40u l=40u
* 2.4 pF against the 2LO current that the quad's gates return through the buffer's bias resistors

* vcas: cascode line at the quad sources' average
xpw2 vcas nbw vdd vdd sg13_lv_pmos w=44u l=0.5u ng=8
xnsc vcas vcas vy vss sg13_lv_nmos w=8u l=0.5u ng=2
xry vy vss vss rppd w=1u l=35.8u b=0
* With the LO on, the quad's sources average about 1.45 V_X, not V_X.

* wide-swing mirror input: cascode over a transconductor replica
xncas vga vcas vxr vss sg13_lv_nmos w=36u l=0.5u ng=9
* xnsc's density at 200 uA, so vxr sits at vy
xngr vxr vg vss vss sg13_lv_nmos w=24u l=0.3u ng=2
* one fifth of the 120 um transconductor, 200 uA
xrvs vga vg vss rppd w=1u l=48u b=0
* 12.5 kohm with the 14 uA to 32 uA of xnvs keeps vga above vg, room for the cascode over vxr

.ends sutmix_bias
