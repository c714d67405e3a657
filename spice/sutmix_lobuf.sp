* sutmix_lobuf: CML LO buffer driving the quad gates
.subckt sutmix_lobuf vdd vss lop lon itail vgsw gp gn

* tail mirror
xrsh itail nrt vss rppd w=1u l=15u b=0
xref nrt itail vss vss sg13_lv_nmos w=3.2u l=1u ng=1
* 10 kohm holds the reference's drain 0.2 V below its gate, near the tail node at 1.08 V. A pair
* replica here, gated from vbias, gave the buffer a second operating point with the tail off.
xtail tail itail vss vss sg13_lv_nmos w=3.2u l=1u ng=1 m=94
* 94 units, 1.88 mA nominal; four times the first width, so the tail keeps saturation at 1.08 V

* input bias
xbias vbias itail vss vss sg13_lv_nmos w=3.2u l=1u ng=1
xrbias vdd vbias vss rppd w=0.5u l=17.5u b=0
* The input common mode is held about 0.19 V below vdd, so it follows the output level.
xrinp vbias inp vss rppd w=0.5u l=19u b=0
xrinn vbias inn vss rppd w=0.5u l=19u b=0

* input couplers
xcinp lop inp cap_cmim w=48u l=48u
xcinn lon inn cap_cmim w=48u l=48u
* 3.5 pF, about 25 times the pair input

* differential pair
xpairp outn inp tail vss sg13_lv_nmos w=60u l=0.13u ng=20
xpairn outp inn tail vss sg13_lv_nmos w=60u l=0.13u ng=20
* gm/ID 11 at the crossing

* loads
xloadp vdd outp vss rppd w=4u l=5.6u b=0
xloadn vdd outn vss rppd w=4u l=5.6u b=0
* 380 ohm

* output couplers onto vgsw
xcoutp outp gp cap_cmim w=32u l=32u
xcoutn outn gn cap_cmim w=32u l=32u
xrgp vgsw gp vss rppd w=1u l=7.5u b=0
xrgn vgsw gn vss rppd w=1u l=7.5u b=0
* 2 kohm into 1.54 pF plus the gates, 3.3 ns

.ends sutmix_lobuf
