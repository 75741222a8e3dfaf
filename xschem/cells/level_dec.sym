v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wire=@wire"
template="name=x1 wire=0.15f"
}
V {}
S {}
E {}
B 4 -80 -10 80 460 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=lvl0 dir=in}
T {lvl0} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=lvl1 dir=in}
T {lvl1} -75 24 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=lvl2 dir=in}
T {lvl2} -75 44 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=lvl3 dir=in}
T {lvl3} -75 64 0 0 0.15 0.15 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=lvl4 dir=in}
T {lvl4} -75 84 0 0 0.15 0.15 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=lvl5 dir=in}
T {lvl5} -75 104 0 0 0.15 0.15 {}
L 4 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=mode0 dir=in}
T {mode0} -75 124 0 0 0.15 0.15 {}
L 4 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=mode1 dir=in}
T {mode1} -75 144 0 0 0.15 0.15 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=lv_en_pu0_p dir=out}
T {lv_en_pu0_p} 75 4 0 1 0.15 0.15 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=lv_en_pu1_p dir=out}
T {lv_en_pu1_p} 75 24 0 1 0.15 0.15 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=lv_en_pu2_p dir=out}
T {lv_en_pu2_p} 75 44 0 1 0.15 0.15 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=lv_en_pu3_p dir=out}
T {lv_en_pu3_p} 75 64 0 1 0.15 0.15 {}
L 4 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=lv_en_pu4_p dir=out}
T {lv_en_pu4_p} 75 84 0 1 0.15 0.15 {}
L 4 80 110 100 110 {}
B 5 97.5 107.5 102.5 112.5 {name=lv_en_pd0_b_p dir=out}
T {lv_en_pd0_b_p} 75 104 0 1 0.15 0.15 {}
L 4 80 130 100 130 {}
B 5 97.5 127.5 102.5 132.5 {name=lv_en_pd1_b_p dir=out}
T {lv_en_pd1_b_p} 75 124 0 1 0.15 0.15 {}
L 4 80 150 100 150 {}
B 5 97.5 147.5 102.5 152.5 {name=lv_en_pd2_b_p dir=out}
T {lv_en_pd2_b_p} 75 144 0 1 0.15 0.15 {}
L 4 80 170 100 170 {}
B 5 97.5 167.5 102.5 172.5 {name=lv_en_pd3_b_p dir=out}
T {lv_en_pd3_b_p} 75 164 0 1 0.15 0.15 {}
L 4 80 190 100 190 {}
B 5 97.5 187.5 102.5 192.5 {name=lv_en_pd4_b_p dir=out}
T {lv_en_pd4_b_p} 75 184 0 1 0.15 0.15 {}
L 4 80 210 100 210 {}
B 5 97.5 207.5 102.5 212.5 {name=lv_en_pu0_n dir=out}
T {lv_en_pu0_n} 75 204 0 1 0.15 0.15 {}
L 4 80 230 100 230 {}
B 5 97.5 227.5 102.5 232.5 {name=lv_en_pu1_n dir=out}
T {lv_en_pu1_n} 75 224 0 1 0.15 0.15 {}
L 4 80 250 100 250 {}
B 5 97.5 247.5 102.5 252.5 {name=lv_en_pu2_n dir=out}
T {lv_en_pu2_n} 75 244 0 1 0.15 0.15 {}
L 4 80 270 100 270 {}
B 5 97.5 267.5 102.5 272.5 {name=lv_en_pu3_n dir=out}
T {lv_en_pu3_n} 75 264 0 1 0.15 0.15 {}
L 4 80 290 100 290 {}
B 5 97.5 287.5 102.5 292.5 {name=lv_en_pu4_n dir=out}
T {lv_en_pu4_n} 75 284 0 1 0.15 0.15 {}
L 4 80 310 100 310 {}
B 5 97.5 307.5 102.5 312.5 {name=lv_en_pd0_b_n dir=out}
T {lv_en_pd0_b_n} 75 304 0 1 0.15 0.15 {}
L 4 80 330 100 330 {}
B 5 97.5 327.5 102.5 332.5 {name=lv_en_pd1_b_n dir=out}
T {lv_en_pd1_b_n} 75 324 0 1 0.15 0.15 {}
L 4 80 350 100 350 {}
B 5 97.5 347.5 102.5 352.5 {name=lv_en_pd2_b_n dir=out}
T {lv_en_pd2_b_n} 75 344 0 1 0.15 0.15 {}
L 4 80 370 100 370 {}
B 5 97.5 367.5 102.5 372.5 {name=lv_en_pd3_b_n dir=out}
T {lv_en_pd3_b_n} 75 364 0 1 0.15 0.15 {}
L 4 80 390 100 390 {}
B 5 97.5 387.5 102.5 392.5 {name=lv_en_pd4_b_n dir=out}
T {lv_en_pd4_b_n} 75 384 0 1 0.15 0.15 {}
L 4 80 410 100 410 {}
B 5 97.5 407.5 102.5 412.5 {name=vdd dir=inout}
T {vdd} 75 404 0 1 0.15 0.15 {}
L 4 80 430 100 430 {}
B 5 97.5 427.5 102.5 432.5 {name=vss dir=inout}
T {vss} 75 424 0 1 0.15 0.15 {}
T {@symname} -60 -30 0 0 0.2 0.2 {}
T {@name} -60 465 0 0 0.2 0.2 {}
