v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vmid}
C {ipin.sym} -400 40 0 0 {name=p2 lab=zq}
C {ipin.sym} -400 80 0 0 {name=p3 lab=pdn}
C {ipin.sym} -400 120 0 0 {name=p4 lab=txp}
C {ipin.sym} -400 160 0 0 {name=p5 lab=txn}
C {ipin.sym} -400 200 0 0 {name=p6 lab=sel0}
C {ipin.sym} -400 240 0 0 {name=p7 lab=sel1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=swap}
C {ipin.sym} -400 320 0 0 {name=p9 lab=mode0}
C {opin.sym} -400 360 0 0 {name=p10 lab=inp}
C {opin.sym} -400 400 0 0 {name=p11 lab=inn}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vss}
T {Drawn by xschem/cellgen.py: edit the script and run it again} 0 -200 0 0 0.25 0.25 {}
T {Input inverters} 0 20 0 0 0.35 0.35 {}
T {1 fin: static while the comparator strobes} 0 60 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 0 120 0 0 {name=p1 nfin=1}
C {lab_pin.sym} -20 120 0 0 {name=l1 lab=sel0}
C {lab_pin.sym} 20 90 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 150 0 1 {name=l3 lab=sel0_b}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=vdd}
C {nmos_rvt.sym} 220 120 0 0 {name=n1 nfin=1}
C {lab_pin.sym} 200 120 0 0 {name=l5 lab=sel0}
C {lab_pin.sym} 240 90 0 1 {name=l6 lab=sel0_b}
C {lab_pin.sym} 240 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 240 120 0 1 {name=l8 lab=vss}
C {pmos_rvt.sym} 440 120 0 0 {name=p2 nfin=1}
C {lab_pin.sym} 420 120 0 0 {name=l9 lab=sel1}
C {lab_pin.sym} 460 90 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 460 150 0 1 {name=l11 lab=sel1_b}
C {lab_pin.sym} 460 120 0 1 {name=l12 lab=vdd}
C {nmos_rvt.sym} 660 120 0 0 {name=n2 nfin=1}
C {lab_pin.sym} 640 120 0 0 {name=l13 lab=sel1}
C {lab_pin.sym} 680 90 0 1 {name=l14 lab=sel1_b}
C {lab_pin.sym} 680 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 680 120 0 1 {name=l16 lab=vss}
C {pmos_rvt.sym} 880 120 0 0 {name=p3 nfin=1}
C {lab_pin.sym} 860 120 0 0 {name=l17 lab=swap}
C {lab_pin.sym} 900 90 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 900 150 0 1 {name=l19 lab=swap_b}
C {lab_pin.sym} 900 120 0 1 {name=l20 lab=vdd}
C {nmos_rvt.sym} 1100 120 0 0 {name=n3 nfin=1}
C {lab_pin.sym} 1080 120 0 0 {name=l21 lab=swap}
C {lab_pin.sym} 1120 90 0 1 {name=l22 lab=swap_b}
C {lab_pin.sym} 1120 150 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1120 120 0 1 {name=l24 lab=vss}
C {pmos_rvt.sym} 1320 120 0 0 {name=p4 nfin=1}
C {lab_pin.sym} 1300 120 0 0 {name=l25 lab=mode0}
C {lab_pin.sym} 1340 90 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1340 150 0 1 {name=l27 lab=mode0_b}
C {lab_pin.sym} 1340 120 0 1 {name=l28 lab=vdd}
C {nmos_rvt.sym} 1540 120 0 0 {name=n4 nfin=1}
C {lab_pin.sym} 1520 120 0 0 {name=l29 lab=mode0}
C {lab_pin.sym} 1560 90 0 1 {name=l30 lab=mode0_b}
C {lab_pin.sym} 1560 150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1560 120 0 1 {name=l32 lab=vss}
T {Select decode} 0 340 0 0 0.35 0.35 {}
T {cmp_sel 01 puts the replica on side a, 10 the pads on a and b, 00 and 11 vmid on both} 0 380 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 0 440 0 0 {name=p5 nfin=1}
C {lab_pin.sym} -20 440 0 0 {name=l33 lab=sel1_b}
C {lab_pin.sym} 20 410 0 1 {name=l34 lab=pads_s1}
C {lab_pin.sym} 20 470 0 1 {name=l35 lab=pads}
C {lab_pin.sym} 20 440 0 1 {name=l36 lab=vdd}
C {pmos_rvt.sym} 220 440 0 0 {name=p6 nfin=1}
C {lab_pin.sym} 200 440 0 0 {name=l37 lab=sel0}
C {lab_pin.sym} 240 410 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 240 470 0 1 {name=l39 lab=pads_s1}
C {lab_pin.sym} 240 440 0 1 {name=l40 lab=vdd}
C {nmos_rvt.sym} 440 440 0 0 {name=n5 nfin=1}
C {lab_pin.sym} 420 440 0 0 {name=l41 lab=sel1_b}
C {lab_pin.sym} 460 410 0 1 {name=l42 lab=pads}
C {lab_pin.sym} 460 470 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 460 440 0 1 {name=l44 lab=vss}
C {nmos_rvt.sym} 660 440 0 0 {name=n6 nfin=1}
C {lab_pin.sym} 640 440 0 0 {name=l45 lab=sel0}
C {lab_pin.sym} 680 410 0 1 {name=l46 lab=pads}
C {lab_pin.sym} 680 470 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 680 440 0 1 {name=l48 lab=vss}
C {pmos_rvt.sym} 880 440 0 0 {name=p7 nfin=1}
C {lab_pin.sym} 860 440 0 0 {name=l49 lab=pads}
C {lab_pin.sym} 900 410 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 900 470 0 1 {name=l51 lab=pads_b}
C {lab_pin.sym} 900 440 0 1 {name=l52 lab=vdd}
C {nmos_rvt.sym} 1100 440 0 0 {name=n7 nfin=1}
C {lab_pin.sym} 1080 440 0 0 {name=l53 lab=pads}
C {lab_pin.sym} 1120 410 0 1 {name=l54 lab=pads_b}
C {lab_pin.sym} 1120 470 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1120 440 0 1 {name=l56 lab=vss}
C {pmos_rvt.sym} 1320 440 0 0 {name=p8 nfin=1}
C {lab_pin.sym} 1300 440 0 0 {name=l57 lab=sel0}
C {lab_pin.sym} 1340 410 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1340 470 0 1 {name=l59 lab=rep_b}
C {lab_pin.sym} 1340 440 0 1 {name=l60 lab=vdd}
C {pmos_rvt.sym} 1540 440 0 0 {name=p9 nfin=1}
C {lab_pin.sym} 1520 440 0 0 {name=l61 lab=sel1_b}
C {lab_pin.sym} 1560 410 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1560 470 0 1 {name=l63 lab=rep_b}
C {lab_pin.sym} 1560 440 0 1 {name=l64 lab=vdd}
C {nmos_rvt.sym} 0 640 0 0 {name=n8 nfin=1}
C {lab_pin.sym} -20 640 0 0 {name=l65 lab=sel0}
C {lab_pin.sym} 20 610 0 1 {name=l66 lab=rep_b}
C {lab_pin.sym} 20 670 0 1 {name=l67 lab=rep_b_s1}
C {lab_pin.sym} 20 640 0 1 {name=l68 lab=vss}
C {nmos_rvt.sym} 220 640 0 0 {name=n9 nfin=1}
C {lab_pin.sym} 200 640 0 0 {name=l69 lab=sel1_b}
C {lab_pin.sym} 240 610 0 1 {name=l70 lab=rep_b_s1}
C {lab_pin.sym} 240 670 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 240 640 0 1 {name=l72 lab=vss}
C {pmos_rvt.sym} 440 640 0 0 {name=p10 nfin=1}
C {lab_pin.sym} 420 640 0 0 {name=l73 lab=rep_b}
C {lab_pin.sym} 460 610 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 460 670 0 1 {name=l75 lab=rep}
C {lab_pin.sym} 460 640 0 1 {name=l76 lab=vdd}
C {nmos_rvt.sym} 660 640 0 0 {name=n10 nfin=1}
C {lab_pin.sym} 640 640 0 0 {name=l77 lab=rep_b}
C {lab_pin.sym} 680 610 0 1 {name=l78 lab=rep}
C {lab_pin.sym} 680 670 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 680 640 0 1 {name=l80 lab=vss}
C {pmos_rvt.sym} 880 640 0 0 {name=p11 nfin=1}
C {lab_pin.sym} 860 640 0 0 {name=l81 lab=pads}
C {lab_pin.sym} 900 610 0 1 {name=l82 lab=mid_a_s1}
C {lab_pin.sym} 900 670 0 1 {name=l83 lab=mid_a}
C {lab_pin.sym} 900 640 0 1 {name=l84 lab=vdd}
C {pmos_rvt.sym} 1100 640 0 0 {name=p12 nfin=1}
C {lab_pin.sym} 1080 640 0 0 {name=l85 lab=rep}
C {lab_pin.sym} 1120 610 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1120 670 0 1 {name=l87 lab=mid_a_s1}
C {lab_pin.sym} 1120 640 0 1 {name=l88 lab=vdd}
C {nmos_rvt.sym} 1320 640 0 0 {name=n11 nfin=1}
C {lab_pin.sym} 1300 640 0 0 {name=l89 lab=pads}
C {lab_pin.sym} 1340 610 0 1 {name=l90 lab=mid_a}
C {lab_pin.sym} 1340 670 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1340 640 0 1 {name=l92 lab=vss}
C {nmos_rvt.sym} 1540 640 0 0 {name=n12 nfin=1}
C {lab_pin.sym} 1520 640 0 0 {name=l93 lab=rep}
C {lab_pin.sym} 1560 610 0 1 {name=l94 lab=mid_a}
C {lab_pin.sym} 1560 670 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1560 640 0 1 {name=l96 lab=vss}
C {pmos_rvt.sym} 0 840 0 0 {name=p13 nfin=1}
C {lab_pin.sym} -20 840 0 0 {name=l97 lab=mid_a}
C {lab_pin.sym} 20 810 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 20 870 0 1 {name=l99 lab=mid_a_b}
C {lab_pin.sym} 20 840 0 1 {name=l100 lab=vdd}
C {nmos_rvt.sym} 220 840 0 0 {name=n13 nfin=1}
C {lab_pin.sym} 200 840 0 0 {name=l101 lab=mid_a}
C {lab_pin.sym} 240 810 0 1 {name=l102 lab=mid_a_b}
C {lab_pin.sym} 240 870 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 240 840 0 1 {name=l104 lab=vss}
C {pmos_rvt.sym} 440 840 0 0 {name=p14 nfin=1}
C {lab_pin.sym} 420 840 0 0 {name=l105 lab=rep_b}
C {lab_pin.sym} 460 810 0 1 {name=l106 lab=zq_a_s1}
C {lab_pin.sym} 460 870 0 1 {name=l107 lab=zq_a}
C {lab_pin.sym} 460 840 0 1 {name=l108 lab=vdd}
C {pmos_rvt.sym} 660 840 0 0 {name=p15 nfin=1}
C {lab_pin.sym} 640 840 0 0 {name=l109 lab=mode0}
C {lab_pin.sym} 680 810 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 680 870 0 1 {name=l111 lab=zq_a_s1}
C {lab_pin.sym} 680 840 0 1 {name=l112 lab=vdd}
C {nmos_rvt.sym} 880 840 0 0 {name=n14 nfin=1}
C {lab_pin.sym} 860 840 0 0 {name=l113 lab=rep_b}
C {lab_pin.sym} 900 810 0 1 {name=l114 lab=zq_a}
C {lab_pin.sym} 900 870 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 900 840 0 1 {name=l116 lab=vss}
C {nmos_rvt.sym} 1100 840 0 0 {name=n15 nfin=1}
C {lab_pin.sym} 1080 840 0 0 {name=l117 lab=mode0}
C {lab_pin.sym} 1120 810 0 1 {name=l118 lab=zq_a}
C {lab_pin.sym} 1120 870 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1120 840 0 1 {name=l120 lab=vss}
C {pmos_rvt.sym} 1320 840 0 0 {name=p16 nfin=1}
C {lab_pin.sym} 1300 840 0 0 {name=l121 lab=zq_a}
C {lab_pin.sym} 1340 810 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 1340 870 0 1 {name=l123 lab=zq_a_b}
C {lab_pin.sym} 1340 840 0 1 {name=l124 lab=vdd}
C {nmos_rvt.sym} 1540 840 0 0 {name=n16 nfin=1}
C {lab_pin.sym} 1520 840 0 0 {name=l125 lab=zq_a}
C {lab_pin.sym} 1560 810 0 1 {name=l126 lab=zq_a_b}
C {lab_pin.sym} 1560 870 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1560 840 0 1 {name=l128 lab=vss}
C {pmos_rvt.sym} 0 1040 0 0 {name=p17 nfin=1}
C {lab_pin.sym} -20 1040 0 0 {name=l129 lab=rep_b}
C {lab_pin.sym} 20 1010 0 1 {name=l130 lab=pdn_a_s1}
C {lab_pin.sym} 20 1070 0 1 {name=l131 lab=pdn_a}
C {lab_pin.sym} 20 1040 0 1 {name=l132 lab=vdd}
C {pmos_rvt.sym} 220 1040 0 0 {name=p18 nfin=1}
C {lab_pin.sym} 200 1040 0 0 {name=l133 lab=mode0_b}
C {lab_pin.sym} 240 1010 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 240 1070 0 1 {name=l135 lab=pdn_a_s1}
C {lab_pin.sym} 240 1040 0 1 {name=l136 lab=vdd}
C {nmos_rvt.sym} 440 1040 0 0 {name=n17 nfin=1}
C {lab_pin.sym} 420 1040 0 0 {name=l137 lab=rep_b}
C {lab_pin.sym} 460 1010 0 1 {name=l138 lab=pdn_a}
C {lab_pin.sym} 460 1070 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 460 1040 0 1 {name=l140 lab=vss}
C {nmos_rvt.sym} 660 1040 0 0 {name=n18 nfin=1}
C {lab_pin.sym} 640 1040 0 0 {name=l141 lab=mode0_b}
C {lab_pin.sym} 680 1010 0 1 {name=l142 lab=pdn_a}
C {lab_pin.sym} 680 1070 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 680 1040 0 1 {name=l144 lab=vss}
C {pmos_rvt.sym} 880 1040 0 0 {name=p19 nfin=1}
C {lab_pin.sym} 860 1040 0 0 {name=l145 lab=pdn_a}
C {lab_pin.sym} 900 1010 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 900 1070 0 1 {name=l147 lab=pdn_a_b}
C {lab_pin.sym} 900 1040 0 1 {name=l148 lab=vdd}
C {nmos_rvt.sym} 1100 1040 0 0 {name=n19 nfin=1}
C {lab_pin.sym} 1080 1040 0 0 {name=l149 lab=pdn_a}
C {lab_pin.sym} 1120 1010 0 1 {name=l150 lab=pdn_a_b}
C {lab_pin.sym} 1120 1070 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1120 1040 0 1 {name=l152 lab=vss}
T {Side a and side b} 0 1260 0 0 0.35 0.35 {}
T {4 fins slvt each way: with the swap gate in series the path is 2.6 kohm at VDD / 2 at ss_m40 (2.0 kohm at tt), which settles a new input within the 1 ns low phase. Two gates held off on side b give it side a's four junctions} 0 1300 0 0 0.2 0.2 {}
C {nmos_slvt.sym} 0 1360 0 0 {name=n20 nfin=4}
C {lab_pin.sym} -20 1360 0 0 {name=l153 lab=mid_a}
C {lab_pin.sym} 20 1330 0 1 {name=l154 lab=side_a}
C {lab_pin.sym} 20 1390 0 1 {name=l155 lab=vmid}
C {lab_pin.sym} 20 1360 0 1 {name=l156 lab=vss}
C {pmos_slvt.sym} 220 1360 0 0 {name=p20 nfin=4}
C {lab_pin.sym} 200 1360 0 0 {name=l157 lab=mid_a_b}
C {lab_pin.sym} 240 1330 0 1 {name=l158 lab=vmid}
C {lab_pin.sym} 240 1390 0 1 {name=l159 lab=side_a}
C {lab_pin.sym} 240 1360 0 1 {name=l160 lab=vdd}
C {nmos_slvt.sym} 440 1360 0 0 {name=n21 nfin=4}
C {lab_pin.sym} 420 1360 0 0 {name=l161 lab=zq_a}
C {lab_pin.sym} 460 1330 0 1 {name=l162 lab=side_a}
C {lab_pin.sym} 460 1390 0 1 {name=l163 lab=zq}
C {lab_pin.sym} 460 1360 0 1 {name=l164 lab=vss}
C {pmos_slvt.sym} 660 1360 0 0 {name=p21 nfin=4}
C {lab_pin.sym} 640 1360 0 0 {name=l165 lab=zq_a_b}
C {lab_pin.sym} 680 1330 0 1 {name=l166 lab=zq}
C {lab_pin.sym} 680 1390 0 1 {name=l167 lab=side_a}
C {lab_pin.sym} 680 1360 0 1 {name=l168 lab=vdd}
C {nmos_slvt.sym} 880 1360 0 0 {name=n22 nfin=4}
C {lab_pin.sym} 860 1360 0 0 {name=l169 lab=pdn_a}
C {lab_pin.sym} 900 1330 0 1 {name=l170 lab=side_a}
C {lab_pin.sym} 900 1390 0 1 {name=l171 lab=pdn}
C {lab_pin.sym} 900 1360 0 1 {name=l172 lab=vss}
C {pmos_slvt.sym} 1100 1360 0 0 {name=p22 nfin=4}
C {lab_pin.sym} 1080 1360 0 0 {name=l173 lab=pdn_a_b}
C {lab_pin.sym} 1120 1330 0 1 {name=l174 lab=pdn}
C {lab_pin.sym} 1120 1390 0 1 {name=l175 lab=side_a}
C {lab_pin.sym} 1120 1360 0 1 {name=l176 lab=vdd}
C {nmos_slvt.sym} 1320 1360 0 0 {name=n23 nfin=4}
C {lab_pin.sym} 1300 1360 0 0 {name=l177 lab=pads}
C {lab_pin.sym} 1340 1330 0 1 {name=l178 lab=side_a}
C {lab_pin.sym} 1340 1390 0 1 {name=l179 lab=txp}
C {lab_pin.sym} 1340 1360 0 1 {name=l180 lab=vss}
C {pmos_slvt.sym} 1540 1360 0 0 {name=p23 nfin=4}
C {lab_pin.sym} 1520 1360 0 0 {name=l181 lab=pads_b}
C {lab_pin.sym} 1560 1330 0 1 {name=l182 lab=txp}
C {lab_pin.sym} 1560 1390 0 1 {name=l183 lab=side_a}
C {lab_pin.sym} 1560 1360 0 1 {name=l184 lab=vdd}
C {nmos_slvt.sym} 0 1560 0 0 {name=n24 nfin=4}
C {lab_pin.sym} -20 1560 0 0 {name=l185 lab=pads_b}
C {lab_pin.sym} 20 1530 0 1 {name=l186 lab=side_b}
C {lab_pin.sym} 20 1590 0 1 {name=l187 lab=vmid}
C {lab_pin.sym} 20 1560 0 1 {name=l188 lab=vss}
C {pmos_slvt.sym} 220 1560 0 0 {name=p24 nfin=4}
C {lab_pin.sym} 200 1560 0 0 {name=l189 lab=pads}
C {lab_pin.sym} 240 1530 0 1 {name=l190 lab=vmid}
C {lab_pin.sym} 240 1590 0 1 {name=l191 lab=side_b}
C {lab_pin.sym} 240 1560 0 1 {name=l192 lab=vdd}
C {nmos_slvt.sym} 440 1560 0 0 {name=n25 nfin=4}
C {lab_pin.sym} 420 1560 0 0 {name=l193 lab=pads}
C {lab_pin.sym} 460 1530 0 1 {name=l194 lab=side_b}
C {lab_pin.sym} 460 1590 0 1 {name=l195 lab=txn}
C {lab_pin.sym} 460 1560 0 1 {name=l196 lab=vss}
C {pmos_slvt.sym} 660 1560 0 0 {name=p25 nfin=4}
C {lab_pin.sym} 640 1560 0 0 {name=l197 lab=pads_b}
C {lab_pin.sym} 680 1530 0 1 {name=l198 lab=txn}
C {lab_pin.sym} 680 1590 0 1 {name=l199 lab=side_b}
C {lab_pin.sym} 680 1560 0 1 {name=l200 lab=vdd}
C {nmos_slvt.sym} 880 1560 0 0 {name=n26 nfin=4}
C {lab_pin.sym} 860 1560 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 900 1530 0 1 {name=l202 lab=side_b}
C {lab_pin.sym} 900 1590 0 1 {name=l203 lab=zq}
C {lab_pin.sym} 900 1560 0 1 {name=l204 lab=vss}
C {pmos_slvt.sym} 1100 1560 0 0 {name=p26 nfin=4}
C {lab_pin.sym} 1080 1560 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1120 1530 0 1 {name=l206 lab=zq}
C {lab_pin.sym} 1120 1590 0 1 {name=l207 lab=side_b}
C {lab_pin.sym} 1120 1560 0 1 {name=l208 lab=vdd}
C {nmos_slvt.sym} 1320 1560 0 0 {name=n27 nfin=4}
C {lab_pin.sym} 1300 1560 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 1340 1530 0 1 {name=l210 lab=side_b}
C {lab_pin.sym} 1340 1590 0 1 {name=l211 lab=pdn}
C {lab_pin.sym} 1340 1560 0 1 {name=l212 lab=vss}
C {pmos_slvt.sym} 1540 1560 0 0 {name=p27 nfin=4}
C {lab_pin.sym} 1520 1560 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 1560 1530 0 1 {name=l214 lab=pdn}
C {lab_pin.sym} 1560 1590 0 1 {name=l215 lab=side_b}
C {lab_pin.sym} 1560 1560 0 1 {name=l216 lab=vdd}
T {Swap} 0 1780 0 0 0.35 0.35 {}
T {8 fins slvt each way: in series with the select gates, so twice their width} 0 1820 0 0 0.2 0.2 {}
C {nmos_slvt.sym} 0 1880 0 0 {name=n28 nfin=8}
C {lab_pin.sym} -20 1880 0 0 {name=l217 lab=swap_b}
C {lab_pin.sym} 20 1850 0 1 {name=l218 lab=inp}
C {lab_pin.sym} 20 1910 0 1 {name=l219 lab=side_a}
C {lab_pin.sym} 20 1880 0 1 {name=l220 lab=vss}
C {pmos_slvt.sym} 220 1880 0 0 {name=p28 nfin=8}
C {lab_pin.sym} 200 1880 0 0 {name=l221 lab=swap}
C {lab_pin.sym} 240 1850 0 1 {name=l222 lab=side_a}
C {lab_pin.sym} 240 1910 0 1 {name=l223 lab=inp}
C {lab_pin.sym} 240 1880 0 1 {name=l224 lab=vdd}
C {nmos_slvt.sym} 440 1880 0 0 {name=n29 nfin=8}
C {lab_pin.sym} 420 1880 0 0 {name=l225 lab=swap}
C {lab_pin.sym} 460 1850 0 1 {name=l226 lab=inp}
C {lab_pin.sym} 460 1910 0 1 {name=l227 lab=side_b}
C {lab_pin.sym} 460 1880 0 1 {name=l228 lab=vss}
C {pmos_slvt.sym} 660 1880 0 0 {name=p29 nfin=8}
C {lab_pin.sym} 640 1880 0 0 {name=l229 lab=swap_b}
C {lab_pin.sym} 680 1850 0 1 {name=l230 lab=side_b}
C {lab_pin.sym} 680 1910 0 1 {name=l231 lab=inp}
C {lab_pin.sym} 680 1880 0 1 {name=l232 lab=vdd}
C {nmos_slvt.sym} 880 1880 0 0 {name=n30 nfin=8}
C {lab_pin.sym} 860 1880 0 0 {name=l233 lab=swap_b}
C {lab_pin.sym} 900 1850 0 1 {name=l234 lab=inn}
C {lab_pin.sym} 900 1910 0 1 {name=l235 lab=side_b}
C {lab_pin.sym} 900 1880 0 1 {name=l236 lab=vss}
C {pmos_slvt.sym} 1100 1880 0 0 {name=p30 nfin=8}
C {lab_pin.sym} 1080 1880 0 0 {name=l237 lab=swap}
C {lab_pin.sym} 1120 1850 0 1 {name=l238 lab=side_b}
C {lab_pin.sym} 1120 1910 0 1 {name=l239 lab=inn}
C {lab_pin.sym} 1120 1880 0 1 {name=l240 lab=vdd}
C {nmos_slvt.sym} 1320 1880 0 0 {name=n31 nfin=8}
C {lab_pin.sym} 1300 1880 0 0 {name=l241 lab=swap}
C {lab_pin.sym} 1340 1850 0 1 {name=l242 lab=inn}
C {lab_pin.sym} 1340 1910 0 1 {name=l243 lab=side_a}
C {lab_pin.sym} 1340 1880 0 1 {name=l244 lab=vss}
C {pmos_slvt.sym} 1540 1880 0 0 {name=p31 nfin=8}
C {lab_pin.sym} 1520 1880 0 0 {name=l245 lab=swap_b}
C {lab_pin.sym} 1560 1850 0 1 {name=l246 lab=side_a}
C {lab_pin.sym} 1560 1910 0 1 {name=l247 lab=inn}
C {lab_pin.sym} 1560 1880 0 1 {name=l248 lab=vdd}
T {Wire loads} 0 2100 0 0 0.35 0.35 {}
T {every local net and output} 0 2140 0 0 0.2 0.2 {}
C {capa.sym} 20 2200 0 0 {name=C1 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 20 2170 0 1 {name=l249 lab=mid_a}
C {lab_pin.sym} 20 2230 0 1 {name=l250 lab=vss}
C {capa.sym} 240 2200 0 0 {name=C2 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 240 2170 0 1 {name=l251 lab=mid_a_b}
C {lab_pin.sym} 240 2230 0 1 {name=l252 lab=vss}
C {capa.sym} 460 2200 0 0 {name=C3 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 460 2170 0 1 {name=l253 lab=mid_a_s1}
C {lab_pin.sym} 460 2230 0 1 {name=l254 lab=vss}
C {capa.sym} 680 2200 0 0 {name=C4 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 680 2170 0 1 {name=l255 lab=mode0_b}
C {lab_pin.sym} 680 2230 0 1 {name=l256 lab=vss}
C {capa.sym} 900 2200 0 0 {name=C5 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 900 2170 0 1 {name=l257 lab=pads}
C {lab_pin.sym} 900 2230 0 1 {name=l258 lab=vss}
C {capa.sym} 1120 2200 0 0 {name=C6 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1120 2170 0 1 {name=l259 lab=pads_b}
C {lab_pin.sym} 1120 2230 0 1 {name=l260 lab=vss}
C {capa.sym} 1340 2200 0 0 {name=C7 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1340 2170 0 1 {name=l261 lab=pads_s1}
C {lab_pin.sym} 1340 2230 0 1 {name=l262 lab=vss}
C {capa.sym} 1560 2200 0 0 {name=C8 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1560 2170 0 1 {name=l263 lab=pdn_a}
C {lab_pin.sym} 1560 2230 0 1 {name=l264 lab=vss}
C {capa.sym} 20 2400 0 0 {name=C9 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 20 2370 0 1 {name=l265 lab=pdn_a_b}
C {lab_pin.sym} 20 2430 0 1 {name=l266 lab=vss}
C {capa.sym} 240 2400 0 0 {name=C10 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 240 2370 0 1 {name=l267 lab=pdn_a_s1}
C {lab_pin.sym} 240 2430 0 1 {name=l268 lab=vss}
C {capa.sym} 460 2400 0 0 {name=C11 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 460 2370 0 1 {name=l269 lab=rep}
C {lab_pin.sym} 460 2430 0 1 {name=l270 lab=vss}
C {capa.sym} 680 2400 0 0 {name=C12 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 680 2370 0 1 {name=l271 lab=rep_b}
C {lab_pin.sym} 680 2430 0 1 {name=l272 lab=vss}
C {capa.sym} 900 2400 0 0 {name=C13 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 900 2370 0 1 {name=l273 lab=rep_b_s1}
C {lab_pin.sym} 900 2430 0 1 {name=l274 lab=vss}
C {capa.sym} 1120 2400 0 0 {name=C14 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1120 2370 0 1 {name=l275 lab=sel0_b}
C {lab_pin.sym} 1120 2430 0 1 {name=l276 lab=vss}
C {capa.sym} 1340 2400 0 0 {name=C15 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1340 2370 0 1 {name=l277 lab=sel1_b}
C {lab_pin.sym} 1340 2430 0 1 {name=l278 lab=vss}
C {capa.sym} 1560 2400 0 0 {name=C16 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1560 2370 0 1 {name=l279 lab=side_a}
C {lab_pin.sym} 1560 2430 0 1 {name=l280 lab=vss}
C {capa.sym} 20 2600 0 0 {name=C17 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 20 2570 0 1 {name=l281 lab=side_b}
C {lab_pin.sym} 20 2630 0 1 {name=l282 lab=vss}
C {capa.sym} 240 2600 0 0 {name=C18 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 240 2570 0 1 {name=l283 lab=swap_b}
C {lab_pin.sym} 240 2630 0 1 {name=l284 lab=vss}
C {capa.sym} 460 2600 0 0 {name=C19 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 460 2570 0 1 {name=l285 lab=zq_a}
C {lab_pin.sym} 460 2630 0 1 {name=l286 lab=vss}
C {capa.sym} 680 2600 0 0 {name=C20 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 680 2570 0 1 {name=l287 lab=zq_a_b}
C {lab_pin.sym} 680 2630 0 1 {name=l288 lab=vss}
C {capa.sym} 900 2600 0 0 {name=C21 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 900 2570 0 1 {name=l289 lab=zq_a_s1}
C {lab_pin.sym} 900 2630 0 1 {name=l290 lab=vss}
C {capa.sym} 1120 2600 0 0 {name=C22 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1120 2570 0 1 {name=l291 lab=inp}
C {lab_pin.sym} 1120 2630 0 1 {name=l292 lab=vss}
C {capa.sym} 1340 2600 0 0 {name=C23 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1340 2570 0 1 {name=l293 lab=inn}
C {lab_pin.sym} 1340 2630 0 1 {name=l294 lab=vss}
