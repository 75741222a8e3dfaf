v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} 1500 40 0 0 {name=p2 lab=out}
C {iopin.sym} 1500 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} 1500 120 0 0 {name=p4 lab=vss}
C {pmos_rvt.sym} 0 0 0 0 {name=p1 nfin=5}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=stage1}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {5:4 fins: sets duty balance} 40 -10 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 0 140 0 0 {name=n1 nfin=4}
C {lab_pin.sym} 20 110 0 0 {name=l5 lab=stage1}
C {lab_pin.sym} 20 170 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 140 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 140 0 0 {name=l8 lab=vss}
C {capa.sym} 150 70 0 0 {name=C1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 150 40 0 0 {name=l9 lab=stage1}
C {lab_pin.sym} 150 100 0 0 {name=l10 lab=vss}
C {pmos_rvt.sym} 300 0 0 0 {name=p2 nfin=8}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=stage2}
C {lab_pin.sym} 320 -30 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=stage1}
C {lab_pin.sym} 320 0 0 0 {name=l14 lab=vdd}
T {8:8 fins: taper about 2.5} 340 -10 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 300 140 0 0 {name=n2 nfin=8}
C {lab_pin.sym} 320 110 0 0 {name=l15 lab=stage2}
C {lab_pin.sym} 320 170 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 280 140 0 0 {name=l17 lab=stage1}
C {lab_pin.sym} 320 140 0 0 {name=l18 lab=vss}
C {capa.sym} 450 70 0 0 {name=C2 value="\{wire*cfactor\}"}
C {lab_pin.sym} 450 40 0 0 {name=l19 lab=stage2}
C {lab_pin.sym} 450 100 0 0 {name=l20 lab=vss}
C {pmos_rvt.sym} 600 0 0 0 {name=p3 nfin=22}
C {lab_pin.sym} 620 30 0 0 {name=l21 lab=stage3}
C {lab_pin.sym} 620 -30 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l23 lab=stage2}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=vdd}
T {22:18 fins: taper about 2.5} 640 -10 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 600 140 0 0 {name=n3 nfin=18}
C {lab_pin.sym} 620 110 0 0 {name=l25 lab=stage3}
C {lab_pin.sym} 620 170 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 580 140 0 0 {name=l27 lab=stage2}
C {lab_pin.sym} 620 140 0 0 {name=l28 lab=vss}
C {capa.sym} 750 70 0 0 {name=C3 value="\{wire*cfactor\}"}
C {lab_pin.sym} 750 40 0 0 {name=l29 lab=stage3}
C {lab_pin.sym} 750 100 0 0 {name=l30 lab=vss}
C {pmos_rvt.sym} 900 0 0 0 {name=p4 nfin=\{64*size\}}
C {lab_pin.sym} 920 30 0 0 {name=l31 lab=out}
C {lab_pin.sym} 920 -30 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l33 lab=stage3}
C {lab_pin.sym} 920 0 0 0 {name=l34 lab=vdd}
T {64:48 fins times size: 25 fF in 15 ps} 940 -10 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 900 140 0 0 {name=n4 nfin=\{48*size\}}
C {lab_pin.sym} 920 110 0 0 {name=l35 lab=out}
C {lab_pin.sym} 920 170 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 880 140 0 0 {name=l37 lab=stage3}
C {lab_pin.sym} 920 140 0 0 {name=l38 lab=vss}
T {Even chain, so the clock keeps its sense. Rise and fall delays are balanced over corners.} 0 -120 0 0 0.3 0.3 {}
