v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wire=@wire nfp=@nfp nfn=@nfn rpu=@rpu rpd=@rpd"
template="name=x1 wire=0.15f nfp=8 nfn=7 rpu=3400 rpd=3500"
}
V {}
S {}
E {}
B 4 -60 -10 60 70 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=gp dir=in}
T {gp} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=gn dir=in}
T {gn} -55 24 0 0 0.15 0.15 {}
L 4 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=pad dir=inout}
T {pad} 55 4 0 1 0.15 0.15 {}
L 4 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=vdd dir=inout}
T {vdd} 55 24 0 1 0.15 0.15 {}
L 4 80 50 60 50 {}
B 5 77.5 47.5 82.5 52.5 {name=vss dir=inout}
T {vss} 55 44 0 1 0.15 0.15 {}
T {@symname} -40 -30 0 0 0.2 0.2 {}
T {@name} -40 75 0 0 0.2 0.2 {}
