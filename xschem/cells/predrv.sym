v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wire=@wire fs=@fs fau=@fau f1u=@f1u f2u=@f2u fad=@fad f1d=@f1d f2d=@f2d"
template="name=x1 wire=0.15f fs=1 fau=1 f1u=1 f2u=2 fad=1 f1d=1 f2d=2"
}
V {}
S {}
E {}
B 4 -60 -10 60 150 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=main dir=in}
T {main} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=alt dir=in}
T {alt} -55 24 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=sel dir=in}
T {sel} -55 44 0 0 0.15 0.15 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=en_pu dir=in}
T {en_pu} -55 64 0 0 0.15 0.15 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=en_pd dir=in}
T {en_pd} -55 84 0 0 0.15 0.15 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=frc_pu dir=in}
T {frc_pu} -55 104 0 0 0.15 0.15 {}
L 4 -80 130 -60 130 {}
B 5 -82.5 127.5 -77.5 132.5 {name=frc_pd dir=in}
T {frc_pd} -55 124 0 0 0.15 0.15 {}
L 4 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=gp dir=out}
T {gp} 55 4 0 1 0.15 0.15 {}
L 4 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=gn dir=out}
T {gn} 55 24 0 1 0.15 0.15 {}
L 4 80 50 60 50 {}
B 5 77.5 47.5 82.5 52.5 {name=vdd dir=inout}
T {vdd} 55 44 0 1 0.15 0.15 {}
L 4 80 70 60 70 {}
B 5 77.5 67.5 82.5 72.5 {name=vss dir=inout}
T {vss} 55 64 0 1 0.15 0.15 {}
T {@symname} -40 -30 0 0 0.2 0.2 {}
T {@name} -40 155 0 0 0.2 0.2 {}
