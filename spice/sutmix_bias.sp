* sutmix_bias: replica-mirror bias of the mixer
.subckt sutmix_bias vdd vss ibias vg vgsw vbp itail idac

* reference from the ibias pin
xnrefc ibias vgsw nr vss sg13_lv_nmos w=3.6u l=0.13u ng=1
xnref nr ibias vss vss sg13_lv_nmos w=16u l=4u ng=4
* The reference sits under a switch-replica cascode, so its drain is at V_X like the DAC copy's.
* gm/ID near 10 keeps it saturated there; 64 um2 holds the pair to about 0.5%.

* NMOS mirror outputs, one unit each
xnp vbp ibias vss vss sg13_lv_nmos w=15u l=4u ng=4
xnw nbw ibias vss vss sg13_lv_nmos w=15u l=4u ng=4

* PMOS mirror for the precision currents (vbp line)
xpref vbp vbp vdd vdd sg13_lv_pmos w=4.8u l=1u ng=1
* unit of 20 uA at gm/ID 6; bleed, tail and DAC copies use the same unit
xptail itail vbp vdd vdd sg13_lv_pmos w=4.8u l=1u ng=1
xpcas vg vbp vdd vdd sg13_lv_pmos w=48u l=1u ng=10
* ten units, 200 uA into the wide-swing mirror

* DAC reference chain
xnd nd ibias vss vss sg13_lv_nmos w=16u l=4u ng=4
xndc pdr vgsw nd vss sg13_lv_nmos w=3.6u l=0.13u ng=1
* the same cascode, so nd sits at the reference's drain voltage whatever the supply
xpdr pdr pdr vdd vdd sg13_lv_pmos w=19.2u l=4u ng=4
xpdac idac pdr vdd vdd sg13_lv_pmos w=37.2u l=4u ng=8
* long pair, so the 40 uA copy barely follows its drain at idac

* PMOS feed of the vgsw replica (vbpw line)
xpwref nbw nbw vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xpw1 vgsw nbw vdd vdd sg13_lv_pmos w=44u l=0.5u ng=8
* gm/ID near 15: this device keeps saturation with vgsw near 0.9 V at 1.08 V

* switch replica on the V_X resistor
xnsr vgsw vgsw vx vss sg13_lv_nmos w=8u l=0.13u ng=2
* quad finger width and density, 44 uA against 350 uA in a 64 um switch
xrx vx vss vss rppd w=1u l=24.3u b=0
* 6.36 kohm, V_X = 0.28 V at 44 uA

* wide-swing mirror input: switch-replica cascode over a transconductor replica
xncas vg vgsw vxr vss sg13_lv_nmos w=36u l=0.13u ng=9
* quad density at 200 uA, so vxr sits at V_X
xngr vxr vg vss vss sg13_lv_nmos w=24u l=0.3u ng=2
* one fifth of the 120 um transconductor, 200 uA

.ends sutmix_bias
