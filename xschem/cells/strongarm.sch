v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 120 0 0 {name=p4 lab=trim0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=trim1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=trim2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=trim3}
C {ipin.sym} -400 280 0 0 {name=p8 lab=trim4}
C {ipin.sym} -400 320 0 0 {name=p9 lab=trim5}
C {opin.sym} -400 360 0 0 {name=p10 lab=out}
C {opin.sym} -400 400 0 0 {name=p11 lab=done}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vss}
T {Drawn by xschem/cellgen.py: edit the script and run it again} 0 -200 0 0 0.25 0.25 {}
T {Input and trim pairs} 0 20 0 0 0.35 0.35 {}
T {16 fins slvt: 8.8 mV pair sigma, and 0.33 V of common mode still turns them on at ss_m40. The trim pair copies the input pair, so its step is the DACs' step over bias and corner} 0 60 0 0 0.2 0.2 {}
C {nmos_slvt.sym} 0 120 0 0 {name=in1 nfin=16}
C {lab_pin.sym} -20 120 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 20 90 0 1 {name=l2 lab=xn}
C {lab_pin.sym} 20 150 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=vss}
C {nmos_slvt.sym} 220 120 0 0 {name=in2 nfin=16}
C {lab_pin.sym} 200 120 0 0 {name=l5 lab=inn}
C {lab_pin.sym} 240 90 0 1 {name=l6 lab=xp}
C {lab_pin.sym} 240 150 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 240 120 0 1 {name=l8 lab=vss}
C {nmos_slvt.sym} 440 120 0 0 {name=tr1 nfin=16}
C {lab_pin.sym} 420 120 0 0 {name=l9 lab=trim_p_gate}
C {lab_pin.sym} 460 90 0 1 {name=l10 lab=xn}
C {lab_pin.sym} 460 150 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 460 120 0 1 {name=l12 lab=vss}
C {nmos_slvt.sym} 660 120 0 0 {name=tr2 nfin=16}
C {lab_pin.sym} 640 120 0 0 {name=l13 lab=trim_n_gate}
C {lab_pin.sym} 680 90 0 1 {name=l14 lab=xp}
C {lab_pin.sym} 680 150 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 680 120 0 1 {name=l16 lab=vss}
T {Tail} 0 340 0 0 0.35 0.35 {}
T {32 fins: sinks the four pairs' 64 fins without starving them at ss_m40} 0 380 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 0 440 0 0 {name=tail nfin=32}
C {lab_pin.sym} -20 440 0 0 {name=l17 lab=clk}
C {lab_pin.sym} 20 410 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 20 470 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l20 lab=vss}
T {Latch} 0 660 0 0 0.35 0.35 {}
T {8 fins each side} 0 700 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 0 760 0 0 {name=ln1 nfin=8}
C {lab_pin.sym} -20 760 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 20 730 0 1 {name=l22 lab=outn}
C {lab_pin.sym} 20 790 0 1 {name=l23 lab=xn}
C {lab_pin.sym} 20 760 0 1 {name=l24 lab=vss}
C {nmos_rvt.sym} 220 760 0 0 {name=ln2 nfin=8}
C {lab_pin.sym} 200 760 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 240 730 0 1 {name=l26 lab=outp}
C {lab_pin.sym} 240 790 0 1 {name=l27 lab=xp}
C {lab_pin.sym} 240 760 0 1 {name=l28 lab=vss}
C {pmos_rvt.sym} 440 760 0 0 {name=lp1 nfin=8}
C {lab_pin.sym} 420 760 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 460 730 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 460 790 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 460 760 0 1 {name=l32 lab=vdd}
C {pmos_rvt.sym} 660 760 0 0 {name=lp2 nfin=8}
C {lab_pin.sym} 640 760 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 680 730 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 680 790 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 680 760 0 1 {name=l36 lab=vdd}
T {Reset} 0 980 0 0 0.35 0.35 {}
T {4 fins: every inner node back at VDD within the 1 ns low phase, so no decision is left} 0 1020 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 0 1080 0 0 {name=rs1 nfin=4}
C {lab_pin.sym} -20 1080 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 20 1050 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 20 1110 0 1 {name=l39 lab=outn}
C {lab_pin.sym} 20 1080 0 1 {name=l40 lab=vdd}
C {pmos_rvt.sym} 220 1080 0 0 {name=rs2 nfin=4}
C {lab_pin.sym} 200 1080 0 0 {name=l41 lab=clk}
C {lab_pin.sym} 240 1050 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 240 1110 0 1 {name=l43 lab=outp}
C {lab_pin.sym} 240 1080 0 1 {name=l44 lab=vdd}
C {pmos_rvt.sym} 440 1080 0 0 {name=rs3 nfin=4}
C {lab_pin.sym} 420 1080 0 0 {name=l45 lab=clk}
C {lab_pin.sym} 460 1050 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 460 1110 0 1 {name=l47 lab=xn}
C {lab_pin.sym} 460 1080 0 1 {name=l48 lab=vdd}
C {pmos_rvt.sym} 660 1080 0 0 {name=rs4 nfin=4}
C {lab_pin.sym} 640 1080 0 0 {name=l49 lab=clk}
C {lab_pin.sym} 680 1050 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 680 1110 0 1 {name=l51 lab=xp}
C {lab_pin.sym} 680 1080 0 1 {name=l52 lab=vdd}
T {Output buffers} 0 1300 0 0 0.35 0.35 {}
T {1 fin, the only load on outp and outn. The hold latch and the done gate sit behind them, because their state after a decision loaded outp and outn unequally and gave the next decision several mV of memory} 0 1340 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 0 1400 0 0 {name=p7 nfin=1}
C {lab_pin.sym} -20 1400 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 20 1370 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 20 1430 0 1 {name=l55 lab=outp_b}
C {lab_pin.sym} 20 1400 0 1 {name=l56 lab=vdd}
C {nmos_rvt.sym} 220 1400 0 0 {name=n8 nfin=1}
C {lab_pin.sym} 200 1400 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 240 1370 0 1 {name=l58 lab=outp_b}
C {lab_pin.sym} 240 1430 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 240 1400 0 1 {name=l60 lab=vss}
C {pmos_rvt.sym} 440 1400 0 0 {name=p8 nfin=1}
C {lab_pin.sym} 420 1400 0 0 {name=l61 lab=outn}
C {lab_pin.sym} 460 1370 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 460 1430 0 1 {name=l63 lab=outn_b}
C {lab_pin.sym} 460 1400 0 1 {name=l64 lab=vdd}
C {nmos_rvt.sym} 660 1400 0 0 {name=n9 nfin=1}
C {lab_pin.sym} 640 1400 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 680 1370 0 1 {name=l66 lab=outn_b}
C {lab_pin.sym} 680 1430 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 680 1400 0 1 {name=l68 lab=vss}
C {pmos_rvt.sym} 880 1400 0 0 {name=p9 nfin=1}
C {lab_pin.sym} 860 1400 0 0 {name=l69 lab=outp_b}
C {lab_pin.sym} 900 1370 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 900 1430 0 1 {name=l71 lab=outp_d}
C {lab_pin.sym} 900 1400 0 1 {name=l72 lab=vdd}
C {nmos_rvt.sym} 1100 1400 0 0 {name=n10 nfin=1}
C {lab_pin.sym} 1080 1400 0 0 {name=l73 lab=outp_b}
C {lab_pin.sym} 1120 1370 0 1 {name=l74 lab=outp_d}
C {lab_pin.sym} 1120 1430 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1120 1400 0 1 {name=l76 lab=vss}
C {pmos_rvt.sym} 1320 1400 0 0 {name=p10 nfin=1}
C {lab_pin.sym} 1300 1400 0 0 {name=l77 lab=outn_b}
C {lab_pin.sym} 1340 1370 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1340 1430 0 1 {name=l79 lab=outn_d}
C {lab_pin.sym} 1340 1400 0 1 {name=l80 lab=vdd}
C {nmos_rvt.sym} 1540 1400 0 0 {name=n11 nfin=1}
C {lab_pin.sym} 1520 1400 0 0 {name=l81 lab=outn_b}
C {lab_pin.sym} 1560 1370 0 1 {name=l82 lab=outn_d}
C {lab_pin.sym} 1560 1430 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1560 1400 0 1 {name=l84 lab=vss}
T {Hold latch: outn low sets out, outp low clears it} 0 1620 0 0 0.35 0.35 {}
T {1 fin. Both outputs dip together before they part, which the latch rides out because out is read only once done is high} 0 1660 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 0 1720 0 0 {name=p11 nfin=1}
C {lab_pin.sym} -20 1720 0 0 {name=l85 lab=outn_d}
C {lab_pin.sym} 20 1690 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 20 1750 0 1 {name=l87 lab=q}
C {lab_pin.sym} 20 1720 0 1 {name=l88 lab=vdd}
C {pmos_rvt.sym} 220 1720 0 0 {name=p12 nfin=1}
C {lab_pin.sym} 200 1720 0 0 {name=l89 lab=q_b}
C {lab_pin.sym} 240 1690 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 240 1750 0 1 {name=l91 lab=q}
C {lab_pin.sym} 240 1720 0 1 {name=l92 lab=vdd}
C {nmos_rvt.sym} 440 1720 0 0 {name=n12 nfin=1}
C {lab_pin.sym} 420 1720 0 0 {name=l93 lab=outn_d}
C {lab_pin.sym} 460 1690 0 1 {name=l94 lab=q}
C {lab_pin.sym} 460 1750 0 1 {name=l95 lab=q_s1}
C {lab_pin.sym} 460 1720 0 1 {name=l96 lab=vss}
C {nmos_rvt.sym} 660 1720 0 0 {name=n13 nfin=1}
C {lab_pin.sym} 640 1720 0 0 {name=l97 lab=q_b}
C {lab_pin.sym} 680 1690 0 1 {name=l98 lab=q_s1}
C {lab_pin.sym} 680 1750 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 680 1720 0 1 {name=l100 lab=vss}
C {pmos_rvt.sym} 880 1720 0 0 {name=p13 nfin=1}
C {lab_pin.sym} 860 1720 0 0 {name=l101 lab=outp_d}
C {lab_pin.sym} 900 1690 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 900 1750 0 1 {name=l103 lab=q_b}
C {lab_pin.sym} 900 1720 0 1 {name=l104 lab=vdd}
C {pmos_rvt.sym} 1100 1720 0 0 {name=p14 nfin=1}
C {lab_pin.sym} 1080 1720 0 0 {name=l105 lab=q}
C {lab_pin.sym} 1120 1690 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1120 1750 0 1 {name=l107 lab=q_b}
C {lab_pin.sym} 1120 1720 0 1 {name=l108 lab=vdd}
C {nmos_rvt.sym} 1320 1720 0 0 {name=n14 nfin=1}
C {lab_pin.sym} 1300 1720 0 0 {name=l109 lab=outp_d}
C {lab_pin.sym} 1340 1690 0 1 {name=l110 lab=q_b}
C {lab_pin.sym} 1340 1750 0 1 {name=l111 lab=q_b_s1}
C {lab_pin.sym} 1340 1720 0 1 {name=l112 lab=vss}
C {nmos_rvt.sym} 1540 1720 0 0 {name=n15 nfin=1}
C {lab_pin.sym} 1520 1720 0 0 {name=l113 lab=q}
C {lab_pin.sym} 1560 1690 0 1 {name=l114 lab=q_b_s1}
C {lab_pin.sym} 1560 1750 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1560 1720 0 1 {name=l116 lab=vss}
C {pmos_rvt.sym} 0 1920 0 0 {name=p15 nfin=2}
C {lab_pin.sym} -20 1920 0 0 {name=l117 lab=q_b}
C {lab_pin.sym} 20 1890 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 20 1950 0 1 {name=l119 lab=out}
C {lab_pin.sym} 20 1920 0 1 {name=l120 lab=vdd}
C {nmos_rvt.sym} 220 1920 0 0 {name=n16 nfin=2}
C {lab_pin.sym} 200 1920 0 0 {name=l121 lab=q_b}
C {lab_pin.sym} 240 1890 0 1 {name=l122 lab=out}
C {lab_pin.sym} 240 1950 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 240 1920 0 1 {name=l124 lab=vss}
T {Done: outp and outn differ} 0 2140 0 0 0.35 0.35 {}
T {Five inverters behind the XNOR, so that done, seven gates from outn, rises after out, five gates at most} 0 2180 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 0 2240 0 0 {name=n17 nfin=1}
C {lab_pin.sym} -20 2240 0 0 {name=l125 lab=outp_d}
C {lab_pin.sym} 20 2210 0 1 {name=l126 lab=done_b}
C {lab_pin.sym} 20 2270 0 1 {name=l127 lab=done_b_s1}
C {lab_pin.sym} 20 2240 0 1 {name=l128 lab=vss}
C {nmos_rvt.sym} 220 2240 0 0 {name=n18 nfin=1}
C {lab_pin.sym} 200 2240 0 0 {name=l129 lab=outn_b}
C {lab_pin.sym} 240 2210 0 1 {name=l130 lab=done_b_s1}
C {lab_pin.sym} 240 2270 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 240 2240 0 1 {name=l132 lab=vss}
C {nmos_rvt.sym} 440 2240 0 0 {name=n19 nfin=1}
C {lab_pin.sym} 420 2240 0 0 {name=l133 lab=outn_d}
C {lab_pin.sym} 460 2210 0 1 {name=l134 lab=done_b}
C {lab_pin.sym} 460 2270 0 1 {name=l135 lab=done_b_u1}
C {lab_pin.sym} 460 2240 0 1 {name=l136 lab=vss}
C {nmos_rvt.sym} 660 2240 0 0 {name=n20 nfin=1}
C {lab_pin.sym} 640 2240 0 0 {name=l137 lab=outp_b}
C {lab_pin.sym} 680 2210 0 1 {name=l138 lab=done_b_u1}
C {lab_pin.sym} 680 2270 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 680 2240 0 1 {name=l140 lab=vss}
C {pmos_rvt.sym} 880 2240 0 0 {name=p16 nfin=1}
C {lab_pin.sym} 860 2240 0 0 {name=l141 lab=outp_d}
C {lab_pin.sym} 900 2210 0 1 {name=l142 lab=done_b_t}
C {lab_pin.sym} 900 2270 0 1 {name=l143 lab=done_b}
C {lab_pin.sym} 900 2240 0 1 {name=l144 lab=vdd}
C {pmos_rvt.sym} 1100 2240 0 0 {name=p17 nfin=1}
C {lab_pin.sym} 1080 2240 0 0 {name=l145 lab=outn_b}
C {lab_pin.sym} 1120 2210 0 1 {name=l146 lab=done_b_t}
C {lab_pin.sym} 1120 2270 0 1 {name=l147 lab=done_b}
C {lab_pin.sym} 1120 2240 0 1 {name=l148 lab=vdd}
C {pmos_rvt.sym} 1320 2240 0 0 {name=p18 nfin=1}
C {lab_pin.sym} 1300 2240 0 0 {name=l149 lab=outn_d}
C {lab_pin.sym} 1340 2210 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 1340 2270 0 1 {name=l151 lab=done_b_t}
C {lab_pin.sym} 1340 2240 0 1 {name=l152 lab=vdd}
C {pmos_rvt.sym} 1540 2240 0 0 {name=p19 nfin=1}
C {lab_pin.sym} 1520 2240 0 0 {name=l153 lab=outp_b}
C {lab_pin.sym} 1560 2210 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 1560 2270 0 1 {name=l155 lab=done_b_t}
C {lab_pin.sym} 1560 2240 0 1 {name=l156 lab=vdd}
C {pmos_rvt.sym} 0 2440 0 0 {name=p20 nfin=1}
C {lab_pin.sym} -20 2440 0 0 {name=l157 lab=done_b}
C {lab_pin.sym} 20 2410 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 20 2470 0 1 {name=l159 lab=done_d1}
C {lab_pin.sym} 20 2440 0 1 {name=l160 lab=vdd}
C {nmos_rvt.sym} 220 2440 0 0 {name=n21 nfin=1}
C {lab_pin.sym} 200 2440 0 0 {name=l161 lab=done_b}
C {lab_pin.sym} 240 2410 0 1 {name=l162 lab=done_d1}
C {lab_pin.sym} 240 2470 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 240 2440 0 1 {name=l164 lab=vss}
C {pmos_rvt.sym} 440 2440 0 0 {name=p21 nfin=1}
C {lab_pin.sym} 420 2440 0 0 {name=l165 lab=done_d1}
C {lab_pin.sym} 460 2410 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 460 2470 0 1 {name=l167 lab=done_d2}
C {lab_pin.sym} 460 2440 0 1 {name=l168 lab=vdd}
C {nmos_rvt.sym} 660 2440 0 0 {name=n22 nfin=1}
C {lab_pin.sym} 640 2440 0 0 {name=l169 lab=done_d1}
C {lab_pin.sym} 680 2410 0 1 {name=l170 lab=done_d2}
C {lab_pin.sym} 680 2470 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 680 2440 0 1 {name=l172 lab=vss}
C {pmos_rvt.sym} 880 2440 0 0 {name=p22 nfin=1}
C {lab_pin.sym} 860 2440 0 0 {name=l173 lab=done_d2}
C {lab_pin.sym} 900 2410 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 900 2470 0 1 {name=l175 lab=done_d3}
C {lab_pin.sym} 900 2440 0 1 {name=l176 lab=vdd}
C {nmos_rvt.sym} 1100 2440 0 0 {name=n23 nfin=1}
C {lab_pin.sym} 1080 2440 0 0 {name=l177 lab=done_d2}
C {lab_pin.sym} 1120 2410 0 1 {name=l178 lab=done_d3}
C {lab_pin.sym} 1120 2470 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1120 2440 0 1 {name=l180 lab=vss}
C {pmos_rvt.sym} 1320 2440 0 0 {name=p23 nfin=1}
C {lab_pin.sym} 1300 2440 0 0 {name=l181 lab=done_d3}
C {lab_pin.sym} 1340 2410 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 1340 2470 0 1 {name=l183 lab=done_d4}
C {lab_pin.sym} 1340 2440 0 1 {name=l184 lab=vdd}
C {nmos_rvt.sym} 1540 2440 0 0 {name=n24 nfin=1}
C {lab_pin.sym} 1520 2440 0 0 {name=l185 lab=done_d3}
C {lab_pin.sym} 1560 2410 0 1 {name=l186 lab=done_d4}
C {lab_pin.sym} 1560 2470 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1560 2440 0 1 {name=l188 lab=vss}
C {pmos_rvt.sym} 0 2640 0 0 {name=p24 nfin=2}
C {lab_pin.sym} -20 2640 0 0 {name=l189 lab=done_d4}
C {lab_pin.sym} 20 2610 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 20 2670 0 1 {name=l191 lab=done}
C {lab_pin.sym} 20 2640 0 1 {name=l192 lab=vdd}
C {nmos_rvt.sym} 220 2640 0 0 {name=n25 nfin=2}
C {lab_pin.sym} 200 2640 0 0 {name=l193 lab=done_d4}
C {lab_pin.sym} 240 2610 0 1 {name=l194 lab=done}
C {lab_pin.sym} 240 2670 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 240 2640 0 1 {name=l196 lab=vss}
T {Trim DACs: trim_p rises and trim_n falls as the code rises} 0 2860 0 0 0.35 0.35 {}
T {Bit k drives 8.591 Mohm / 2^k into each node from inverters of 2^k fins, so every bit keeps the same ratio of switch to resistor and the DACs stay linear. Equal 10 kohm sources and 20 fF on both nodes, so the two trim gates take equal kicks} 0 2900 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 0 2960 0 0 {name=p25 nfin=1}
C {lab_pin.sym} -20 2960 0 0 {name=l197 lab=trim0}
C {lab_pin.sym} 20 2930 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 20 2990 0 1 {name=l199 lab=bit0_b}
C {lab_pin.sym} 20 2960 0 1 {name=l200 lab=vdd}
C {nmos_rvt.sym} 220 2960 0 0 {name=n26 nfin=1}
C {lab_pin.sym} 200 2960 0 0 {name=l201 lab=trim0}
C {lab_pin.sym} 240 2930 0 1 {name=l202 lab=bit0_b}
C {lab_pin.sym} 240 2990 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 240 2960 0 1 {name=l204 lab=vss}
C {pmos_rvt.sym} 440 2960 0 0 {name=p26 nfin=1}
C {lab_pin.sym} 420 2960 0 0 {name=l205 lab=bit0_b}
C {lab_pin.sym} 460 2930 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} 460 2990 0 1 {name=l207 lab=bit0}
C {lab_pin.sym} 460 2960 0 1 {name=l208 lab=vdd}
C {nmos_rvt.sym} 660 2960 0 0 {name=n27 nfin=1}
C {lab_pin.sym} 640 2960 0 0 {name=l209 lab=bit0_b}
C {lab_pin.sym} 680 2930 0 1 {name=l210 lab=bit0}
C {lab_pin.sym} 680 2990 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 680 2960 0 1 {name=l212 lab=vss}
C {res.sym} 900 2960 0 0 {name=R1 value="\{8.5906e+06*rfactor\}" m=1}
C {lab_pin.sym} 900 2930 0 1 {name=l213 lab=bit0_b}
C {lab_pin.sym} 900 2990 0 1 {name=l214 lab=trim_n}
C {res.sym} 1120 2960 0 0 {name=R2 value="\{8.5906e+06*rfactor\}" m=1}
C {lab_pin.sym} 1120 2930 0 1 {name=l215 lab=bit0}
C {lab_pin.sym} 1120 2990 0 1 {name=l216 lab=trim_p}
C {pmos_rvt.sym} 1320 2960 0 0 {name=p27 nfin=2}
C {lab_pin.sym} 1300 2960 0 0 {name=l217 lab=trim1}
C {lab_pin.sym} 1340 2930 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 1340 2990 0 1 {name=l219 lab=bit1_b}
C {lab_pin.sym} 1340 2960 0 1 {name=l220 lab=vdd}
C {nmos_rvt.sym} 1540 2960 0 0 {name=n28 nfin=2}
C {lab_pin.sym} 1520 2960 0 0 {name=l221 lab=trim1}
C {lab_pin.sym} 1560 2930 0 1 {name=l222 lab=bit1_b}
C {lab_pin.sym} 1560 2990 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1560 2960 0 1 {name=l224 lab=vss}
C {pmos_rvt.sym} 0 3160 0 0 {name=p28 nfin=2}
C {lab_pin.sym} -20 3160 0 0 {name=l225 lab=bit1_b}
C {lab_pin.sym} 20 3130 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 20 3190 0 1 {name=l227 lab=bit1}
C {lab_pin.sym} 20 3160 0 1 {name=l228 lab=vdd}
C {nmos_rvt.sym} 220 3160 0 0 {name=n29 nfin=2}
C {lab_pin.sym} 200 3160 0 0 {name=l229 lab=bit1_b}
C {lab_pin.sym} 240 3130 0 1 {name=l230 lab=bit1}
C {lab_pin.sym} 240 3190 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 240 3160 0 1 {name=l232 lab=vss}
C {res.sym} 460 3160 0 0 {name=R3 value="\{4.2953e+06*rfactor\}" m=1}
C {lab_pin.sym} 460 3130 0 1 {name=l233 lab=bit1_b}
C {lab_pin.sym} 460 3190 0 1 {name=l234 lab=trim_n}
C {res.sym} 680 3160 0 0 {name=R4 value="\{4.2953e+06*rfactor\}" m=1}
C {lab_pin.sym} 680 3130 0 1 {name=l235 lab=bit1}
C {lab_pin.sym} 680 3190 0 1 {name=l236 lab=trim_p}
C {pmos_rvt.sym} 880 3160 0 0 {name=p29 nfin=4}
C {lab_pin.sym} 860 3160 0 0 {name=l237 lab=trim2}
C {lab_pin.sym} 900 3130 0 1 {name=l238 lab=vdd}
C {lab_pin.sym} 900 3190 0 1 {name=l239 lab=bit2_b}
C {lab_pin.sym} 900 3160 0 1 {name=l240 lab=vdd}
C {nmos_rvt.sym} 1100 3160 0 0 {name=n30 nfin=4}
C {lab_pin.sym} 1080 3160 0 0 {name=l241 lab=trim2}
C {lab_pin.sym} 1120 3130 0 1 {name=l242 lab=bit2_b}
C {lab_pin.sym} 1120 3190 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 1120 3160 0 1 {name=l244 lab=vss}
C {pmos_rvt.sym} 1320 3160 0 0 {name=p30 nfin=4}
C {lab_pin.sym} 1300 3160 0 0 {name=l245 lab=bit2_b}
C {lab_pin.sym} 1340 3130 0 1 {name=l246 lab=vdd}
C {lab_pin.sym} 1340 3190 0 1 {name=l247 lab=bit2}
C {lab_pin.sym} 1340 3160 0 1 {name=l248 lab=vdd}
C {nmos_rvt.sym} 1540 3160 0 0 {name=n31 nfin=4}
C {lab_pin.sym} 1520 3160 0 0 {name=l249 lab=bit2_b}
C {lab_pin.sym} 1560 3130 0 1 {name=l250 lab=bit2}
C {lab_pin.sym} 1560 3190 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 1560 3160 0 1 {name=l252 lab=vss}
C {res.sym} 20 3360 0 0 {name=R5 value="\{2.14765e+06*rfactor\}" m=1}
C {lab_pin.sym} 20 3330 0 1 {name=l253 lab=bit2_b}
C {lab_pin.sym} 20 3390 0 1 {name=l254 lab=trim_n}
C {res.sym} 240 3360 0 0 {name=R6 value="\{2.14765e+06*rfactor\}" m=1}
C {lab_pin.sym} 240 3330 0 1 {name=l255 lab=bit2}
C {lab_pin.sym} 240 3390 0 1 {name=l256 lab=trim_p}
C {pmos_rvt.sym} 440 3360 0 0 {name=p31 nfin=8}
C {lab_pin.sym} 420 3360 0 0 {name=l257 lab=trim3}
C {lab_pin.sym} 460 3330 0 1 {name=l258 lab=vdd}
C {lab_pin.sym} 460 3390 0 1 {name=l259 lab=bit3_b}
C {lab_pin.sym} 460 3360 0 1 {name=l260 lab=vdd}
C {nmos_rvt.sym} 660 3360 0 0 {name=n32 nfin=8}
C {lab_pin.sym} 640 3360 0 0 {name=l261 lab=trim3}
C {lab_pin.sym} 680 3330 0 1 {name=l262 lab=bit3_b}
C {lab_pin.sym} 680 3390 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 680 3360 0 1 {name=l264 lab=vss}
C {pmos_rvt.sym} 880 3360 0 0 {name=p32 nfin=8}
C {lab_pin.sym} 860 3360 0 0 {name=l265 lab=bit3_b}
C {lab_pin.sym} 900 3330 0 1 {name=l266 lab=vdd}
C {lab_pin.sym} 900 3390 0 1 {name=l267 lab=bit3}
C {lab_pin.sym} 900 3360 0 1 {name=l268 lab=vdd}
C {nmos_rvt.sym} 1100 3360 0 0 {name=n33 nfin=8}
C {lab_pin.sym} 1080 3360 0 0 {name=l269 lab=bit3_b}
C {lab_pin.sym} 1120 3330 0 1 {name=l270 lab=bit3}
C {lab_pin.sym} 1120 3390 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 1120 3360 0 1 {name=l272 lab=vss}
C {res.sym} 1340 3360 0 0 {name=R7 value="\{1.07383e+06*rfactor\}" m=1}
C {lab_pin.sym} 1340 3330 0 1 {name=l273 lab=bit3_b}
C {lab_pin.sym} 1340 3390 0 1 {name=l274 lab=trim_n}
C {res.sym} 1560 3360 0 0 {name=R8 value="\{1.07383e+06*rfactor\}" m=1}
C {lab_pin.sym} 1560 3330 0 1 {name=l275 lab=bit3}
C {lab_pin.sym} 1560 3390 0 1 {name=l276 lab=trim_p}
C {pmos_rvt.sym} 0 3560 0 0 {name=p33 nfin=16}
C {lab_pin.sym} -20 3560 0 0 {name=l277 lab=trim4}
C {lab_pin.sym} 20 3530 0 1 {name=l278 lab=vdd}
C {lab_pin.sym} 20 3590 0 1 {name=l279 lab=bit4_b}
C {lab_pin.sym} 20 3560 0 1 {name=l280 lab=vdd}
C {nmos_rvt.sym} 220 3560 0 0 {name=n34 nfin=16}
C {lab_pin.sym} 200 3560 0 0 {name=l281 lab=trim4}
C {lab_pin.sym} 240 3530 0 1 {name=l282 lab=bit4_b}
C {lab_pin.sym} 240 3590 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 240 3560 0 1 {name=l284 lab=vss}
C {pmos_rvt.sym} 440 3560 0 0 {name=p34 nfin=16}
C {lab_pin.sym} 420 3560 0 0 {name=l285 lab=bit4_b}
C {lab_pin.sym} 460 3530 0 1 {name=l286 lab=vdd}
C {lab_pin.sym} 460 3590 0 1 {name=l287 lab=bit4}
C {lab_pin.sym} 460 3560 0 1 {name=l288 lab=vdd}
C {nmos_rvt.sym} 660 3560 0 0 {name=n35 nfin=16}
C {lab_pin.sym} 640 3560 0 0 {name=l289 lab=bit4_b}
C {lab_pin.sym} 680 3530 0 1 {name=l290 lab=bit4}
C {lab_pin.sym} 680 3590 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 680 3560 0 1 {name=l292 lab=vss}
C {res.sym} 900 3560 0 0 {name=R9 value="\{536913*rfactor\}" m=1}
C {lab_pin.sym} 900 3530 0 1 {name=l293 lab=bit4_b}
C {lab_pin.sym} 900 3590 0 1 {name=l294 lab=trim_n}
C {res.sym} 1120 3560 0 0 {name=R10 value="\{536913*rfactor\}" m=1}
C {lab_pin.sym} 1120 3530 0 1 {name=l295 lab=bit4}
C {lab_pin.sym} 1120 3590 0 1 {name=l296 lab=trim_p}
C {pmos_rvt.sym} 1320 3560 0 0 {name=p35 nfin=32}
C {lab_pin.sym} 1300 3560 0 0 {name=l297 lab=trim5}
C {lab_pin.sym} 1340 3530 0 1 {name=l298 lab=vdd}
C {lab_pin.sym} 1340 3590 0 1 {name=l299 lab=bit5_b}
C {lab_pin.sym} 1340 3560 0 1 {name=l300 lab=vdd}
C {nmos_rvt.sym} 1540 3560 0 0 {name=n36 nfin=32}
C {lab_pin.sym} 1520 3560 0 0 {name=l301 lab=trim5}
C {lab_pin.sym} 1560 3530 0 1 {name=l302 lab=bit5_b}
C {lab_pin.sym} 1560 3590 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 1560 3560 0 1 {name=l304 lab=vss}
C {pmos_rvt.sym} 0 3760 0 0 {name=p36 nfin=32}
C {lab_pin.sym} -20 3760 0 0 {name=l305 lab=bit5_b}
C {lab_pin.sym} 20 3730 0 1 {name=l306 lab=vdd}
C {lab_pin.sym} 20 3790 0 1 {name=l307 lab=bit5}
C {lab_pin.sym} 20 3760 0 1 {name=l308 lab=vdd}
C {nmos_rvt.sym} 220 3760 0 0 {name=n37 nfin=32}
C {lab_pin.sym} 200 3760 0 0 {name=l309 lab=bit5_b}
C {lab_pin.sym} 240 3730 0 1 {name=l310 lab=bit5}
C {lab_pin.sym} 240 3790 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 240 3760 0 1 {name=l312 lab=vss}
C {res.sym} 460 3760 0 0 {name=R11 value="\{268456*rfactor\}" m=1}
C {lab_pin.sym} 460 3730 0 1 {name=l313 lab=bit5_b}
C {lab_pin.sym} 460 3790 0 1 {name=l314 lab=trim_n}
C {res.sym} 680 3760 0 0 {name=R12 value="\{268456*rfactor\}" m=1}
C {lab_pin.sym} 680 3730 0 1 {name=l315 lab=bit5}
C {lab_pin.sym} 680 3790 0 1 {name=l316 lab=trim_p}
C {res.sym} 900 3760 0 0 {name=R13 value="\{21555.7*rfactor\}" m=1}
C {lab_pin.sym} 900 3730 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 900 3790 0 1 {name=l318 lab=trim_n}
C {res.sym} 1120 3760 0 0 {name=R14 value="\{21609.9*rfactor\}" m=1}
C {lab_pin.sym} 1120 3730 0 1 {name=l319 lab=trim_n}
C {lab_pin.sym} 1120 3790 0 1 {name=l320 lab=vss}
C {res.sym} 1340 3760 0 0 {name=R15 value="\{21609.9*rfactor\}" m=1}
C {lab_pin.sym} 1340 3730 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 1340 3790 0 1 {name=l322 lab=trim_p}
C {res.sym} 1560 3760 0 0 {name=R16 value="\{21555.7*rfactor\}" m=1}
C {lab_pin.sym} 1560 3730 0 1 {name=l323 lab=trim_p}
C {lab_pin.sym} 1560 3790 0 1 {name=l324 lab=vss}
C {capa.sym} 20 3960 0 0 {name=C1 m=1 value="\{20f*cfactor\}"}
C {lab_pin.sym} 20 3930 0 1 {name=l325 lab=trim_p}
C {lab_pin.sym} 20 3990 0 1 {name=l326 lab=vss}
C {capa.sym} 240 3960 0 0 {name=C2 m=1 value="\{20f*cfactor\}"}
C {lab_pin.sym} 240 3930 0 1 {name=l327 lab=trim_n}
C {lab_pin.sym} 240 3990 0 1 {name=l328 lab=vss}
T {Trim gate paths} 0 4180 0 0 0.35 0.35 {}
T {The select and swap gates of cmp_mux copied, always on: the inputs take a kick of some 50 mV through them when clk rises, and the trim pair must take the same, or its step no longer follows the DACs} 0 4220 0 0 0.2 0.2 {}
C {nmos_slvt.sym} 0 4280 0 0 {name=n38 nfin=4}
C {lab_pin.sym} -20 4280 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 20 4250 0 1 {name=l330 lab=trim_p_mid}
C {lab_pin.sym} 20 4310 0 1 {name=l331 lab=trim_p}
C {lab_pin.sym} 20 4280 0 1 {name=l332 lab=vss}
C {pmos_slvt.sym} 220 4280 0 0 {name=p37 nfin=4}
C {lab_pin.sym} 200 4280 0 0 {name=l333 lab=vss}
C {lab_pin.sym} 240 4250 0 1 {name=l334 lab=trim_p}
C {lab_pin.sym} 240 4310 0 1 {name=l335 lab=trim_p_mid}
C {lab_pin.sym} 240 4280 0 1 {name=l336 lab=vdd}
C {nmos_slvt.sym} 440 4280 0 0 {name=n39 nfin=8}
C {lab_pin.sym} 420 4280 0 0 {name=l337 lab=vdd}
C {lab_pin.sym} 460 4250 0 1 {name=l338 lab=trim_p_gate}
C {lab_pin.sym} 460 4310 0 1 {name=l339 lab=trim_p_mid}
C {lab_pin.sym} 460 4280 0 1 {name=l340 lab=vss}
C {pmos_slvt.sym} 660 4280 0 0 {name=p38 nfin=8}
C {lab_pin.sym} 640 4280 0 0 {name=l341 lab=vss}
C {lab_pin.sym} 680 4250 0 1 {name=l342 lab=trim_p_mid}
C {lab_pin.sym} 680 4310 0 1 {name=l343 lab=trim_p_gate}
C {lab_pin.sym} 680 4280 0 1 {name=l344 lab=vdd}
C {nmos_slvt.sym} 880 4280 0 0 {name=n40 nfin=4}
C {lab_pin.sym} 860 4280 0 0 {name=l345 lab=vdd}
C {lab_pin.sym} 900 4250 0 1 {name=l346 lab=trim_n_mid}
C {lab_pin.sym} 900 4310 0 1 {name=l347 lab=trim_n}
C {lab_pin.sym} 900 4280 0 1 {name=l348 lab=vss}
C {pmos_slvt.sym} 1100 4280 0 0 {name=p39 nfin=4}
C {lab_pin.sym} 1080 4280 0 0 {name=l349 lab=vss}
C {lab_pin.sym} 1120 4250 0 1 {name=l350 lab=trim_n}
C {lab_pin.sym} 1120 4310 0 1 {name=l351 lab=trim_n_mid}
C {lab_pin.sym} 1120 4280 0 1 {name=l352 lab=vdd}
C {nmos_slvt.sym} 1320 4280 0 0 {name=n41 nfin=8}
C {lab_pin.sym} 1300 4280 0 0 {name=l353 lab=vdd}
C {lab_pin.sym} 1340 4250 0 1 {name=l354 lab=trim_n_gate}
C {lab_pin.sym} 1340 4310 0 1 {name=l355 lab=trim_n_mid}
C {lab_pin.sym} 1340 4280 0 1 {name=l356 lab=vss}
C {pmos_slvt.sym} 1540 4280 0 0 {name=p40 nfin=8}
C {lab_pin.sym} 1520 4280 0 0 {name=l357 lab=vss}
C {lab_pin.sym} 1560 4250 0 1 {name=l358 lab=trim_n_mid}
C {lab_pin.sym} 1560 4310 0 1 {name=l359 lab=trim_n_gate}
C {lab_pin.sym} 1560 4280 0 1 {name=l360 lab=vdd}
T {Wire loads} 0 4500 0 0 0.35 0.35 {}
T {every local net and output} 0 4540 0 0 0.2 0.2 {}
C {capa.sym} 20 4600 0 0 {name=C3 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 20 4570 0 1 {name=l361 lab=bit0}
C {lab_pin.sym} 20 4630 0 1 {name=l362 lab=vss}
C {capa.sym} 240 4600 0 0 {name=C4 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 240 4570 0 1 {name=l363 lab=bit0_b}
C {lab_pin.sym} 240 4630 0 1 {name=l364 lab=vss}
C {capa.sym} 460 4600 0 0 {name=C5 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 460 4570 0 1 {name=l365 lab=bit1}
C {lab_pin.sym} 460 4630 0 1 {name=l366 lab=vss}
C {capa.sym} 680 4600 0 0 {name=C6 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 680 4570 0 1 {name=l367 lab=bit1_b}
C {lab_pin.sym} 680 4630 0 1 {name=l368 lab=vss}
C {capa.sym} 900 4600 0 0 {name=C7 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 900 4570 0 1 {name=l369 lab=bit2}
C {lab_pin.sym} 900 4630 0 1 {name=l370 lab=vss}
C {capa.sym} 1120 4600 0 0 {name=C8 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1120 4570 0 1 {name=l371 lab=bit2_b}
C {lab_pin.sym} 1120 4630 0 1 {name=l372 lab=vss}
C {capa.sym} 1340 4600 0 0 {name=C9 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1340 4570 0 1 {name=l373 lab=bit3}
C {lab_pin.sym} 1340 4630 0 1 {name=l374 lab=vss}
C {capa.sym} 1560 4600 0 0 {name=C10 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1560 4570 0 1 {name=l375 lab=bit3_b}
C {lab_pin.sym} 1560 4630 0 1 {name=l376 lab=vss}
C {capa.sym} 20 4800 0 0 {name=C11 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 20 4770 0 1 {name=l377 lab=bit4}
C {lab_pin.sym} 20 4830 0 1 {name=l378 lab=vss}
C {capa.sym} 240 4800 0 0 {name=C12 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 240 4770 0 1 {name=l379 lab=bit4_b}
C {lab_pin.sym} 240 4830 0 1 {name=l380 lab=vss}
C {capa.sym} 460 4800 0 0 {name=C13 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 460 4770 0 1 {name=l381 lab=bit5}
C {lab_pin.sym} 460 4830 0 1 {name=l382 lab=vss}
C {capa.sym} 680 4800 0 0 {name=C14 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 680 4770 0 1 {name=l383 lab=bit5_b}
C {lab_pin.sym} 680 4830 0 1 {name=l384 lab=vss}
C {capa.sym} 900 4800 0 0 {name=C15 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 900 4770 0 1 {name=l385 lab=done_b}
C {lab_pin.sym} 900 4830 0 1 {name=l386 lab=vss}
C {capa.sym} 1120 4800 0 0 {name=C16 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1120 4770 0 1 {name=l387 lab=done_b_s1}
C {lab_pin.sym} 1120 4830 0 1 {name=l388 lab=vss}
C {capa.sym} 1340 4800 0 0 {name=C17 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1340 4770 0 1 {name=l389 lab=done_b_t}
C {lab_pin.sym} 1340 4830 0 1 {name=l390 lab=vss}
C {capa.sym} 1560 4800 0 0 {name=C18 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1560 4770 0 1 {name=l391 lab=done_b_u1}
C {lab_pin.sym} 1560 4830 0 1 {name=l392 lab=vss}
C {capa.sym} 20 5000 0 0 {name=C19 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 20 4970 0 1 {name=l393 lab=done_d1}
C {lab_pin.sym} 20 5030 0 1 {name=l394 lab=vss}
C {capa.sym} 240 5000 0 0 {name=C20 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 240 4970 0 1 {name=l395 lab=done_d2}
C {lab_pin.sym} 240 5030 0 1 {name=l396 lab=vss}
C {capa.sym} 460 5000 0 0 {name=C21 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 460 4970 0 1 {name=l397 lab=done_d3}
C {lab_pin.sym} 460 5030 0 1 {name=l398 lab=vss}
C {capa.sym} 680 5000 0 0 {name=C22 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 680 4970 0 1 {name=l399 lab=done_d4}
C {lab_pin.sym} 680 5030 0 1 {name=l400 lab=vss}
C {capa.sym} 900 5000 0 0 {name=C23 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 900 4970 0 1 {name=l401 lab=outn}
C {lab_pin.sym} 900 5030 0 1 {name=l402 lab=vss}
C {capa.sym} 1120 5000 0 0 {name=C24 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1120 4970 0 1 {name=l403 lab=outn_b}
C {lab_pin.sym} 1120 5030 0 1 {name=l404 lab=vss}
C {capa.sym} 1340 5000 0 0 {name=C25 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1340 4970 0 1 {name=l405 lab=outn_d}
C {lab_pin.sym} 1340 5030 0 1 {name=l406 lab=vss}
C {capa.sym} 1560 5000 0 0 {name=C26 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1560 4970 0 1 {name=l407 lab=outp}
C {lab_pin.sym} 1560 5030 0 1 {name=l408 lab=vss}
C {capa.sym} 20 5200 0 0 {name=C27 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 20 5170 0 1 {name=l409 lab=outp_b}
C {lab_pin.sym} 20 5230 0 1 {name=l410 lab=vss}
C {capa.sym} 240 5200 0 0 {name=C28 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 240 5170 0 1 {name=l411 lab=outp_d}
C {lab_pin.sym} 240 5230 0 1 {name=l412 lab=vss}
C {capa.sym} 460 5200 0 0 {name=C29 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 460 5170 0 1 {name=l413 lab=q}
C {lab_pin.sym} 460 5230 0 1 {name=l414 lab=vss}
C {capa.sym} 680 5200 0 0 {name=C30 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 680 5170 0 1 {name=l415 lab=q_b}
C {lab_pin.sym} 680 5230 0 1 {name=l416 lab=vss}
C {capa.sym} 900 5200 0 0 {name=C31 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 900 5170 0 1 {name=l417 lab=q_b_s1}
C {lab_pin.sym} 900 5230 0 1 {name=l418 lab=vss}
C {capa.sym} 1120 5200 0 0 {name=C32 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1120 5170 0 1 {name=l419 lab=q_s1}
C {lab_pin.sym} 1120 5230 0 1 {name=l420 lab=vss}
C {capa.sym} 1340 5200 0 0 {name=C33 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1340 5170 0 1 {name=l421 lab=tail}
C {lab_pin.sym} 1340 5230 0 1 {name=l422 lab=vss}
C {capa.sym} 1560 5200 0 0 {name=C34 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1560 5170 0 1 {name=l423 lab=trim_n}
C {lab_pin.sym} 1560 5230 0 1 {name=l424 lab=vss}
C {capa.sym} 20 5400 0 0 {name=C35 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 20 5370 0 1 {name=l425 lab=trim_n_gate}
C {lab_pin.sym} 20 5430 0 1 {name=l426 lab=vss}
C {capa.sym} 240 5400 0 0 {name=C36 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 240 5370 0 1 {name=l427 lab=trim_n_mid}
C {lab_pin.sym} 240 5430 0 1 {name=l428 lab=vss}
C {capa.sym} 460 5400 0 0 {name=C37 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 460 5370 0 1 {name=l429 lab=trim_p}
C {lab_pin.sym} 460 5430 0 1 {name=l430 lab=vss}
C {capa.sym} 680 5400 0 0 {name=C38 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 680 5370 0 1 {name=l431 lab=trim_p_gate}
C {lab_pin.sym} 680 5430 0 1 {name=l432 lab=vss}
C {capa.sym} 900 5400 0 0 {name=C39 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 900 5370 0 1 {name=l433 lab=trim_p_mid}
C {lab_pin.sym} 900 5430 0 1 {name=l434 lab=vss}
C {capa.sym} 1120 5400 0 0 {name=C40 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1120 5370 0 1 {name=l435 lab=xn}
C {lab_pin.sym} 1120 5430 0 1 {name=l436 lab=vss}
C {capa.sym} 1340 5400 0 0 {name=C41 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1340 5370 0 1 {name=l437 lab=xp}
C {lab_pin.sym} 1340 5430 0 1 {name=l438 lab=vss}
C {capa.sym} 1560 5400 0 0 {name=C42 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1560 5370 0 1 {name=l439 lab=out}
C {lab_pin.sym} 1560 5430 0 1 {name=l440 lab=vss}
C {capa.sym} 20 5600 0 0 {name=C43 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 20 5570 0 1 {name=l441 lab=done}
C {lab_pin.sym} 20 5630 0 1 {name=l442 lab=vss}
