* sutmix_comp: StrongARM comparator with NOR SR latch

.subckt sutmix_comp vdd vss inp inn clk cmp

* tail
* Kept weak so that the input pair integrates at high gm/ID before the NMOS latch
* turns on. A stronger tail is faster but refers more latch mismatch to the input.
xtail tail clk vss vss sg13_lv_nmos w=2.5u l=1u

* input pair
* 120 um2 each, 0.5 mV sigma for the pair. Long L keeps the dL draw small
* because it shifts both the current and the gate charge kicked into the low-pass.
xinp xp inp tail vss sg13_lv_nmos w=60u l=2u ng=12
xinn xn inn tail vss sg13_lv_nmos w=60u l=2u ng=12

* cross-coupled latch
* NMOS pair 18 um2, since its offset is divided only by the first-phase gain of about 3
xlatnp outn outp xp vss sg13_lv_nmos w=36u l=0.5u ng=6
xlatnn outp outn xn vss sg13_lv_nmos w=36u l=0.5u ng=6
* PMOS pair 6 um2, late in the decision
xlatpp outn outp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4
xlatpn outp outn vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4

* reset switches
xrstop outp clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xrston outn clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xrstxp xp clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xrstxn xn clk vdd vdd sg13_lv_pmos w=1u l=0.13u

* set and clear drivers
* Skewed low (threshold near 0.45 V), so that the common-mode droop of outp
* and outn during a slow decision never asserts set and clear together.
xsetn set outn vss vss sg13_lv_nmos w=1u l=0.13u
xsetp set outn vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xclrn clear outp vss vss sg13_lv_nmos w=1u l=0.13u
xclrp clear outp vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* NOR SR latch
xqn1 q clear vss vss sg13_lv_nmos w=0.74u l=0.13u
xqn2 q qb vss vss sg13_lv_nmos w=0.74u l=0.13u
xqp1 qstack clear vdd vdd sg13_lv_pmos w=2u l=0.13u
xqp2 q qb qstack vdd sg13_lv_pmos w=2u l=0.13u
xqbn1 qb set vss vss sg13_lv_nmos w=0.74u l=0.13u
xqbn2 qb q vss vss sg13_lv_nmos w=0.74u l=0.13u
xqbp1 qbstack set vdd vdd sg13_lv_pmos w=2u l=0.13u
xqbp2 qb q qbstack vdd sg13_lv_pmos w=2u l=0.13u

* output inverter, inv_2 size
xoutn cmp qb vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2
xoutp cmp qb vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2

.ends sutmix_comp
