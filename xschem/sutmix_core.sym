v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -150 -250 150 -250 {}
L 4 150 -250 150 250 {}
L 4 150 250 -150 250 {}
L 4 -150 250 -150 -250 {}
L 4 0 -270 0 -250 {}
L 4 0 250 0 270 {}
L 4 -170 -210 -150 -210 {}
L 4 -170 -190 -150 -190 {}
L 4 -170 -160 -150 -160 {}
L 4 -170 -140 -150 -140 {}
L 4 -170 -110 -150 -110 {}
L 4 -170 -90 -150 -90 {}
L 4 -170 -70 -150 -70 {}
L 4 -170 -40 -150 -40 {}
L 4 -170 -20 -150 -20 {}
L 4 -170 0 -150 0 {}
L 4 -170 20 -150 20 {}
L 4 -170 40 -150 40 {}
L 4 -170 70 -150 70 {}
L 4 -170 90 -150 90 {}
L 4 -170 110 -150 110 {}
L 4 -170 130 -150 130 {}
L 4 -170 150 -150 150 {}
L 4 -170 180 -150 180 {}
L 4 150 -210 170 -210 {}
L 4 150 -190 170 -190 {}
B 5 -2.5 -272.5 2.5 -267.5 {name=vdd dir=inout}
B 5 -2.5 267.5 2.5 272.5 {name=vss dir=inout}
B 5 -172.5 -212.5 -167.5 -207.5 {name=rfp dir=in}
B 5 -172.5 -192.5 -167.5 -187.5 {name=rfn dir=in}
B 5 -172.5 -162.5 -167.5 -157.5 {name=gp dir=in}
B 5 -172.5 -142.5 -167.5 -137.5 {name=gn dir=in}
B 5 167.5 -212.5 172.5 -207.5 {name=ifp dir=out}
B 5 167.5 -192.5 172.5 -187.5 {name=ifn dir=out}
B 5 -172.5 -112.5 -167.5 -107.5 {name=vg dir=in}
B 5 -172.5 -92.5 -167.5 -87.5 {name=vbp dir=in}
B 5 -172.5 -72.5 -167.5 -67.5 {name=idac dir=in}
B 5 -172.5 -42.5 -167.5 -37.5 {name=c4 dir=in}
B 5 -172.5 -22.5 -167.5 -17.5 {name=c3 dir=in}
B 5 -172.5 -2.5 -167.5 2.5 {name=c2 dir=in}
B 5 -172.5 17.5 -167.5 22.5 {name=c1 dir=in}
B 5 -172.5 37.5 -167.5 42.5 {name=c0 dir=in}
B 5 -172.5 67.5 -167.5 72.5 {name=cb4 dir=in}
B 5 -172.5 87.5 -167.5 92.5 {name=cb3 dir=in}
B 5 -172.5 107.5 -167.5 112.5 {name=cb2 dir=in}
B 5 -172.5 127.5 -167.5 132.5 {name=cb1 dir=in}
B 5 -172.5 147.5 -167.5 152.5 {name=cb0 dir=in}
B 5 -172.5 177.5 -167.5 182.5 {name=trim_en dir=in}
T {@symname} -50 -20 0 0 0.3 0.3 {}
T {@name} 120 -270 0 0 0.2 0.2 {}
T {vdd} 5 -245 0 0 0.2 0.2 {}
T {vss} 5 230 0 0 0.2 0.2 {}
T {rfp} -145 -216 0 0 0.2 0.2 {}
T {rfn} -145 -196 0 0 0.2 0.2 {}
T {gp} -145 -166 0 0 0.2 0.2 {}
T {gn} -145 -146 0 0 0.2 0.2 {}
T {vg} -145 -116 0 0 0.2 0.2 {}
T {vbp} -145 -96 0 0 0.2 0.2 {}
T {idac} -145 -76 0 0 0.2 0.2 {}
T {c4} -145 -46 0 0 0.2 0.2 {}
T {c3} -145 -26 0 0 0.2 0.2 {}
T {c2} -145 -6 0 0 0.2 0.2 {}
T {c1} -145 14 0 0 0.2 0.2 {}
T {c0} -145 34 0 0 0.2 0.2 {}
T {cb4} -145 64 0 0 0.2 0.2 {}
T {cb3} -145 84 0 0 0.2 0.2 {}
T {cb2} -145 104 0 0 0.2 0.2 {}
T {cb1} -145 124 0 0 0.2 0.2 {}
T {cb0} -145 144 0 0 0.2 0.2 {}
T {trim_en} -145 174 0 0 0.2 0.2 {}
T {ifp} 145 -216 0 1 0.2 0.2 {}
T {ifn} 145 -196 0 1 0.2 0.2 {}
