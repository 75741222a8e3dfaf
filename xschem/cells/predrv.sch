v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -250 0 0 {name=p1 lab=main}
C {ipin.sym} -400 -200 0 0 {name=p2 lab=alt}
C {ipin.sym} -400 -150 0 0 {name=p3 lab=sel}
C {ipin.sym} -400 -100 0 0 {name=p4 lab=en_pu}
C {ipin.sym} -400 -50 0 0 {name=p5 lab=en_pd}
C {ipin.sym} -400 0 0 0 {name=p6 lab=frc_pu}
C {ipin.sym} -400 50 0 0 {name=p7 lab=frc_pd}
C {opin.sym} -400 100 0 0 {name=p8 lab=gp}
C {opin.sym} -400 150 0 0 {name=p9 lab=gn}
C {iopin.sym} -400 200 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 250 0 0 {name=p11 lab=vss}
C {pmos_rvt.sym} 0 -660 0 0 {name=isp nfin=1}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=selb}
C {lab_pin.sym} 20 -690 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -20 -660 0 0 {name=l3 lab=sel}
C {lab_pin.sym} 20 -660 0 0 {name=l4 lab=vdd}
T {1 fin: static select} 30 -685 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 0 -540 0 0 {name=isn nfin=1}
C {lab_pin.sym} 20 -570 0 0 {name=l5 lab=selb}
C {lab_pin.sym} 20 -510 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 -540 0 0 {name=l7 lab=sel}
C {lab_pin.sym} 20 -540 0 0 {name=l8 lab=vss}
C {pmos_rvt.sym} 300 -660 0 0 {name=iep nfin=1}
C {lab_pin.sym} 320 -630 0 0 {name=l9 lab=enb}
C {lab_pin.sym} 320 -690 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 280 -660 0 0 {name=l11 lab=en_pd}
C {lab_pin.sym} 320 -660 0 0 {name=l12 lab=vdd}
T {1 fin: static enable} 330 -685 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 300 -540 0 0 {name=ien nfin=1}
C {lab_pin.sym} 320 -570 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 320 -510 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 280 -540 0 0 {name=l15 lab=en_pd}
C {lab_pin.sym} 320 -540 0 0 {name=l16 lab=vss}
C {pmos_rvt.sym} 600 -660 0 0 {name=ifp nfin=1}
C {lab_pin.sym} 620 -630 0 0 {name=l17 lab=frcb}
C {lab_pin.sym} 620 -690 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 580 -660 0 0 {name=l19 lab=frc_pd}
C {lab_pin.sym} 620 -660 0 0 {name=l20 lab=vdd}
T {1 fin: static force} 630 -685 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 600 -540 0 0 {name=ifn nfin=1}
C {lab_pin.sym} 620 -570 0 0 {name=l21 lab=frcb}
C {lab_pin.sym} 620 -510 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 580 -540 0 0 {name=l23 lab=frc_pd}
C {lab_pin.sym} 620 -540 0 0 {name=l24 lab=vss}
T {Static controls, settled before data} 0 -760 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 0 -250 0 0 {name=tmn nfin=\{fs\}}
C {lab_pin.sym} 20 -280 0 0 {name=l25 lab=main}
C {lab_pin.sym} 20 -220 0 0 {name=l26 lab=x}
C {lab_pin.sym} -20 -250 0 0 {name=l27 lab=selb}
C {lab_pin.sym} 20 -250 0 0 {name=l28 lab=vss}
T {fs fins: scaled with leg weight} 30 -275 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 200 -250 0 0 {name=tmp nfin=\{fs\}}
C {lab_pin.sym} 220 -220 0 0 {name=l29 lab=x}
C {lab_pin.sym} 220 -280 0 0 {name=l30 lab=main}
C {lab_pin.sym} 180 -250 0 0 {name=l31 lab=sel}
C {lab_pin.sym} 220 -250 0 0 {name=l32 lab=vdd}
C {nmos_rvt.sym} 400 -250 0 0 {name=tan nfin=\{fs\}}
C {lab_pin.sym} 420 -280 0 0 {name=l33 lab=alt}
C {lab_pin.sym} 420 -220 0 0 {name=l34 lab=x}
C {lab_pin.sym} 380 -250 0 0 {name=l35 lab=sel}
C {lab_pin.sym} 420 -250 0 0 {name=l36 lab=vss}
C {pmos_rvt.sym} 600 -250 0 0 {name=tap nfin=\{fs\}}
C {lab_pin.sym} 620 -220 0 0 {name=l37 lab=x}
C {lab_pin.sym} 620 -280 0 0 {name=l38 lab=alt}
C {lab_pin.sym} 580 -250 0 0 {name=l39 lab=selb}
C {lab_pin.sym} 620 -250 0 0 {name=l40 lab=vdd}
T {Cursor select: x = sel ? alt : main} 0 -330 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 0 100 0 0 {name=uan nfin=\{fau\}}
C {lab_pin.sym} 20 70 0 0 {name=l41 lab=au}
C {lab_pin.sym} 20 130 0 0 {name=l42 lab=sa}
C {lab_pin.sym} -20 100 0 0 {name=l43 lab=x}
C {lab_pin.sym} 20 100 0 0 {name=l44 lab=vss}
T {fau fins: scaled with leg weight} 30 75 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 0 200 0 0 {name=ubn nfin=\{fau\}}
C {lab_pin.sym} 20 170 0 0 {name=l45 lab=sa}
C {lab_pin.sym} 20 230 0 0 {name=l46 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l47 lab=en_pu}
C {lab_pin.sym} 20 200 0 0 {name=l48 lab=vss}
C {nmos_rvt.sym} 200 150 0 0 {name=ucn nfin=\{fau\}}
C {lab_pin.sym} 220 120 0 0 {name=l49 lab=au}
C {lab_pin.sym} 220 180 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 180 150 0 0 {name=l51 lab=frc_pu}
C {lab_pin.sym} 220 150 0 0 {name=l52 lab=vss}
C {pmos_rvt.sym} 400 0 0 0 {name=uap nfin=\{fau\}}
C {lab_pin.sym} 420 30 0 0 {name=l53 lab=su}
C {lab_pin.sym} 420 -30 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l55 lab=x}
C {lab_pin.sym} 420 0 0 0 {name=l56 lab=vdd}
C {pmos_rvt.sym} 600 0 0 0 {name=ubp nfin=\{fau\}}
C {lab_pin.sym} 620 30 0 0 {name=l57 lab=su}
C {lab_pin.sym} 620 -30 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l59 lab=en_pu}
C {lab_pin.sym} 620 0 0 0 {name=l60 lab=vdd}
C {pmos_rvt.sym} 500 100 0 0 {name=ucp nfin=\{fau\}}
C {lab_pin.sym} 520 130 0 0 {name=l61 lab=au}
C {lab_pin.sym} 520 70 0 0 {name=l62 lab=su}
C {lab_pin.sym} 480 100 0 0 {name=l63 lab=frc_pu}
C {lab_pin.sym} 520 100 0 0 {name=l64 lab=vdd}
T {gp low when x and en_pu, or frc_pu} 0 -60 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 800 40 0 0 {name=u1p nfin=\{f1u\}}
C {lab_pin.sym} 820 70 0 0 {name=l65 lab=bu}
C {lab_pin.sym} 820 10 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 780 40 0 0 {name=l67 lab=au}
C {lab_pin.sym} 820 40 0 0 {name=l68 lab=vdd}
T {f1u fins: taper stage} 830 15 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 800 160 0 0 {name=u1n nfin=\{f1u\}}
C {lab_pin.sym} 820 130 0 0 {name=l69 lab=bu}
C {lab_pin.sym} 820 190 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 780 160 0 0 {name=l71 lab=au}
C {lab_pin.sym} 820 160 0 0 {name=l72 lab=vss}
C {pmos_rvt.sym} 1000 40 0 0 {name=u2p nfin=\{f2u\}}
C {lab_pin.sym} 1020 70 0 0 {name=l73 lab=gp}
C {lab_pin.sym} 1020 10 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 980 40 0 0 {name=l75 lab=bu}
C {lab_pin.sym} 1020 40 0 0 {name=l76 lab=vdd}
T {f2u fins: drives pull-up switch} 1030 15 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 1000 160 0 0 {name=u2n nfin=\{f2u\}}
C {lab_pin.sym} 1020 130 0 0 {name=l77 lab=gp}
C {lab_pin.sym} 1020 190 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 980 160 0 0 {name=l79 lab=bu}
C {lab_pin.sym} 1020 160 0 0 {name=l80 lab=vss}
C {nmos_rvt.sym} 0 450 0 0 {name=dan nfin=\{fad\}}
C {lab_pin.sym} 20 420 0 0 {name=l81 lab=sd}
C {lab_pin.sym} 20 480 0 0 {name=l82 lab=vss}
C {lab_pin.sym} -20 450 0 0 {name=l83 lab=x}
C {lab_pin.sym} 20 450 0 0 {name=l84 lab=vss}
T {fad fins: scaled with leg weight} 30 425 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 200 450 0 0 {name=dbn nfin=\{fad\}}
C {lab_pin.sym} 220 420 0 0 {name=l85 lab=sd}
C {lab_pin.sym} 220 480 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 180 450 0 0 {name=l87 lab=enb}
C {lab_pin.sym} 220 450 0 0 {name=l88 lab=vss}
C {nmos_rvt.sym} 100 350 0 0 {name=dcn nfin=\{fad\}}
C {lab_pin.sym} 120 320 0 0 {name=l89 lab=ad}
C {lab_pin.sym} 120 380 0 0 {name=l90 lab=sd}
C {lab_pin.sym} 80 350 0 0 {name=l91 lab=frcb}
C {lab_pin.sym} 120 350 0 0 {name=l92 lab=vss}
C {pmos_rvt.sym} 400 350 0 0 {name=dap nfin=\{fad\}}
C {lab_pin.sym} 420 380 0 0 {name=l93 lab=tp}
C {lab_pin.sym} 420 320 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 380 350 0 0 {name=l95 lab=x}
C {lab_pin.sym} 420 350 0 0 {name=l96 lab=vdd}
C {pmos_rvt.sym} 400 450 0 0 {name=dbp nfin=\{fad\}}
C {lab_pin.sym} 420 480 0 0 {name=l97 lab=ad}
C {lab_pin.sym} 420 420 0 0 {name=l98 lab=tp}
C {lab_pin.sym} 380 450 0 0 {name=l99 lab=enb}
C {lab_pin.sym} 420 450 0 0 {name=l100 lab=vdd}
C {pmos_rvt.sym} 600 400 0 0 {name=dcp nfin=\{fad\}}
C {lab_pin.sym} 620 430 0 0 {name=l101 lab=ad}
C {lab_pin.sym} 620 370 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l103 lab=frcb}
C {lab_pin.sym} 620 400 0 0 {name=l104 lab=vdd}
T {gn high when x low and en_pd, or frc_pd} 0 290 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 800 390 0 0 {name=d1p nfin=\{f1d\}}
C {lab_pin.sym} 820 420 0 0 {name=l105 lab=bd}
C {lab_pin.sym} 820 360 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 780 390 0 0 {name=l107 lab=ad}
C {lab_pin.sym} 820 390 0 0 {name=l108 lab=vdd}
T {f1d fins: taper stage} 830 365 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 800 510 0 0 {name=d1n nfin=\{f1d\}}
C {lab_pin.sym} 820 480 0 0 {name=l109 lab=bd}
C {lab_pin.sym} 820 540 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 780 510 0 0 {name=l111 lab=ad}
C {lab_pin.sym} 820 510 0 0 {name=l112 lab=vss}
C {pmos_rvt.sym} 1000 390 0 0 {name=d2p nfin=\{f2d\}}
C {lab_pin.sym} 1020 420 0 0 {name=l113 lab=gn}
C {lab_pin.sym} 1020 360 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 980 390 0 0 {name=l115 lab=bd}
C {lab_pin.sym} 1020 390 0 0 {name=l116 lab=vdd}
T {f2d fins: drives pull-down switch} 1030 365 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 1000 510 0 0 {name=d2n nfin=\{f2d\}}
C {lab_pin.sym} 1020 480 0 0 {name=l117 lab=gn}
C {lab_pin.sym} 1020 540 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 980 510 0 0 {name=l119 lab=bd}
C {lab_pin.sym} 1020 510 0 0 {name=l120 lab=vss}
C {capa.sym} 1300 -200 0 0 {name=C1 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1300 -230 0 0 {name=l121 lab=selb}
C {lab_pin.sym} 1300 -170 0 0 {name=l122 lab=vss}
C {capa.sym} 1400 -200 0 0 {name=C2 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1400 -230 0 0 {name=l123 lab=enb}
C {lab_pin.sym} 1400 -170 0 0 {name=l124 lab=vss}
C {capa.sym} 1500 -200 0 0 {name=C3 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1500 -230 0 0 {name=l125 lab=frcb}
C {lab_pin.sym} 1500 -170 0 0 {name=l126 lab=vss}
C {capa.sym} 1600 -200 0 0 {name=C4 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1600 -230 0 0 {name=l127 lab=x}
C {lab_pin.sym} 1600 -170 0 0 {name=l128 lab=vss}
C {capa.sym} 1700 -200 0 0 {name=C5 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1700 -230 0 0 {name=l129 lab=sa}
C {lab_pin.sym} 1700 -170 0 0 {name=l130 lab=vss}
C {capa.sym} 1800 -200 0 0 {name=C6 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1800 -230 0 0 {name=l131 lab=su}
C {lab_pin.sym} 1800 -170 0 0 {name=l132 lab=vss}
C {capa.sym} 1300 0 0 0 {name=C7 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1300 -30 0 0 {name=l133 lab=au}
C {lab_pin.sym} 1300 30 0 0 {name=l134 lab=vss}
C {capa.sym} 1400 0 0 0 {name=C8 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1400 -30 0 0 {name=l135 lab=bu}
C {lab_pin.sym} 1400 30 0 0 {name=l136 lab=vss}
C {capa.sym} 1500 0 0 0 {name=C9 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1500 -30 0 0 {name=l137 lab=sd}
C {lab_pin.sym} 1500 30 0 0 {name=l138 lab=vss}
C {capa.sym} 1600 0 0 0 {name=C10 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1600 -30 0 0 {name=l139 lab=tp}
C {lab_pin.sym} 1600 30 0 0 {name=l140 lab=vss}
C {capa.sym} 1700 0 0 0 {name=C11 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1700 -30 0 0 {name=l141 lab=ad}
C {lab_pin.sym} 1700 30 0 0 {name=l142 lab=vss}
C {capa.sym} 1800 0 0 0 {name=C12 m=1 value="\{wire*cfactor\}"}
C {lab_pin.sym} 1800 -30 0 0 {name=l143 lab=bd}
C {lab_pin.sym} 1800 30 0 0 {name=l144 lab=vss}
