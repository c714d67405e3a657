* sutmix_bias: replica-mirror bias of the mixer
.subckt sutmix_bias vdd vss ibias vg vgsw vbp itail idac

* reference from the ibias pin
xrref ibias nr vss rppd w=1u l=28.9u b=0
xnref nr ibias vss vss sg13_lv_nmos w=10u l=17u ng=2
* 7.5 kohm holds the drain 0.15 V below the gate, which leaves the DAC chain's PMOS pair its room at 1.08 V

* base unit of the mirror outputs
xnmain pm ibias vss vss sg13_lv_nmos w=9.8u l=17u ng=2
xpmain pm pm vdd vdd sg13_lv_pmos w=80u l=4u ng=16
xpbase ibase pm vdd vdd sg13_lv_pmos w=80u l=4u ng=16
xrbase ibase nbase vss rppd w=1u l=16.3u b=0
xnbase nbase ibase vss vss sg13_lv_nmos w=24u l=17u ng=4
* The outputs need the weak-inversion unit's low gate voltage for their drain room, so they take the pin's
* current through this copy instead of sharing the gate of xnref.

* NMOS mirror outputs, one unit each
xnp vbp ibase vss vss sg13_lv_nmos w=24u l=17u ng=4
xnw nbw ibase vss vss sg13_lv_nmos w=24u l=17u ng=4
xnvs vg ibase vss vss sg13_lv_nmos w=3u l=1u ng=1
* short, so it keeps saturation at vg where a unit would not; its current is not critical

* PMOS mirror (vbp line): bleed, tail and replica currents
xpref vbp vbp vdd vdd sg13_lv_pmos w=4.8u l=1u ng=1
xptail itail vbp vdd vdd sg13_lv_pmos w=4.8u l=1u ng=1
xpcas vga vbp vdd vdd sg13_lv_pmos w=52.8u l=1u ng=11
* eleven units: the replica's 200 uA and about one more for the vg shift

* DAC reference chain
xnd nd ibias vss vss sg13_lv_nmos w=10u l=17u ng=2
xpdr nd pdr vdd vdd sg13_lv_pmos w=18.8u l=6u ng=4
xpdac idac pdr vdd vdd sg13_lv_pmos w=36.3u l=6u ng=8
* Both pairs run at gm/ID 5.8 at ss_1v08_m40c, their highest. xpdac against xpdr centres the trim step between
* the two crossings.

* drain regulation of xnd
xntb tb ibase vss vss sg13_lv_nmos w=4u l=17u ng=1
xptb tb tb vdd vdd sg13_lv_pmos w=64u l=2u ng=16
xpta tail tb vdd vdd sg13_lv_pmos w=80u l=2u ng=20
xpia vcd nd tail vdd sg13_lv_pmos w=20u l=1u ng=8
xpib pdr nr tail vdd sg13_lv_pmos w=20u l=1u ng=8
xnma vcd vcd vss vss sg13_lv_nmos w=2u l=4u ng=1
xnmb pdr vcd vss vss sg13_lv_nmos w=2u l=4u ng=1
* The amplifier drives the PMOS gates so that xnd's drain sits at xnref's drain. A cascode over xnd and a PMOS
* diode do not fit in 1.08 V with both pairs in strong inversion, and an unregulated drain moves the copy with
* the supply.
xrz nd cz vss rppd w=1u l=38u b=0
xcc cz pdr cap_cmim w=45u l=45u
* Miller compensation: the PMOS gates' capacitance sets the second pole, and 9.9 kohm cancels the zero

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
