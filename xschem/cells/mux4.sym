v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wire=@wire"
template="name=x1 wire=0.15f"
}
V {}
S {}
E {}
B 4 -40 -10 40 170 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=l0 dir=in}
T {l0} -35 -6 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=l1 dir=in}
T {l1} -35 14 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=l2 dir=in}
T {l2} -35 34 0 0 0.15 0.15 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=l3 dir=in}
T {l3} -35 54 0 0 0.15 0.15 {}
L 4 -60 80 -40 80 {}
B 5 -62.5 77.5 -57.5 82.5 {name=c0 dir=in}
T {c0} -35 74 0 0 0.15 0.15 {}
L 4 -60 100 -40 100 {}
B 5 -62.5 97.5 -57.5 102.5 {name=c1 dir=in}
T {c1} -35 94 0 0 0.15 0.15 {}
L 4 -60 120 -40 120 {}
B 5 -62.5 117.5 -57.5 122.5 {name=c2 dir=in}
T {c2} -35 114 0 0 0.15 0.15 {}
L 4 -60 140 -40 140 {}
B 5 -62.5 137.5 -57.5 142.5 {name=c3 dir=in}
T {c3} -35 134 0 0 0.15 0.15 {}
L 4 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
T {out} 35 -6 0 1 0.15 0.15 {}
L 4 40 20 60 20 {}
B 5 57.5 17.5 62.5 22.5 {name=vdd dir=inout}
T {vdd} 35 14 0 1 0.15 0.15 {}
L 4 40 40 60 40 {}
B 5 57.5 37.5 62.5 42.5 {name=vss dir=inout}
T {vss} 35 34 0 1 0.15 0.15 {}
T {@symname} -40 -30 0 0 0.2 0.2 {}
T {@name} -40 175 0 0 0.2 0.2 {}
