v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wire=@wire size=@size"
template="name=x1 wire=0.15f size=1"
}
V {}
S {}
E {}
B 4 -40 -10 40 70 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
T {in} -35 -6 0 0 0.15 0.15 {}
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
T {@name} -40 75 0 0 0.2 0.2 {}
