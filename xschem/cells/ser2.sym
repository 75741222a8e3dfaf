v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wire=@wire"
template="name=x1 wire=0.15f"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 -60 110 60 110 {}
L 4 -60 -110 -60 110 {}
L 4 60 -110 60 110 {}
L 4 -80 -90 -60 -90 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=d0 dir=in}
T {d0} -55 -96 0 0 0.15 0.15 {}
L 4 -80 -70 -60 -70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=d1 dir=in}
T {d1} -55 -76 0 0 0.15 0.15 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=d2 dir=in}
T {d2} -55 -56 0 0 0.15 0.15 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=d3 dir=in}
T {d3} -55 -36 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=d4 dir=in}
T {d4} -55 -16 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=d5 dir=in}
T {d5} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=d6 dir=in}
T {d6} -55 24 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=d7 dir=in}
T {d7} -55 44 0 0 0.15 0.15 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=ck dir=in}
T {ck} -55 64 0 0 0.15 0.15 {}
L 4 60 -90 80 -90 {}
B 5 77.5 -92.5 82.5 -87.5 {name=s0 dir=out}
T {s0} 55 -96 0 1 0.15 0.15 {}
L 4 60 -70 80 -70 {}
B 5 77.5 -72.5 82.5 -67.5 {name=s1 dir=out}
T {s1} 55 -76 0 1 0.15 0.15 {}
L 4 60 -50 80 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=s2 dir=out}
T {s2} 55 -56 0 1 0.15 0.15 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=s3 dir=out}
T {s3} 55 -36 0 1 0.15 0.15 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=sb0 dir=out}
T {sb0} 55 -16 0 1 0.15 0.15 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=sb1 dir=out}
T {sb1} 55 4 0 1 0.15 0.15 {}
L 4 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=sb2 dir=out}
T {sb2} 55 24 0 1 0.15 0.15 {}
L 4 60 50 80 50 {}
B 5 77.5 47.5 82.5 52.5 {name=sb3 dir=out}
T {sb3} 55 44 0 1 0.15 0.15 {}
L 4 0 -130 0 -110 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=vdd dir=inout}
L 4 0 110 0 130 {}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout}
T {@symname} -40 90 0 0 0.2 0.2 {}
T {@name} -40 -130 0 0 0.2 0.2 {}
