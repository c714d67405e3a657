* sutmix_quad: commutating switches
.subckt sutmix_quad vss xp xn gp gn ifp ifn

* switch pair on xp
xa1 ifp gp xp vss sg13_lv_nmos w=64u l=0.13u ng=16
xa2 ifn gn xp vss sg13_lv_nmos w=64u l=0.13u ng=16

* switch pair on xn
xb1 ifp gn xn vss sg13_lv_nmos w=64u l=0.13u ng=16
xb2 ifn gp xn vss sg13_lv_nmos w=64u l=0.13u ng=16
* 5.5 uA/um at the LO crossing keeps vgsw low enough for the bias at 1.08 V

.ends sutmix_quad
