v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {ipin.sym} -300 40 0 0 {name=p2 lab=ck}
C {ipin.sym} -300 80 0 0 {name=p3 lab=ckb}
C {opin.sym} -300 120 0 0 {name=p4 lab=q}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {nmos_rvt.sym} 100 100 0 0 {name=nt1 nfin=2}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=m1}
C {lab_pin.sym} 120 130 0 0 {name=l2 lab=d}
C {lab_pin.sym} 80 100 0 0 {name=l3 lab=ckb}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=vss}
T {2 fins: master loads s node lightly} 140 140 0 0 0.15 0.15 {}
C {pmos_rvt.sym} 360 100 0 0 {name=pt1 nfin=2}
C {lab_pin.sym} 380 130 0 0 {name=l5 lab=m1}
C {lab_pin.sym} 380 70 0 0 {name=l6 lab=d}
C {lab_pin.sym} 340 100 0 0 {name=l7 lab=ck}
C {lab_pin.sym} 380 100 0 0 {name=l8 lab=vdd}
T {2 fins: master loads s node lightly} 400 140 0 0 0.15 0.15 {}
C {pmos_rvt.sym} 620 100 0 0 {name=pi1 nfin=3}
C {lab_pin.sym} 640 130 0 0 {name=l9 lab=m2}
C {lab_pin.sym} 640 70 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 600 100 0 0 {name=l11 lab=m1}
C {lab_pin.sym} 640 100 0 0 {name=l12 lab=vdd}
T {3 fins: drives s1 through the slave gate} 660 140 0 0 0.15 0.15 {}
C {nmos_rvt.sym} 880 100 0 0 {name=ni1 nfin=3}
C {lab_pin.sym} 900 70 0 0 {name=l13 lab=m2}
C {lab_pin.sym} 900 130 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 860 100 0 0 {name=l15 lab=m1}
C {lab_pin.sym} 900 100 0 0 {name=l16 lab=vss}
T {3 fins: drives s1 through the slave gate} 920 140 0 0 0.15 0.15 {}
C {pmos_rvt.sym} 100 300 0 0 {name=pf1a nfin=1}
C {lab_pin.sym} 120 330 0 0 {name=l17 lab=f1p}
C {lab_pin.sym} 120 270 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 80 300 0 0 {name=l19 lab=m2}
C {lab_pin.sym} 120 300 0 0 {name=l20 lab=vdd}
T {1 fin: keeper, must not fight} 140 340 0 0 0.15 0.15 {}
C {pmos_rvt.sym} 360 300 0 0 {name=pf1b nfin=1}
C {lab_pin.sym} 380 330 0 0 {name=l21 lab=m1}
C {lab_pin.sym} 380 270 0 0 {name=l22 lab=f1p}
C {lab_pin.sym} 340 300 0 0 {name=l23 lab=ckb}
C {lab_pin.sym} 380 300 0 0 {name=l24 lab=vdd}
T {1 fin: keeper, must not fight} 400 340 0 0 0.15 0.15 {}
C {nmos_rvt.sym} 620 300 0 0 {name=nf1b nfin=1}
C {lab_pin.sym} 640 270 0 0 {name=l25 lab=m1}
C {lab_pin.sym} 640 330 0 0 {name=l26 lab=f1n}
C {lab_pin.sym} 600 300 0 0 {name=l27 lab=ck}
C {lab_pin.sym} 640 300 0 0 {name=l28 lab=vss}
T {1 fin: keeper, must not fight} 660 340 0 0 0.15 0.15 {}
C {nmos_rvt.sym} 880 300 0 0 {name=nf1a nfin=1}
C {lab_pin.sym} 900 270 0 0 {name=l29 lab=f1n}
C {lab_pin.sym} 900 330 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 860 300 0 0 {name=l31 lab=m2}
C {lab_pin.sym} 900 300 0 0 {name=l32 lab=vss}
T {1 fin: keeper, must not fight} 920 340 0 0 0.15 0.15 {}
C {nmos_rvt.sym} 100 500 0 0 {name=nt2 nfin=4}
C {lab_pin.sym} 120 470 0 0 {name=l33 lab=s1}
C {lab_pin.sym} 120 530 0 0 {name=l34 lab=m2}
C {lab_pin.sym} 80 500 0 0 {name=l35 lab=ck}
C {lab_pin.sym} 120 500 0 0 {name=l36 lab=vss}
T {4 fins: sets clock-to-q} 140 540 0 0 0.15 0.15 {}
C {pmos_rvt.sym} 360 500 0 0 {name=pt2 nfin=4}
C {lab_pin.sym} 380 530 0 0 {name=l37 lab=s1}
C {lab_pin.sym} 380 470 0 0 {name=l38 lab=m2}
C {lab_pin.sym} 340 500 0 0 {name=l39 lab=ckb}
C {lab_pin.sym} 380 500 0 0 {name=l40 lab=vdd}
T {4 fins: sets clock-to-q} 400 540 0 0 0.15 0.15 {}
C {pmos_rvt.sym} 620 500 0 0 {name=piq nfin=4}
C {lab_pin.sym} 640 530 0 0 {name=l41 lab=q}
C {lab_pin.sym} 640 470 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 600 500 0 0 {name=l43 lab=s1}
C {lab_pin.sym} 640 500 0 0 {name=l44 lab=vdd}
T {4 fins: 2 NAND3 inputs and a flop} 660 540 0 0 0.15 0.15 {}
C {nmos_rvt.sym} 880 500 0 0 {name=niq nfin=4}
C {lab_pin.sym} 900 470 0 0 {name=l45 lab=q}
C {lab_pin.sym} 900 530 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 860 500 0 0 {name=l47 lab=s1}
C {lab_pin.sym} 900 500 0 0 {name=l48 lab=vss}
T {4 fins: 2 NAND3 inputs and a flop} 920 540 0 0 0.15 0.15 {}
C {pmos_rvt.sym} 100 700 0 0 {name=pf2a nfin=1}
C {lab_pin.sym} 120 730 0 0 {name=l49 lab=f2p}
C {lab_pin.sym} 120 670 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 80 700 0 0 {name=l51 lab=q}
C {lab_pin.sym} 120 700 0 0 {name=l52 lab=vdd}
T {1 fin: keeper, must not fight} 140 740 0 0 0.15 0.15 {}
C {pmos_rvt.sym} 360 700 0 0 {name=pf2b nfin=1}
C {lab_pin.sym} 380 730 0 0 {name=l53 lab=s1}
C {lab_pin.sym} 380 670 0 0 {name=l54 lab=f2p}
C {lab_pin.sym} 340 700 0 0 {name=l55 lab=ck}
C {lab_pin.sym} 380 700 0 0 {name=l56 lab=vdd}
T {1 fin: keeper, must not fight} 400 740 0 0 0.15 0.15 {}
C {nmos_rvt.sym} 620 700 0 0 {name=nf2b nfin=1}
C {lab_pin.sym} 640 670 0 0 {name=l57 lab=s1}
C {lab_pin.sym} 640 730 0 0 {name=l58 lab=f2n}
C {lab_pin.sym} 600 700 0 0 {name=l59 lab=ckb}
C {lab_pin.sym} 640 700 0 0 {name=l60 lab=vss}
T {1 fin: keeper, must not fight} 660 740 0 0 0.15 0.15 {}
C {nmos_rvt.sym} 880 700 0 0 {name=nf2a nfin=1}
C {lab_pin.sym} 900 670 0 0 {name=l61 lab=f2n}
C {lab_pin.sym} 900 730 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 860 700 0 0 {name=l63 lab=q}
C {lab_pin.sym} 900 700 0 0 {name=l64 lab=vss}
T {1 fin: keeper, must not fight} 920 740 0 0 0.15 0.15 {}
C {capa.sym} 100 1000 0 0 {name=C1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 100 970 0 0 {name=l65 lab=m1}
C {lab_pin.sym} 100 1030 0 0 {name=l66 lab=vss}
C {capa.sym} 220 1000 0 0 {name=C2 value="\{wire*cfactor\}"}
C {lab_pin.sym} 220 970 0 0 {name=l67 lab=m2}
C {lab_pin.sym} 220 1030 0 0 {name=l68 lab=vss}
C {capa.sym} 340 1000 0 0 {name=C3 value="\{wire*cfactor\}"}
C {lab_pin.sym} 340 970 0 0 {name=l69 lab=f1p}
C {lab_pin.sym} 340 1030 0 0 {name=l70 lab=vss}
C {capa.sym} 460 1000 0 0 {name=C4 value="\{wire*cfactor\}"}
C {lab_pin.sym} 460 970 0 0 {name=l71 lab=f1n}
C {lab_pin.sym} 460 1030 0 0 {name=l72 lab=vss}
C {capa.sym} 580 1000 0 0 {name=C5 value="\{wire*cfactor\}"}
C {lab_pin.sym} 580 970 0 0 {name=l73 lab=s1}
C {lab_pin.sym} 580 1030 0 0 {name=l74 lab=vss}
C {capa.sym} 700 1000 0 0 {name=C6 value="\{wire*cfactor\}"}
C {lab_pin.sym} 700 970 0 0 {name=l75 lab=f2p}
C {lab_pin.sym} 700 1030 0 0 {name=l76 lab=vss}
C {capa.sym} 820 1000 0 0 {name=C7 value="\{wire*cfactor\}"}
C {lab_pin.sym} 820 970 0 0 {name=l77 lab=f2n}
C {lab_pin.sym} 820 1030 0 0 {name=l78 lab=vss}
