v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=nmos
format="N@name @pinlist nmos_slvt l=20n nfin=@nfin"
template="name=1 nfin=1"
}
V {}
S {}
E {}
L 4 7.5 -22.5 7.5 22.5 {}
L 4 -20 0 2.5 0 {}
L 4 20 -30 20 -17.5 {}
L 4 20 17.5 20 30 {}
L 4 2.5 -15 2.5 15 {}
L 4 7.5 -17.5 20 -17.5 {}
L 4 7.5 17.5 15 17.5 {}
B 5 17.5 -32.5 22.5 -27.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 27.5 22.5 32.5 {name=S dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=B dir=in}
L 4 7.5 0 20 0 {}
P 4 4 15 15 20 17.5 15 20 15 15 {fill=true}
T {N@name} 5 -30 0 1 0.2 0.2 {}
T {@nfin} 25 -8 0 0 0.2 0.2 {}
