v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=gp}
C {ipin.sym} -200 -50 0 0 {name=p2 lab=gn}
C {iopin.sym} -200 0 0 0 {name=p3 lab=pad}
C {iopin.sym} -200 50 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 100 0 0 {name=p5 lab=vss}
C {pmos_rvt.sym} 100 -150 0 0 {name=p1 nfin=\{nfp\}}
C {lab_pin.sym} 120 -120 0 0 {name=l1 lab=up}
C {lab_pin.sym} 120 -180 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 80 -150 0 0 {name=l3 lab=gp}
C {lab_pin.sym} 120 -150 0 0 {name=l4 lab=vdd}
T {nfp fins: switch under 20% of leg at FF} 130 -175 0 0 0.2 0.2 {}
C {res.sym} 120 -60 0 0 {name=R1 value="\{rpu*rfactor\}" m=1}
C {lab_pin.sym} 120 -90 0 0 {name=l5 lab=up}
C {lab_pin.sym} 120 -30 0 0 {name=l6 lab=pad}
T {rpu: sets the pull-up leg weight} 135 -70 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 100 150 0 0 {name=n1 nfin=\{nfn\}}
C {lab_pin.sym} 120 120 0 0 {name=l7 lab=dn}
C {lab_pin.sym} 120 180 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 80 150 0 0 {name=l9 lab=gn}
C {lab_pin.sym} 120 150 0 0 {name=l10 lab=vss}
T {nfn fins: switch under 20% of leg at FF} 130 125 0 0 0.2 0.2 {}
C {res.sym} 120 60 0 0 {name=R2 value="\{rpd*rfactor\}" m=1}
C {lab_pin.sym} 120 30 0 0 {name=l11 lab=dn}
C {lab_pin.sym} 120 90 0 0 {name=l12 lab=pad}
T {rpd: sets the pull-down leg weight} 135 50 0 0 0.2 0.2 {}
C {capa.sym} 400 -120 0 0 {name=C1 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 400 -150 0 0 {name=l13 lab=up}
C {lab_pin.sym} 400 -90 0 0 {name=l14 lab=vss}
C {capa.sym} 400 120 0 0 {name=C2 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 400 90 0 0 {name=l15 lab=dn}
C {lab_pin.sym} 400 150 0 0 {name=l16 lab=vss}
T {Separate resistors so that either half can be switched off} -200 220 0 0 0.2 0.2 {}
