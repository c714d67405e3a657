v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -150 -170 150 -170 {}
L 4 150 -170 150 170 {}
L 4 150 170 -150 170 {}
L 4 -150 170 -150 -170 {}
L 4 0 -190 0 -170 {}
L 4 0 170 0 190 {}
L 4 -170 -110 -150 -110 {}
L 4 -170 -90 -150 -90 {}
L 4 -170 -60 -150 -60 {}
L 4 -170 -40 -150 -40 {}
L 4 150 -110 170 -110 {}
L 4 150 -90 170 -90 {}
L 4 -170 -10 -150 -10 {}
L 4 -170 20 -150 20 {}
L 4 -170 40 -150 40 {}
L 4 -170 60 -150 60 {}
L 4 -170 80 -150 80 {}
L 4 -170 100 -150 100 {}
L 4 -170 130 -150 130 {}
L 4 -170 150 -150 150 {}
L 4 150 130 170 130 {}
B 5 -2.5 -192.5 2.5 -187.5 {name=vdd dir=inout}
B 5 -2.5 187.5 2.5 192.5 {name=vss dir=inout}
B 5 -172.5 -112.5 -167.5 -107.5 {name=rfp dir=in}
B 5 -172.5 -92.5 -167.5 -87.5 {name=rfn dir=in}
B 5 -172.5 -62.5 -167.5 -57.5 {name=lop dir=in}
B 5 -172.5 -42.5 -167.5 -37.5 {name=lon dir=in}
B 5 167.5 -112.5 172.5 -107.5 {name=ifp dir=out}
B 5 167.5 -92.5 172.5 -87.5 {name=ifn dir=out}
B 5 -172.5 -12.5 -167.5 -7.5 {name=ibias dir=in}
B 5 -172.5 17.5 -167.5 22.5 {name=c4 dir=in}
B 5 -172.5 37.5 -167.5 42.5 {name=c3 dir=in}
B 5 -172.5 57.5 -167.5 62.5 {name=c2 dir=in}
B 5 -172.5 77.5 -167.5 82.5 {name=c1 dir=in}
B 5 -172.5 97.5 -167.5 102.5 {name=c0 dir=in}
B 5 -172.5 127.5 -167.5 132.5 {name=trim_en dir=in}
B 5 -172.5 147.5 -167.5 152.5 {name=cmp_clk dir=in}
B 5 167.5 127.5 172.5 132.5 {name=cmp dir=out}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 120 -190 0 0 0.2 0.2 {}
T {vdd} 5 -165 0 0 0.2 0.2 {}
T {vss} 5 150 0 0 0.2 0.2 {}
T {rfp} -145 -116 0 0 0.2 0.2 {}
T {rfn} -145 -96 0 0 0.2 0.2 {}
T {lop} -145 -66 0 0 0.2 0.2 {}
T {lon} -145 -46 0 0 0.2 0.2 {}
T {ifp} 145 -116 0 1 0.2 0.2 {}
T {ifn} 145 -96 0 1 0.2 0.2 {}
T {ibias} -145 -16 0 0 0.2 0.2 {}
T {c4} -145 14 0 0 0.2 0.2 {}
T {c3} -145 34 0 0 0.2 0.2 {}
T {c2} -145 54 0 0 0.2 0.2 {}
T {c1} -145 74 0 0 0.2 0.2 {}
T {c0} -145 94 0 0 0.2 0.2 {}
T {trim_en} -145 124 0 0 0.2 0.2 {}
T {cmp_clk} -145 144 0 0 0.2 0.2 {}
T {cmp} 145 124 0 1 0.2 0.2 {}
