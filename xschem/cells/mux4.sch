v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=l0}
C {ipin.sym} -200 40 0 0 {name=p2 lab=l1}
C {ipin.sym} -200 80 0 0 {name=p3 lab=l2}
C {ipin.sym} -200 120 0 0 {name=p4 lab=l3}
C {ipin.sym} -200 160 0 0 {name=p5 lab=c0}
C {ipin.sym} -200 200 0 0 {name=p6 lab=c1}
C {ipin.sym} -200 240 0 0 {name=p7 lab=c2}
C {ipin.sym} -200 280 0 0 {name=p8 lab=c3}
C {opin.sym} 2200 320 0 0 {name=p9 lab=out}
C {iopin.sym} 2200 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} 2200 400 0 0 {name=p11 lab=vss}
T {Window j is c(j) and c(j-1). Clocks sit at the top of the NAND3 stacks, lane at the bottom.} 0 -200 0 0 0.3 0.3 {}
C {pmos_rvt.sym} 0 0 0 0 {name=pc0 nfin=3}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=sel0}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=c0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {3 fins: closing edge pulls up} 40 -10 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 0 100 0 0 {name=pp0 nfin=3}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=sel0}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=c3}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vdd}
C {pmos_rvt.sym} 0 200 0 0 {name=pl0 nfin=3}
C {lab_pin.sym} 20 230 0 0 {name=l9 lab=sel0}
C {lab_pin.sym} 20 170 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l11 lab=l0}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vdd}
C {nmos_rvt.sym} 0 340 0 0 {name=nc0 nfin=5}
C {lab_pin.sym} 20 310 0 0 {name=l13 lab=sel0}
C {lab_pin.sym} 20 370 0 0 {name=l14 lab=stack0a}
C {lab_pin.sym} -20 340 0 0 {name=l15 lab=c0}
C {lab_pin.sym} 20 340 0 0 {name=l16 lab=vss}
T {5 fins: 3-stack, 8-fin clock pins} 40 330 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 0 440 0 0 {name=np0 nfin=5}
C {lab_pin.sym} 20 410 0 0 {name=l17 lab=stack0a}
C {lab_pin.sym} 20 470 0 0 {name=l18 lab=stack0b}
C {lab_pin.sym} -20 440 0 0 {name=l19 lab=c3}
C {lab_pin.sym} 20 440 0 0 {name=l20 lab=vss}
C {nmos_rvt.sym} 0 540 0 0 {name=nl0 nfin=5}
C {lab_pin.sym} 20 510 0 0 {name=l21 lab=stack0b}
C {lab_pin.sym} 20 570 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -20 540 0 0 {name=l23 lab=l0}
C {lab_pin.sym} 20 540 0 0 {name=l24 lab=vss}
C {capa.sym} 200 100 0 0 {name=C1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 200 70 0 0 {name=l25 lab=sel0}
C {lab_pin.sym} 200 130 0 0 {name=l26 lab=vss}
C {capa.sym} 200 340 0 0 {name=C2 value="\{wire*cfactor\}"}
C {lab_pin.sym} 200 310 0 0 {name=l27 lab=stack0a}
C {lab_pin.sym} 200 370 0 0 {name=l28 lab=vss}
C {capa.sym} 200 440 0 0 {name=C3 value="\{wire*cfactor\}"}
C {lab_pin.sym} 200 410 0 0 {name=l29 lab=stack0b}
C {lab_pin.sym} 200 470 0 0 {name=l30 lab=vss}
C {pmos_rvt.sym} 400 0 0 0 {name=pc1 nfin=3}
C {lab_pin.sym} 420 30 0 0 {name=l31 lab=sel1}
C {lab_pin.sym} 420 -30 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l33 lab=c1}
C {lab_pin.sym} 420 0 0 0 {name=l34 lab=vdd}
C {pmos_rvt.sym} 400 100 0 0 {name=pp1 nfin=3}
C {lab_pin.sym} 420 130 0 0 {name=l35 lab=sel1}
C {lab_pin.sym} 420 70 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 380 100 0 0 {name=l37 lab=c0}
C {lab_pin.sym} 420 100 0 0 {name=l38 lab=vdd}
C {pmos_rvt.sym} 400 200 0 0 {name=pl1 nfin=3}
C {lab_pin.sym} 420 230 0 0 {name=l39 lab=sel1}
C {lab_pin.sym} 420 170 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l41 lab=l1}
C {lab_pin.sym} 420 200 0 0 {name=l42 lab=vdd}
C {nmos_rvt.sym} 400 340 0 0 {name=nc1 nfin=5}
C {lab_pin.sym} 420 310 0 0 {name=l43 lab=sel1}
C {lab_pin.sym} 420 370 0 0 {name=l44 lab=stack1a}
C {lab_pin.sym} 380 340 0 0 {name=l45 lab=c1}
C {lab_pin.sym} 420 340 0 0 {name=l46 lab=vss}
C {nmos_rvt.sym} 400 440 0 0 {name=np1 nfin=5}
C {lab_pin.sym} 420 410 0 0 {name=l47 lab=stack1a}
C {lab_pin.sym} 420 470 0 0 {name=l48 lab=stack1b}
C {lab_pin.sym} 380 440 0 0 {name=l49 lab=c0}
C {lab_pin.sym} 420 440 0 0 {name=l50 lab=vss}
C {nmos_rvt.sym} 400 540 0 0 {name=nl1 nfin=5}
C {lab_pin.sym} 420 510 0 0 {name=l51 lab=stack1b}
C {lab_pin.sym} 420 570 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 380 540 0 0 {name=l53 lab=l1}
C {lab_pin.sym} 420 540 0 0 {name=l54 lab=vss}
C {capa.sym} 600 100 0 0 {name=C4 value="\{wire*cfactor\}"}
C {lab_pin.sym} 600 70 0 0 {name=l55 lab=sel1}
C {lab_pin.sym} 600 130 0 0 {name=l56 lab=vss}
C {capa.sym} 600 340 0 0 {name=C5 value="\{wire*cfactor\}"}
C {lab_pin.sym} 600 310 0 0 {name=l57 lab=stack1a}
C {lab_pin.sym} 600 370 0 0 {name=l58 lab=vss}
C {capa.sym} 600 440 0 0 {name=C6 value="\{wire*cfactor\}"}
C {lab_pin.sym} 600 410 0 0 {name=l59 lab=stack1b}
C {lab_pin.sym} 600 470 0 0 {name=l60 lab=vss}
C {pmos_rvt.sym} 800 0 0 0 {name=pc2 nfin=3}
C {lab_pin.sym} 820 30 0 0 {name=l61 lab=sel2}
C {lab_pin.sym} 820 -30 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l63 lab=c2}
C {lab_pin.sym} 820 0 0 0 {name=l64 lab=vdd}
C {pmos_rvt.sym} 800 100 0 0 {name=pp2 nfin=3}
C {lab_pin.sym} 820 130 0 0 {name=l65 lab=sel2}
C {lab_pin.sym} 820 70 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 780 100 0 0 {name=l67 lab=c1}
C {lab_pin.sym} 820 100 0 0 {name=l68 lab=vdd}
C {pmos_rvt.sym} 800 200 0 0 {name=pl2 nfin=3}
C {lab_pin.sym} 820 230 0 0 {name=l69 lab=sel2}
C {lab_pin.sym} 820 170 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l71 lab=l2}
C {lab_pin.sym} 820 200 0 0 {name=l72 lab=vdd}
C {nmos_rvt.sym} 800 340 0 0 {name=nc2 nfin=5}
C {lab_pin.sym} 820 310 0 0 {name=l73 lab=sel2}
C {lab_pin.sym} 820 370 0 0 {name=l74 lab=stack2a}
C {lab_pin.sym} 780 340 0 0 {name=l75 lab=c2}
C {lab_pin.sym} 820 340 0 0 {name=l76 lab=vss}
C {nmos_rvt.sym} 800 440 0 0 {name=np2 nfin=5}
C {lab_pin.sym} 820 410 0 0 {name=l77 lab=stack2a}
C {lab_pin.sym} 820 470 0 0 {name=l78 lab=stack2b}
C {lab_pin.sym} 780 440 0 0 {name=l79 lab=c1}
C {lab_pin.sym} 820 440 0 0 {name=l80 lab=vss}
C {nmos_rvt.sym} 800 540 0 0 {name=nl2 nfin=5}
C {lab_pin.sym} 820 510 0 0 {name=l81 lab=stack2b}
C {lab_pin.sym} 820 570 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 780 540 0 0 {name=l83 lab=l2}
C {lab_pin.sym} 820 540 0 0 {name=l84 lab=vss}
C {capa.sym} 1000 100 0 0 {name=C7 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1000 70 0 0 {name=l85 lab=sel2}
C {lab_pin.sym} 1000 130 0 0 {name=l86 lab=vss}
C {capa.sym} 1000 340 0 0 {name=C8 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1000 310 0 0 {name=l87 lab=stack2a}
C {lab_pin.sym} 1000 370 0 0 {name=l88 lab=vss}
C {capa.sym} 1000 440 0 0 {name=C9 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1000 410 0 0 {name=l89 lab=stack2b}
C {lab_pin.sym} 1000 470 0 0 {name=l90 lab=vss}
C {pmos_rvt.sym} 1200 0 0 0 {name=pc3 nfin=3}
C {lab_pin.sym} 1220 30 0 0 {name=l91 lab=sel3}
C {lab_pin.sym} 1220 -30 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l93 lab=c3}
C {lab_pin.sym} 1220 0 0 0 {name=l94 lab=vdd}
C {pmos_rvt.sym} 1200 100 0 0 {name=pp3 nfin=3}
C {lab_pin.sym} 1220 130 0 0 {name=l95 lab=sel3}
C {lab_pin.sym} 1220 70 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 1180 100 0 0 {name=l97 lab=c2}
C {lab_pin.sym} 1220 100 0 0 {name=l98 lab=vdd}
C {pmos_rvt.sym} 1200 200 0 0 {name=pl3 nfin=3}
C {lab_pin.sym} 1220 230 0 0 {name=l99 lab=sel3}
C {lab_pin.sym} 1220 170 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l101 lab=l3}
C {lab_pin.sym} 1220 200 0 0 {name=l102 lab=vdd}
C {nmos_rvt.sym} 1200 340 0 0 {name=nc3 nfin=5}
C {lab_pin.sym} 1220 310 0 0 {name=l103 lab=sel3}
C {lab_pin.sym} 1220 370 0 0 {name=l104 lab=stack3a}
C {lab_pin.sym} 1180 340 0 0 {name=l105 lab=c3}
C {lab_pin.sym} 1220 340 0 0 {name=l106 lab=vss}
C {nmos_rvt.sym} 1200 440 0 0 {name=np3 nfin=5}
C {lab_pin.sym} 1220 410 0 0 {name=l107 lab=stack3a}
C {lab_pin.sym} 1220 470 0 0 {name=l108 lab=stack3b}
C {lab_pin.sym} 1180 440 0 0 {name=l109 lab=c2}
C {lab_pin.sym} 1220 440 0 0 {name=l110 lab=vss}
C {nmos_rvt.sym} 1200 540 0 0 {name=nl3 nfin=5}
C {lab_pin.sym} 1220 510 0 0 {name=l111 lab=stack3b}
C {lab_pin.sym} 1220 570 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 1180 540 0 0 {name=l113 lab=l3}
C {lab_pin.sym} 1220 540 0 0 {name=l114 lab=vss}
C {capa.sym} 1400 100 0 0 {name=C10 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1400 70 0 0 {name=l115 lab=sel3}
C {lab_pin.sym} 1400 130 0 0 {name=l116 lab=vss}
C {capa.sym} 1400 340 0 0 {name=C11 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1400 310 0 0 {name=l117 lab=stack3a}
C {lab_pin.sym} 1400 370 0 0 {name=l118 lab=vss}
C {capa.sym} 1400 440 0 0 {name=C12 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1400 410 0 0 {name=l119 lab=stack3b}
C {lab_pin.sym} 1400 470 0 0 {name=l120 lab=vss}
T {NAND4 in two stacks of opposite order, so each window input sees both ends} 0 700 0 0 0.3 0.3 {}
C {pmos_rvt.sym} 0 800 0 0 {name=ps0 nfin=4}
C {lab_pin.sym} 20 830 0 0 {name=l121 lab=sum}
C {lab_pin.sym} 20 770 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l123 lab=sel0}
C {lab_pin.sym} 20 800 0 0 {name=l124 lab=vdd}
T {4 fins: 4 in parallel} 40 790 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 300 800 0 0 {name=ps1 nfin=4}
C {lab_pin.sym} 320 830 0 0 {name=l125 lab=sum}
C {lab_pin.sym} 320 770 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l127 lab=sel1}
C {lab_pin.sym} 320 800 0 0 {name=l128 lab=vdd}
C {pmos_rvt.sym} 600 800 0 0 {name=ps2 nfin=4}
C {lab_pin.sym} 620 830 0 0 {name=l129 lab=sum}
C {lab_pin.sym} 620 770 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l131 lab=sel2}
C {lab_pin.sym} 620 800 0 0 {name=l132 lab=vdd}
C {pmos_rvt.sym} 900 800 0 0 {name=ps3 nfin=4}
C {lab_pin.sym} 920 830 0 0 {name=l133 lab=sum}
C {lab_pin.sym} 920 770 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 880 800 0 0 {name=l135 lab=sel3}
C {lab_pin.sym} 920 800 0 0 {name=l136 lab=vdd}
C {nmos_rvt.sym} 0 960 0 0 {name=nsa0 nfin=5}
C {lab_pin.sym} 20 930 0 0 {name=l137 lab=sum}
C {lab_pin.sym} 20 990 0 0 {name=l138 lab=folda0}
C {lab_pin.sym} -20 960 0 0 {name=l139 lab=sel0}
C {lab_pin.sym} 20 960 0 0 {name=l140 lab=vss}
T {5 fins per stack: 4-stack, two stacks} 40 950 0 0 0.2 0.2 {}
C {capa.sym} 200 960 0 0 {name=C13 value="\{wire*cfactor\}"}
C {lab_pin.sym} 200 930 0 0 {name=l141 lab=folda0}
C {lab_pin.sym} 200 990 0 0 {name=l142 lab=vss}
C {nmos_rvt.sym} 0 1060 0 0 {name=nsa1 nfin=5}
C {lab_pin.sym} 20 1030 0 0 {name=l143 lab=folda0}
C {lab_pin.sym} 20 1090 0 0 {name=l144 lab=folda1}
C {lab_pin.sym} -20 1060 0 0 {name=l145 lab=sel1}
C {lab_pin.sym} 20 1060 0 0 {name=l146 lab=vss}
C {capa.sym} 200 1060 0 0 {name=C14 value="\{wire*cfactor\}"}
C {lab_pin.sym} 200 1030 0 0 {name=l147 lab=folda1}
C {lab_pin.sym} 200 1090 0 0 {name=l148 lab=vss}
C {nmos_rvt.sym} 0 1160 0 0 {name=nsa2 nfin=5}
C {lab_pin.sym} 20 1130 0 0 {name=l149 lab=folda1}
C {lab_pin.sym} 20 1190 0 0 {name=l150 lab=folda2}
C {lab_pin.sym} -20 1160 0 0 {name=l151 lab=sel2}
C {lab_pin.sym} 20 1160 0 0 {name=l152 lab=vss}
C {capa.sym} 200 1160 0 0 {name=C15 value="\{wire*cfactor\}"}
C {lab_pin.sym} 200 1130 0 0 {name=l153 lab=folda2}
C {lab_pin.sym} 200 1190 0 0 {name=l154 lab=vss}
C {nmos_rvt.sym} 0 1260 0 0 {name=nsa3 nfin=5}
C {lab_pin.sym} 20 1230 0 0 {name=l155 lab=folda2}
C {lab_pin.sym} 20 1290 0 0 {name=l156 lab=vss}
C {lab_pin.sym} -20 1260 0 0 {name=l157 lab=sel3}
C {lab_pin.sym} 20 1260 0 0 {name=l158 lab=vss}
C {nmos_rvt.sym} 600 960 0 0 {name=nsb0 nfin=5}
C {lab_pin.sym} 620 930 0 0 {name=l159 lab=sum}
C {lab_pin.sym} 620 990 0 0 {name=l160 lab=foldb0}
C {lab_pin.sym} 580 960 0 0 {name=l161 lab=sel3}
C {lab_pin.sym} 620 960 0 0 {name=l162 lab=vss}
C {capa.sym} 800 960 0 0 {name=C16 value="\{wire*cfactor\}"}
C {lab_pin.sym} 800 930 0 0 {name=l163 lab=foldb0}
C {lab_pin.sym} 800 990 0 0 {name=l164 lab=vss}
C {nmos_rvt.sym} 600 1060 0 0 {name=nsb1 nfin=5}
C {lab_pin.sym} 620 1030 0 0 {name=l165 lab=foldb0}
C {lab_pin.sym} 620 1090 0 0 {name=l166 lab=foldb1}
C {lab_pin.sym} 580 1060 0 0 {name=l167 lab=sel2}
C {lab_pin.sym} 620 1060 0 0 {name=l168 lab=vss}
C {capa.sym} 800 1060 0 0 {name=C17 value="\{wire*cfactor\}"}
C {lab_pin.sym} 800 1030 0 0 {name=l169 lab=foldb1}
C {lab_pin.sym} 800 1090 0 0 {name=l170 lab=vss}
C {nmos_rvt.sym} 600 1160 0 0 {name=nsb2 nfin=5}
C {lab_pin.sym} 620 1130 0 0 {name=l171 lab=foldb1}
C {lab_pin.sym} 620 1190 0 0 {name=l172 lab=foldb2}
C {lab_pin.sym} 580 1160 0 0 {name=l173 lab=sel1}
C {lab_pin.sym} 620 1160 0 0 {name=l174 lab=vss}
C {capa.sym} 800 1160 0 0 {name=C18 value="\{wire*cfactor\}"}
C {lab_pin.sym} 800 1130 0 0 {name=l175 lab=foldb2}
C {lab_pin.sym} 800 1190 0 0 {name=l176 lab=vss}
C {nmos_rvt.sym} 600 1260 0 0 {name=nsb3 nfin=5}
C {lab_pin.sym} 620 1230 0 0 {name=l177 lab=foldb2}
C {lab_pin.sym} 620 1290 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 580 1260 0 0 {name=l179 lab=sel0}
C {lab_pin.sym} 620 1260 0 0 {name=l180 lab=vss}
C {capa.sym} 1300 800 0 0 {name=C19 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1300 770 0 0 {name=l181 lab=sum}
C {lab_pin.sym} 1300 830 0 0 {name=l182 lab=vss}
T {Output buffer for 20 fF of pre-driver gates and wire} 1500 700 0 0 0.3 0.3 {}
C {pmos_rvt.sym} 1600 850 0 0 {name=pb1 nfin=14}
C {lab_pin.sym} 1620 880 0 0 {name=l183 lab=drive}
C {lab_pin.sym} 1620 820 0 0 {name=l184 lab=vdd}
C {lab_pin.sym} 1580 850 0 0 {name=l185 lab=sum}
C {lab_pin.sym} 1620 850 0 0 {name=l186 lab=vdd}
T {14:12 fins: fan-out 3.5} 1640 840 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 1600 990 0 0 {name=nb1 nfin=12}
C {lab_pin.sym} 1620 960 0 0 {name=l187 lab=drive}
C {lab_pin.sym} 1620 1020 0 0 {name=l188 lab=vss}
C {lab_pin.sym} 1580 990 0 0 {name=l189 lab=sum}
C {lab_pin.sym} 1620 990 0 0 {name=l190 lab=vss}
C {pmos_rvt.sym} 1900 850 0 0 {name=pb2 nfin=52}
C {lab_pin.sym} 1920 880 0 0 {name=l191 lab=out}
C {lab_pin.sym} 1920 820 0 0 {name=l192 lab=vdd}
C {lab_pin.sym} 1880 850 0 0 {name=l193 lab=drive}
C {lab_pin.sym} 1920 850 0 0 {name=l194 lab=vdd}
T {52:44 fins: 20 fF in 13 ps at ss} 1940 840 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 1900 990 0 0 {name=nb2 nfin=44}
C {lab_pin.sym} 1920 960 0 0 {name=l195 lab=out}
C {lab_pin.sym} 1920 1020 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 1880 990 0 0 {name=l197 lab=drive}
C {lab_pin.sym} 1920 990 0 0 {name=l198 lab=vss}
C {capa.sym} 1750 920 0 0 {name=C20 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1750 890 0 0 {name=l199 lab=drive}
C {lab_pin.sym} 1750 950 0 0 {name=l200 lab=vss}
