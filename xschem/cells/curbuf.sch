v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
T {Drawn by xschem/cellgen.py: edit the script and run it again} 0 -200 0 0 0.25 0.25 {}
T {Two stages, w1p and w1n fins then w2} 0 20 0 0 0.35 0.35 {}
T {w2 is about 1.5 fins a leg unit on the output; w1p and w1n set the net's rising and falling delay against the other cursors'} 0 60 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 0 120 0 0 {name=p1 nfin=\{w1p\}}
C {lab_pin.sym} -20 120 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 90 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 150 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=vdd}
C {nmos_rvt.sym} 220 120 0 0 {name=n1 nfin=\{w1n\}}
C {lab_pin.sym} 200 120 0 0 {name=l5 lab=in}
C {lab_pin.sym} 240 90 0 1 {name=l6 lab=mid}
C {lab_pin.sym} 240 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 240 120 0 1 {name=l8 lab=vss}
C {pmos_rvt.sym} 440 120 0 0 {name=p2 nfin=\{w2\}}
C {lab_pin.sym} 420 120 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 460 90 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 460 150 0 1 {name=l11 lab=out}
C {lab_pin.sym} 460 120 0 1 {name=l12 lab=vdd}
C {nmos_rvt.sym} 660 120 0 0 {name=n2 nfin=\{w2\}}
C {lab_pin.sym} 640 120 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 680 90 0 1 {name=l14 lab=out}
C {lab_pin.sym} 680 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 680 120 0 1 {name=l16 lab=vss}
T {Wire loads} 0 340 0 0 0.35 0.35 {}
C {capa.sym} 20 440 0 0 {name=C1 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 20 410 0 1 {name=l17 lab=mid}
C {lab_pin.sym} 20 470 0 1 {name=l18 lab=vss}
