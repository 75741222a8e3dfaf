v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=gp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=gn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=pad}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
T {Drawn by xschem/cellgen.py: edit the script and run it again} 0 -200 0 0 0.25 0.25 {}
T {Pull-up half} 0 20 0 0 0.35 0.35 {}
T {8 fins a unit: the switch stays a small share of the leg at FF; up=0 leaves a 1-fin stub for a trim leg} 0 60 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 0 120 0 0 {name=p1 nfin=\{max(8*w*up,1)\}}
C {lab_pin.sym} -20 120 0 0 {name=l1 lab=gp}
C {lab_pin.sym} 20 90 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 150 0 1 {name=l3 lab=up}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=vdd}
C {res.sym} 240 120 0 0 {name=R1 value="\{rpu*rfactor\}" m=1}
C {lab_pin.sym} 240 90 0 1 {name=l5 lab=up}
C {lab_pin.sym} 240 150 0 1 {name=l6 lab=pad}
T {Pull-down half} 0 340 0 0 0.35 0.35 {}
T {7 fins a unit: matches the pull-up half's resistance at tt; down=0 leaves a 1-fin stub} 0 380 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 0 440 0 0 {name=n1 nfin=\{max(7*w*down,1)\}}
C {lab_pin.sym} -20 440 0 0 {name=l7 lab=gn}
C {lab_pin.sym} 20 410 0 1 {name=l8 lab=dn}
C {lab_pin.sym} 20 470 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l10 lab=vss}
C {res.sym} 240 440 0 0 {name=R2 value="\{rpd*rfactor\}" m=1}
C {lab_pin.sym} 240 410 0 1 {name=l11 lab=dn}
C {lab_pin.sym} 240 470 0 1 {name=l12 lab=pad}
T {Wire loads} 0 660 0 0 0.35 0.35 {}
T {scaled with the switch that drives each node} 0 700 0 0 0.2 0.2 {}
C {capa.sym} 20 760 0 0 {name=C1 m=1 value="\{wire*max(w*up,1)*cfactor\}"}
C {lab_pin.sym} 20 730 0 1 {name=l13 lab=up}
C {lab_pin.sym} 20 790 0 1 {name=l14 lab=vss}
C {capa.sym} 240 760 0 0 {name=C2 m=1 value="\{wire*max(w*down,1)*cfactor\}"}
C {lab_pin.sym} 240 730 0 1 {name=l15 lab=dn}
C {lab_pin.sym} 240 790 0 1 {name=l16 lab=vss}
T {Separate resistors, so that either half can be switched off} 0 1000 0 0 0.2 0.2 {}
