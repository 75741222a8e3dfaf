v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wire=@wire ru=@ru rd=@rd rswp=@rswp rswn=@rswn"
template="name=x1 wire=0.15f ru=3520 rd=3810 rswp=1090 rswn=885"
}
V {}
S {}
E {}
B 4 -80 -10 80 340 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=zqpu0 dir=in}
T {zqpu0} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=zqpu1 dir=in}
T {zqpu1} -75 24 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=zqpu2 dir=in}
T {zqpu2} -75 44 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=zqpu3 dir=in}
T {zqpu3} -75 64 0 0 0.15 0.15 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=zqpu4 dir=in}
T {zqpu4} -75 84 0 0 0.15 0.15 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=zqpu5 dir=in}
T {zqpu5} -75 104 0 0 0.15 0.15 {}
L 4 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=zqpu6 dir=in}
T {zqpu6} -75 124 0 0 0.15 0.15 {}
L 4 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=zqpd0 dir=in}
T {zqpd0} -75 144 0 0 0.15 0.15 {}
L 4 -100 170 -80 170 {}
B 5 -102.5 167.5 -97.5 172.5 {name=zqpd1 dir=in}
T {zqpd1} -75 164 0 0 0.15 0.15 {}
L 4 -100 190 -80 190 {}
B 5 -102.5 187.5 -97.5 192.5 {name=zqpd2 dir=in}
T {zqpd2} -75 184 0 0 0.15 0.15 {}
L 4 -100 210 -80 210 {}
B 5 -102.5 207.5 -97.5 212.5 {name=zqpd3 dir=in}
T {zqpd3} -75 204 0 0 0.15 0.15 {}
L 4 -100 230 -80 230 {}
B 5 -102.5 227.5 -97.5 232.5 {name=zqpd4 dir=in}
T {zqpd4} -75 224 0 0 0.15 0.15 {}
L 4 -100 250 -80 250 {}
B 5 -102.5 247.5 -97.5 252.5 {name=zqpd5 dir=in}
T {zqpd5} -75 244 0 0 0.15 0.15 {}
L 4 -100 270 -80 270 {}
B 5 -102.5 267.5 -97.5 272.5 {name=zqpd6 dir=in}
T {zqpd6} -75 264 0 0 0.15 0.15 {}
L 4 -100 290 -80 290 {}
B 5 -102.5 287.5 -97.5 292.5 {name=mode0 dir=in}
T {mode0} -75 284 0 0 0.15 0.15 {}
L 4 -100 310 -80 310 {}
B 5 -102.5 307.5 -97.5 312.5 {name=mode1 dir=in}
T {mode1} -75 304 0 0 0.15 0.15 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=zq dir=inout}
T {zq} 75 4 0 1 0.15 0.15 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=pdn dir=inout}
T {pdn} 75 24 0 1 0.15 0.15 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=vdd dir=inout}
T {vdd} 75 44 0 1 0.15 0.15 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=vss dir=inout}
T {vss} 75 64 0 1 0.15 0.15 {}
T {@symname} -60 -30 0 0 0.2 0.2 {}
T {@name} -60 345 0 0 0.2 0.2 {}
