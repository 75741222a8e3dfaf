v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=main}
C {ipin.sym} -400 40 0 0 {name=p2 lab=alt}
C {ipin.sym} -400 80 0 0 {name=p3 lab=sel}
C {ipin.sym} -400 120 0 0 {name=p4 lab=sel_b}
C {ipin.sym} -400 160 0 0 {name=p5 lab=en_pu}
C {ipin.sym} -400 200 0 0 {name=p6 lab=frc_pu_b}
C {ipin.sym} -400 240 0 0 {name=p7 lab=en_pd_b}
C {ipin.sym} -400 280 0 0 {name=p8 lab=frc_pd}
C {opin.sym} -400 320 0 0 {name=p9 lab=gp}
C {opin.sym} -400 360 0 0 {name=p10 lab=gn}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vss}
T {Drawn by xschem/cellgen.py: edit the script and run it again} 0 -200 0 0 0.25 0.25 {}
T {Cursor select: x_b = not (sel ? alt : main)} 0 20 0 0 0.35 0.35 {}
T {3 fins a unit: two tri-state inverters, so that main and alt each load their net with one fixed gate whatever the code} 0 60 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 0 120 0 0 {name=mp nfin=\{3*w\}}
C {lab_pin.sym} -20 120 0 0 {name=l1 lab=main}
C {lab_pin.sym} 20 90 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 150 0 1 {name=l3 lab=main_t}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=vdd}
C {pmos_rvt.sym} 220 120 0 0 {name=msp nfin=\{3*w\}}
C {lab_pin.sym} 200 120 0 0 {name=l5 lab=sel}
C {lab_pin.sym} 240 90 0 1 {name=l6 lab=main_t}
C {lab_pin.sym} 240 150 0 1 {name=l7 lab=x_b}
C {lab_pin.sym} 240 120 0 1 {name=l8 lab=vdd}
C {nmos_rvt.sym} 440 120 0 0 {name=msn nfin=\{3*w\}}
C {lab_pin.sym} 420 120 0 0 {name=l9 lab=sel_b}
C {lab_pin.sym} 460 90 0 1 {name=l10 lab=x_b}
C {lab_pin.sym} 460 150 0 1 {name=l11 lab=main_s}
C {lab_pin.sym} 460 120 0 1 {name=l12 lab=vss}
C {nmos_rvt.sym} 660 120 0 0 {name=mn nfin=\{3*w\}}
C {lab_pin.sym} 640 120 0 0 {name=l13 lab=main}
C {lab_pin.sym} 680 90 0 1 {name=l14 lab=main_s}
C {lab_pin.sym} 680 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 680 120 0 1 {name=l16 lab=vss}
C {pmos_rvt.sym} 880 120 0 0 {name=ap nfin=\{3*w\}}
C {lab_pin.sym} 860 120 0 0 {name=l17 lab=alt}
C {lab_pin.sym} 900 90 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 900 150 0 1 {name=l19 lab=alt_t}
C {lab_pin.sym} 900 120 0 1 {name=l20 lab=vdd}
C {pmos_rvt.sym} 1100 120 0 0 {name=asp nfin=\{3*w\}}
C {lab_pin.sym} 1080 120 0 0 {name=l21 lab=sel_b}
C {lab_pin.sym} 1120 90 0 1 {name=l22 lab=alt_t}
C {lab_pin.sym} 1120 150 0 1 {name=l23 lab=x_b}
C {lab_pin.sym} 1120 120 0 1 {name=l24 lab=vdd}
C {nmos_rvt.sym} 1320 120 0 0 {name=asn nfin=\{3*w\}}
C {lab_pin.sym} 1300 120 0 0 {name=l25 lab=sel}
C {lab_pin.sym} 1340 90 0 1 {name=l26 lab=x_b}
C {lab_pin.sym} 1340 150 0 1 {name=l27 lab=alt_s}
C {lab_pin.sym} 1340 120 0 1 {name=l28 lab=vss}
C {nmos_rvt.sym} 1540 120 0 0 {name=an nfin=\{3*w\}}
C {lab_pin.sym} 1520 120 0 0 {name=l29 lab=alt}
C {lab_pin.sym} 1560 90 0 1 {name=l30 lab=alt_s}
C {lab_pin.sym} 1560 150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1560 120 0 1 {name=l32 lab=vss}
T {Forces: hu = x or frc_pu, hd = x and not frc_pd} 0 340 0 0 0.35 0.35 {}
T {2 fins a unit, 4 in each stack. At 4 fins the p stack slows gn's turn-off just enough to track gp's turn-on from ss_105 to ff_m40. The enables act only in the last stage, so that x_b sees the same load whether or not the other half is enabled} 0 380 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 0 440 0 0 {name=uxp nfin=\{2*w\}}
C {lab_pin.sym} -20 440 0 0 {name=l33 lab=x_b}
C {lab_pin.sym} 20 410 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 20 470 0 1 {name=l35 lab=hu}
C {lab_pin.sym} 20 440 0 1 {name=l36 lab=vdd}
C {pmos_rvt.sym} 220 440 0 0 {name=ufp nfin=\{2*w\}}
C {lab_pin.sym} 200 440 0 0 {name=l37 lab=frc_pu_b}
C {lab_pin.sym} 240 410 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 240 470 0 1 {name=l39 lab=hu}
C {lab_pin.sym} 240 440 0 1 {name=l40 lab=vdd}
C {nmos_rvt.sym} 440 440 0 0 {name=uxn nfin=\{4*w\}}
C {lab_pin.sym} 420 440 0 0 {name=l41 lab=x_b}
C {lab_pin.sym} 460 410 0 1 {name=l42 lab=hu}
C {lab_pin.sym} 460 470 0 1 {name=l43 lab=hu_s}
C {lab_pin.sym} 460 440 0 1 {name=l44 lab=vss}
C {nmos_rvt.sym} 660 440 0 0 {name=ufn nfin=\{4*w\}}
C {lab_pin.sym} 640 440 0 0 {name=l45 lab=frc_pu_b}
C {lab_pin.sym} 680 410 0 1 {name=l46 lab=hu_s}
C {lab_pin.sym} 680 470 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 680 440 0 1 {name=l48 lab=vss}
C {nmos_rvt.sym} 880 440 0 0 {name=dxn nfin=\{2*w\}}
C {lab_pin.sym} 860 440 0 0 {name=l49 lab=x_b}
C {lab_pin.sym} 900 410 0 1 {name=l50 lab=hd}
C {lab_pin.sym} 900 470 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 900 440 0 1 {name=l52 lab=vss}
C {nmos_rvt.sym} 1100 440 0 0 {name=dfn nfin=\{2*w\}}
C {lab_pin.sym} 1080 440 0 0 {name=l53 lab=frc_pd}
C {lab_pin.sym} 1120 410 0 1 {name=l54 lab=hd}
C {lab_pin.sym} 1120 470 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1120 440 0 1 {name=l56 lab=vss}
C {pmos_rvt.sym} 1320 440 0 0 {name=dxp nfin=\{4*w\}}
C {lab_pin.sym} 1300 440 0 0 {name=l57 lab=x_b}
C {lab_pin.sym} 1340 410 0 1 {name=l58 lab=hd_t}
C {lab_pin.sym} 1340 470 0 1 {name=l59 lab=hd}
C {lab_pin.sym} 1340 440 0 1 {name=l60 lab=vdd}
C {pmos_rvt.sym} 1540 440 0 0 {name=dfp nfin=\{4*w\}}
C {lab_pin.sym} 1520 440 0 0 {name=l61 lab=frc_pd}
C {lab_pin.sym} 1560 410 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1560 470 0 1 {name=l63 lab=hd_t}
C {lab_pin.sym} 1560 440 0 1 {name=l64 lab=vdd}
T {Switch drivers: gp = not (hu and en_pu), gn = not (hd or en_pd_b)} 0 660 0 0 0.35 0.35 {}
T {into 8 (gp) or 7 (gn) switch fins a unit. Turn-on goes through a stack of 4 fins (5 for the slower p stack), turn-off through one device of 3, because it starts with the channel on and more Miller charge; 1 fin holds a disabled switch off} 0 700 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 0 760 0 0 {name=u2n nfin=\{4*w\}}
C {lab_pin.sym} -20 760 0 0 {name=l65 lab=hu}
C {lab_pin.sym} 20 730 0 1 {name=l66 lab=gp}
C {lab_pin.sym} 20 790 0 1 {name=l67 lab=gp_s}
C {lab_pin.sym} 20 760 0 1 {name=l68 lab=vss}
C {nmos_rvt.sym} 220 760 0 0 {name=uen nfin=\{4*w\}}
C {lab_pin.sym} 200 760 0 0 {name=l69 lab=en_pu}
C {lab_pin.sym} 240 730 0 1 {name=l70 lab=gp_s}
C {lab_pin.sym} 240 790 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 240 760 0 1 {name=l72 lab=vss}
C {pmos_rvt.sym} 440 760 0 0 {name=u2p nfin=\{3*w\}}
C {lab_pin.sym} 420 760 0 0 {name=l73 lab=hu}
C {lab_pin.sym} 460 730 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 460 790 0 1 {name=l75 lab=gp}
C {lab_pin.sym} 460 760 0 1 {name=l76 lab=vdd}
C {pmos_rvt.sym} 660 760 0 0 {name=uep nfin=\{1*w\}}
C {lab_pin.sym} 640 760 0 0 {name=l77 lab=en_pu}
C {lab_pin.sym} 680 730 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 680 790 0 1 {name=l79 lab=gp}
C {lab_pin.sym} 680 760 0 1 {name=l80 lab=vdd}
C {pmos_rvt.sym} 880 760 0 0 {name=d2p nfin=\{5*w\}}
C {lab_pin.sym} 860 760 0 0 {name=l81 lab=hd}
C {lab_pin.sym} 900 730 0 1 {name=l82 lab=gn_t}
C {lab_pin.sym} 900 790 0 1 {name=l83 lab=gn}
C {lab_pin.sym} 900 760 0 1 {name=l84 lab=vdd}
C {pmos_rvt.sym} 1100 760 0 0 {name=dep nfin=\{5*w\}}
C {lab_pin.sym} 1080 760 0 0 {name=l85 lab=en_pd_b}
C {lab_pin.sym} 1120 730 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1120 790 0 1 {name=l87 lab=gn_t}
C {lab_pin.sym} 1120 760 0 1 {name=l88 lab=vdd}
C {nmos_rvt.sym} 1320 760 0 0 {name=d2n nfin=\{3*w\}}
C {lab_pin.sym} 1300 760 0 0 {name=l89 lab=hd}
C {lab_pin.sym} 1340 730 0 1 {name=l90 lab=gn}
C {lab_pin.sym} 1340 790 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1340 760 0 1 {name=l92 lab=vss}
C {nmos_rvt.sym} 1540 760 0 0 {name=den nfin=\{1*w\}}
C {lab_pin.sym} 1520 760 0 0 {name=l93 lab=en_pd_b}
C {lab_pin.sym} 1560 730 0 1 {name=l94 lab=gn}
C {lab_pin.sym} 1560 790 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1560 760 0 1 {name=l96 lab=vss}
T {gp dummy load} 0 980 0 0 0.35 0.35 {}
T {2 fins a unit, source and drain on vdd. The extra gate load holds gp's edges back onto gn's; a gate load tracks the switch's own over the corners, where a wire load would not} 0 1020 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 0 1080 0 0 {name=gpd nfin=\{2*w\}}
C {lab_pin.sym} -20 1080 0 0 {name=l97 lab=gp}
C {lab_pin.sym} 20 1050 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 20 1110 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1080 0 1 {name=l100 lab=vdd}
T {Wire loads, w unit slices side by side} 0 1300 0 0 0.35 0.35 {}
T {main and alt carry the slice's share of the cursor routing; gp and gn the route to the switches} 0 1340 0 0 0.2 0.2 {}
C {capa.sym} 20 1400 0 0 {name=C1 m=1 value="\{wire*w*cfactor\}"}
C {lab_pin.sym} 20 1370 0 1 {name=l101 lab=main}
C {lab_pin.sym} 20 1430 0 1 {name=l102 lab=vss}
C {capa.sym} 240 1400 0 0 {name=C2 m=1 value="\{wire*w*cfactor\}"}
C {lab_pin.sym} 240 1370 0 1 {name=l103 lab=alt}
C {lab_pin.sym} 240 1430 0 1 {name=l104 lab=vss}
C {capa.sym} 460 1400 0 0 {name=C3 m=1 value="\{wire*w*cfactor\}"}
C {lab_pin.sym} 460 1370 0 1 {name=l105 lab=main_t}
C {lab_pin.sym} 460 1430 0 1 {name=l106 lab=vss}
C {capa.sym} 680 1400 0 0 {name=C4 m=1 value="\{wire*w*cfactor\}"}
C {lab_pin.sym} 680 1370 0 1 {name=l107 lab=main_s}
C {lab_pin.sym} 680 1430 0 1 {name=l108 lab=vss}
C {capa.sym} 900 1400 0 0 {name=C5 m=1 value="\{wire*w*cfactor\}"}
C {lab_pin.sym} 900 1370 0 1 {name=l109 lab=alt_t}
C {lab_pin.sym} 900 1430 0 1 {name=l110 lab=vss}
C {capa.sym} 1120 1400 0 0 {name=C6 m=1 value="\{wire*w*cfactor\}"}
C {lab_pin.sym} 1120 1370 0 1 {name=l111 lab=alt_s}
C {lab_pin.sym} 1120 1430 0 1 {name=l112 lab=vss}
C {capa.sym} 1340 1400 0 0 {name=C7 m=1 value="\{wire*w*cfactor\}"}
C {lab_pin.sym} 1340 1370 0 1 {name=l113 lab=x_b}
C {lab_pin.sym} 1340 1430 0 1 {name=l114 lab=vss}
C {capa.sym} 1560 1400 0 0 {name=C8 m=1 value="\{wire*w*cfactor\}"}
C {lab_pin.sym} 1560 1370 0 1 {name=l115 lab=hu}
C {lab_pin.sym} 1560 1430 0 1 {name=l116 lab=vss}
C {capa.sym} 20 1600 0 0 {name=C9 m=1 value="\{wire*w*cfactor\}"}
C {lab_pin.sym} 20 1570 0 1 {name=l117 lab=hu_s}
C {lab_pin.sym} 20 1630 0 1 {name=l118 lab=vss}
C {capa.sym} 240 1600 0 0 {name=C10 m=1 value="\{wire*w*cfactor\}"}
C {lab_pin.sym} 240 1570 0 1 {name=l119 lab=hd}
C {lab_pin.sym} 240 1630 0 1 {name=l120 lab=vss}
C {capa.sym} 460 1600 0 0 {name=C11 m=1 value="\{wire*w*cfactor\}"}
C {lab_pin.sym} 460 1570 0 1 {name=l121 lab=hd_t}
C {lab_pin.sym} 460 1630 0 1 {name=l122 lab=vss}
C {capa.sym} 680 1600 0 0 {name=C12 m=1 value="\{wire*w*cfactor\}"}
C {lab_pin.sym} 680 1570 0 1 {name=l123 lab=gp_s}
C {lab_pin.sym} 680 1630 0 1 {name=l124 lab=vss}
C {capa.sym} 900 1600 0 0 {name=C13 m=1 value="\{wire*w*cfactor\}"}
C {lab_pin.sym} 900 1570 0 1 {name=l125 lab=gn_t}
C {lab_pin.sym} 900 1630 0 1 {name=l126 lab=vss}
C {capa.sym} 1120 1600 0 0 {name=C14 m=1 value="\{wire*w*cfactor\}"}
C {lab_pin.sym} 1120 1570 0 1 {name=l127 lab=gp}
C {lab_pin.sym} 1120 1630 0 1 {name=l128 lab=vss}
C {capa.sym} 1340 1600 0 0 {name=C15 m=1 value="\{wire*w*cfactor\}"}
C {lab_pin.sym} 1340 1570 0 1 {name=l129 lab=gn}
C {lab_pin.sym} 1340 1630 0 1 {name=l130 lab=vss}
