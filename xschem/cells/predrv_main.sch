v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=main}
C {ipin.sym} -400 40 0 0 {name=p2 lab=en_pu}
C {ipin.sym} -400 80 0 0 {name=p3 lab=frc}
C {ipin.sym} -400 120 0 0 {name=p4 lab=en_pd_b}
C {ipin.sym} -400 160 0 0 {name=p5 lab=frc_b}
C {opin.sym} -400 200 0 0 {name=p6 lab=gp}
C {opin.sym} -400 240 0 0 {name=p7 lab=gn}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
T {Drawn by xschem/cellgen.py: edit the script and run it again} 0 -200 0 0 0.25 0.25 {}
T {Input: x_b = not main, held high by frc} 0 20 0 0 0.35 0.35 {}
T {predrv's selected tri-state inverter: main sees the same 3 fins a unit, and x_b the same stack, so that these legs switch with the pre and post legs. frc_b takes the place of the tied select, so that x stays low in the forced modes. Without that the data edges kicked a disabled trim switch gate by up to 0.2 V through the 12 fins of x that sit on it. The 1-fin pull-up acts only in a static mode} 0 60 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 0 120 0 0 {name=mp nfin=\{3*w\}}
C {lab_pin.sym} -20 120 0 0 {name=l1 lab=main}
C {lab_pin.sym} 20 90 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 150 0 1 {name=l3 lab=main_t}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=vdd}
C {pmos_rvt.sym} 220 120 0 0 {name=msp nfin=\{3*w\}}
C {lab_pin.sym} 200 120 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 240 90 0 1 {name=l6 lab=main_t}
C {lab_pin.sym} 240 150 0 1 {name=l7 lab=x_b}
C {lab_pin.sym} 240 120 0 1 {name=l8 lab=vdd}
C {nmos_rvt.sym} 440 120 0 0 {name=msn nfin=\{3*w\}}
C {lab_pin.sym} 420 120 0 0 {name=l9 lab=frc_b}
C {lab_pin.sym} 460 90 0 1 {name=l10 lab=x_b}
C {lab_pin.sym} 460 150 0 1 {name=l11 lab=main_s}
C {lab_pin.sym} 460 120 0 1 {name=l12 lab=vss}
C {nmos_rvt.sym} 660 120 0 0 {name=mn nfin=\{3*w\}}
C {lab_pin.sym} 640 120 0 0 {name=l13 lab=main}
C {lab_pin.sym} 680 90 0 1 {name=l14 lab=main_s}
C {lab_pin.sym} 680 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 680 120 0 1 {name=l16 lab=vss}
C {pmos_rvt.sym} 880 120 0 0 {name=mfp nfin=\{1*w\}}
C {lab_pin.sym} 860 120 0 0 {name=l17 lab=frc_b}
C {lab_pin.sym} 900 90 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 900 150 0 1 {name=l19 lab=x_b}
C {lab_pin.sym} 900 120 0 1 {name=l20 lab=vdd}
T {x_b dummy load} 0 340 0 0 0.35 0.35 {}
T {1 fin a unit, source and drain on vss. It stands in for the unselected tri-state inverter and for the select nets' kickback, and tracks them over the corners, where a capacitor would not. With 2 fins, beside the hold device and the kickback of frc_b, these legs fell 2 ps behind the pre legs at ss_105} 0 380 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 0 440 0 0 {name=xbd nfin=\{1*w\}}
C {lab_pin.sym} -20 440 0 0 {name=l21 lab=x_b}
C {lab_pin.sym} 20 410 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 20 470 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l24 lab=vss}
T {Data buffer: x = not x_b} 0 660 0 0 0.35 0.35 {}
T {6 fins a unit into the 22 fins of the switch drivers. Below 6 the lighter x_b let the pre legs, whose cursor net has the sharper edges, run 0.5 ps further ahead of main at ss_105} 0 700 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 0 760 0 0 {name=bp nfin=\{6*w\}}
C {lab_pin.sym} -20 760 0 0 {name=l25 lab=x_b}
C {lab_pin.sym} 20 730 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 20 790 0 1 {name=l27 lab=x}
C {lab_pin.sym} 20 760 0 1 {name=l28 lab=vdd}
C {nmos_rvt.sym} 220 760 0 0 {name=bn nfin=\{6*w\}}
C {lab_pin.sym} 200 760 0 0 {name=l29 lab=x_b}
C {lab_pin.sym} 240 730 0 1 {name=l30 lab=x}
C {lab_pin.sym} 240 790 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 240 760 0 1 {name=l32 lab=vss}
T {Switch drivers: gp = not ((x or frc) and en_pu), gn = not (x and frc_b or en_pd_b)} 0 980 0 0 0.35 0.35 {}
T {into 8 (gp) or 7 (gn) switch fins a unit. Every edge of both gates goes through a stack of two, and the fins set gp against gn. The turn-offs start with the channel on and more Miller charge, so gp turns on through 4 fins and off through 8, gn on through 5 and off through 5 over a 4-fin force device. At 5 fins there gn fell 0.4 ps late at ff_m40 and 0.45 ps early at ss_105, at 4 within 0.3 ps of gp at both. Devices that act only in a static mode are 1 fin; a disabled half stays off in every mode} 0 1020 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 0 1080 0 0 {name=pxn nfin=\{4*w\}}
C {lab_pin.sym} -20 1080 0 0 {name=l33 lab=x}
C {lab_pin.sym} 20 1050 0 1 {name=l34 lab=gp}
C {lab_pin.sym} 20 1110 0 1 {name=l35 lab=gp_s}
C {lab_pin.sym} 20 1080 0 1 {name=l36 lab=vss}
C {nmos_rvt.sym} 220 1080 0 0 {name=pfn nfin=\{1*w\}}
C {lab_pin.sym} 200 1080 0 0 {name=l37 lab=frc}
C {lab_pin.sym} 240 1050 0 1 {name=l38 lab=gp}
C {lab_pin.sym} 240 1110 0 1 {name=l39 lab=gp_s}
C {lab_pin.sym} 240 1080 0 1 {name=l40 lab=vss}
C {nmos_rvt.sym} 440 1080 0 0 {name=pen nfin=\{4*w\}}
C {lab_pin.sym} 420 1080 0 0 {name=l41 lab=en_pu}
C {lab_pin.sym} 460 1050 0 1 {name=l42 lab=gp_s}
C {lab_pin.sym} 460 1110 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 460 1080 0 1 {name=l44 lab=vss}
C {pmos_rvt.sym} 660 1080 0 0 {name=pxp nfin=\{8*w\}}
C {lab_pin.sym} 640 1080 0 0 {name=l45 lab=x}
C {lab_pin.sym} 680 1050 0 1 {name=l46 lab=gp_t}
C {lab_pin.sym} 680 1110 0 1 {name=l47 lab=gp}
C {lab_pin.sym} 680 1080 0 1 {name=l48 lab=vdd}
C {pmos_rvt.sym} 880 1080 0 0 {name=pfp nfin=\{8*w\}}
C {lab_pin.sym} 860 1080 0 0 {name=l49 lab=frc}
C {lab_pin.sym} 900 1050 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 900 1110 0 1 {name=l51 lab=gp_t}
C {lab_pin.sym} 900 1080 0 1 {name=l52 lab=vdd}
C {pmos_rvt.sym} 1100 1080 0 0 {name=pep nfin=\{1*w\}}
C {lab_pin.sym} 1080 1080 0 0 {name=l53 lab=en_pu}
C {lab_pin.sym} 1120 1050 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1120 1110 0 1 {name=l55 lab=gp}
C {lab_pin.sym} 1120 1080 0 1 {name=l56 lab=vdd}
C {pmos_rvt.sym} 1320 1080 0 0 {name=nxp nfin=\{5*w\}}
C {lab_pin.sym} 1300 1080 0 0 {name=l57 lab=x}
C {lab_pin.sym} 1340 1050 0 1 {name=l58 lab=gn_t}
C {lab_pin.sym} 1340 1110 0 1 {name=l59 lab=gn}
C {lab_pin.sym} 1340 1080 0 1 {name=l60 lab=vdd}
C {pmos_rvt.sym} 1540 1080 0 0 {name=nfp nfin=\{1*w\}}
C {lab_pin.sym} 1520 1080 0 0 {name=l61 lab=frc_b}
C {lab_pin.sym} 1560 1050 0 1 {name=l62 lab=gn_t}
C {lab_pin.sym} 1560 1110 0 1 {name=l63 lab=gn}
C {lab_pin.sym} 1560 1080 0 1 {name=l64 lab=vdd}
C {pmos_rvt.sym} 0 1280 0 0 {name=nep nfin=\{5*w\}}
C {lab_pin.sym} -20 1280 0 0 {name=l65 lab=en_pd_b}
C {lab_pin.sym} 20 1250 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 20 1310 0 1 {name=l67 lab=gn_t}
C {lab_pin.sym} 20 1280 0 1 {name=l68 lab=vdd}
C {nmos_rvt.sym} 220 1280 0 0 {name=nxn nfin=\{5*w\}}
C {lab_pin.sym} 200 1280 0 0 {name=l69 lab=x}
C {lab_pin.sym} 240 1250 0 1 {name=l70 lab=gn}
C {lab_pin.sym} 240 1310 0 1 {name=l71 lab=gn_s}
C {lab_pin.sym} 240 1280 0 1 {name=l72 lab=vss}
C {nmos_rvt.sym} 440 1280 0 0 {name=nfn nfin=\{4*w\}}
C {lab_pin.sym} 420 1280 0 0 {name=l73 lab=frc_b}
C {lab_pin.sym} 460 1250 0 1 {name=l74 lab=gn_s}
C {lab_pin.sym} 460 1310 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 460 1280 0 1 {name=l76 lab=vss}
C {nmos_rvt.sym} 660 1280 0 0 {name=nen nfin=\{1*w\}}
C {lab_pin.sym} 640 1280 0 0 {name=l77 lab=en_pd_b}
C {lab_pin.sym} 680 1250 0 1 {name=l78 lab=gn}
C {lab_pin.sym} 680 1310 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 680 1280 0 1 {name=l80 lab=vss}
T {Wire loads, w unit slices side by side} 0 1500 0 0 0.35 0.35 {}
T {main carries the slice's share of the cursor routing; gp and gn the route to the switches} 0 1540 0 0 0.2 0.2 {}
C {capa.sym} 20 1600 0 0 {name=C1 m=1 value="\{wire*w*cfactor\}"}
C {lab_pin.sym} 20 1570 0 1 {name=l81 lab=main}
C {lab_pin.sym} 20 1630 0 1 {name=l82 lab=vss}
C {capa.sym} 240 1600 0 0 {name=C2 m=1 value="\{wire*w*cfactor\}"}
C {lab_pin.sym} 240 1570 0 1 {name=l83 lab=main_t}
C {lab_pin.sym} 240 1630 0 1 {name=l84 lab=vss}
C {capa.sym} 460 1600 0 0 {name=C3 m=1 value="\{wire*w*cfactor\}"}
C {lab_pin.sym} 460 1570 0 1 {name=l85 lab=main_s}
C {lab_pin.sym} 460 1630 0 1 {name=l86 lab=vss}
C {capa.sym} 680 1600 0 0 {name=C4 m=1 value="\{wire*w*cfactor\}"}
C {lab_pin.sym} 680 1570 0 1 {name=l87 lab=x_b}
C {lab_pin.sym} 680 1630 0 1 {name=l88 lab=vss}
C {capa.sym} 900 1600 0 0 {name=C5 m=1 value="\{wire*w*cfactor\}"}
C {lab_pin.sym} 900 1570 0 1 {name=l89 lab=x}
C {lab_pin.sym} 900 1630 0 1 {name=l90 lab=vss}
C {capa.sym} 1120 1600 0 0 {name=C6 m=1 value="\{wire*w*cfactor\}"}
C {lab_pin.sym} 1120 1570 0 1 {name=l91 lab=gp_s}
C {lab_pin.sym} 1120 1630 0 1 {name=l92 lab=vss}
C {capa.sym} 1340 1600 0 0 {name=C7 m=1 value="\{wire*w*cfactor\}"}
C {lab_pin.sym} 1340 1570 0 1 {name=l93 lab=gp_t}
C {lab_pin.sym} 1340 1630 0 1 {name=l94 lab=vss}
C {capa.sym} 1560 1600 0 0 {name=C8 m=1 value="\{wire*w*cfactor\}"}
C {lab_pin.sym} 1560 1570 0 1 {name=l95 lab=gn_s}
C {lab_pin.sym} 1560 1630 0 1 {name=l96 lab=vss}
C {capa.sym} 20 1800 0 0 {name=C9 m=1 value="\{wire*w*cfactor\}"}
C {lab_pin.sym} 20 1770 0 1 {name=l97 lab=gn_t}
C {lab_pin.sym} 20 1830 0 1 {name=l98 lab=vss}
C {capa.sym} 240 1800 0 0 {name=C10 m=1 value="\{wire*w*cfactor\}"}
C {lab_pin.sym} 240 1770 0 1 {name=l99 lab=gp}
C {lab_pin.sym} 240 1830 0 1 {name=l100 lab=vss}
C {capa.sym} 460 1800 0 0 {name=C11 m=1 value="\{wire*w*cfactor\}"}
C {lab_pin.sym} 460 1770 0 1 {name=l101 lab=gn}
C {lab_pin.sym} 460 1830 0 1 {name=l102 lab=vss}
T {frc is asserted in every mode but data, and frc_b is its complement} 0 2040 0 0 0.2 0.2 {}
