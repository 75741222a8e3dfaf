v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wire=@wire w=@w up=@up down=@down rpu=@rpu rpd=@rpd"
template="name=x1 wire=0.15f w=1 up=1 down=1 rpu=3520 rpd=3810"
}
V {}
S {}
E {}
B 4 -80 -10 80 80 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=gp dir=in}
T {gp} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=gn dir=in}
T {gn} -75 24 0 0 0.15 0.15 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=pad dir=inout}
T {pad} 75 4 0 1 0.15 0.15 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=vdd dir=inout}
T {vdd} 75 24 0 1 0.15 0.15 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=vss dir=inout}
T {vss} 75 44 0 1 0.15 0.15 {}
T {@symname} -60 -30 0 0 0.2 0.2 {}
T {@name} -60 85 0 0 0.2 0.2 {}
