* sutmix_core: transconductor, quad, loads and trim DAC, the drawn level
.subckt sutmix_core vdd vss rfp rfn gp gn ifp ifn vg vbp idac c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 trim_en

xgm vss rfp rfn vg xp xn sutmix_gm
xquad vss xp xn gp gn ifp ifn sutmix_quad
xload vdd vss ifp ifn xp xn vbp sutmix_load
xdac vdd vss ifp ifn idac c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 trim_en sutmix_dac

.ends sutmix_core
