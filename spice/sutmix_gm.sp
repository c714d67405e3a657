* sutmix_gm: pseudo-differential transconductor
.subckt sutmix_gm vss rfp rfn vg xp xn

* RF couplers
xcp rfp gp cap_cmim w=52u l=52u
xcn rfn gn cap_cmim w=52u l=52u
* 4.0 pF, ten times the gate's input capacitance

* gate bias from vg
xrp vg gp vss rppd w=1u l=50u b=0
xrn vg gn vss rppd w=1u l=50u b=0
* 13 kohm, pole near 3 MHz with the couplers

* transconductors
xmp xp gp vss vss sg13_lv_nmos w=120u l=0.3u ng=10
xmn xn gn vss vss sg13_lv_nmos w=120u l=0.3u ng=10
* gm/ID 12 at 1.0 mA, 36 um2 for matching

.ends sutmix_gm
