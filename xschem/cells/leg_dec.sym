v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wire=@wire"
template="name=x1 wire=0.15f"
}
V {}
S {}
E {}
B 4 -80 -10 80 820 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=pre0 dir=in}
T {pre0} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=pre1 dir=in}
T {pre1} -75 24 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=pre2 dir=in}
T {pre2} -75 44 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=post0 dir=in}
T {post0} -75 64 0 0 0.15 0.15 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=post1 dir=in}
T {post1} -75 84 0 0 0.15 0.15 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=post2 dir=in}
T {post2} -75 104 0 0 0.15 0.15 {}
L 4 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=post3 dir=in}
T {post3} -75 124 0 0 0.15 0.15 {}
L 4 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=post4 dir=in}
T {post4} -75 144 0 0 0.15 0.15 {}
L 4 -100 170 -80 170 {}
B 5 -102.5 167.5 -97.5 172.5 {name=post5 dir=in}
T {post5} -75 164 0 0 0.15 0.15 {}
L 4 -100 190 -80 190 {}
B 5 -102.5 187.5 -97.5 192.5 {name=zqpu0 dir=in}
T {zqpu0} -75 184 0 0 0.15 0.15 {}
L 4 -100 210 -80 210 {}
B 5 -102.5 207.5 -97.5 212.5 {name=zqpu1 dir=in}
T {zqpu1} -75 204 0 0 0.15 0.15 {}
L 4 -100 230 -80 230 {}
B 5 -102.5 227.5 -97.5 232.5 {name=zqpu2 dir=in}
T {zqpu2} -75 224 0 0 0.15 0.15 {}
L 4 -100 250 -80 250 {}
B 5 -102.5 247.5 -97.5 252.5 {name=zqpu3 dir=in}
T {zqpu3} -75 244 0 0 0.15 0.15 {}
L 4 -100 270 -80 270 {}
B 5 -102.5 267.5 -97.5 272.5 {name=zqpu4 dir=in}
T {zqpu4} -75 264 0 0 0.15 0.15 {}
L 4 -100 290 -80 290 {}
B 5 -102.5 287.5 -97.5 292.5 {name=zqpu5 dir=in}
T {zqpu5} -75 284 0 0 0.15 0.15 {}
L 4 -100 310 -80 310 {}
B 5 -102.5 307.5 -97.5 312.5 {name=zqpu6 dir=in}
T {zqpu6} -75 304 0 0 0.15 0.15 {}
L 4 -100 330 -80 330 {}
B 5 -102.5 327.5 -97.5 332.5 {name=zqpd0 dir=in}
T {zqpd0} -75 324 0 0 0.15 0.15 {}
L 4 -100 350 -80 350 {}
B 5 -102.5 347.5 -97.5 352.5 {name=zqpd1 dir=in}
T {zqpd1} -75 344 0 0 0.15 0.15 {}
L 4 -100 370 -80 370 {}
B 5 -102.5 367.5 -97.5 372.5 {name=zqpd2 dir=in}
T {zqpd2} -75 364 0 0 0.15 0.15 {}
L 4 -100 390 -80 390 {}
B 5 -102.5 387.5 -97.5 392.5 {name=zqpd3 dir=in}
T {zqpd3} -75 384 0 0 0.15 0.15 {}
L 4 -100 410 -80 410 {}
B 5 -102.5 407.5 -97.5 412.5 {name=zqpd4 dir=in}
T {zqpd4} -75 404 0 0 0.15 0.15 {}
L 4 -100 430 -80 430 {}
B 5 -102.5 427.5 -97.5 432.5 {name=zqpd5 dir=in}
T {zqpd5} -75 424 0 0 0.15 0.15 {}
L 4 -100 450 -80 450 {}
B 5 -102.5 447.5 -97.5 452.5 {name=zqpd6 dir=in}
T {zqpd6} -75 444 0 0 0.15 0.15 {}
L 4 -100 470 -80 470 {}
B 5 -102.5 467.5 -97.5 472.5 {name=mode0 dir=in}
T {mode0} -75 464 0 0 0.15 0.15 {}
L 4 -100 490 -80 490 {}
B 5 -102.5 487.5 -97.5 492.5 {name=mode1 dir=in}
T {mode1} -75 484 0 0 0.15 0.15 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=pre_sel0 dir=out}
T {pre_sel0} 75 4 0 1 0.15 0.15 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=pre_sel1 dir=out}
T {pre_sel1} 75 24 0 1 0.15 0.15 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=pre_sel2 dir=out}
T {pre_sel2} 75 44 0 1 0.15 0.15 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=pre_sel0_b dir=out}
T {pre_sel0_b} 75 64 0 1 0.15 0.15 {}
L 4 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=pre_sel1_b dir=out}
T {pre_sel1_b} 75 84 0 1 0.15 0.15 {}
L 4 80 110 100 110 {}
B 5 97.5 107.5 102.5 112.5 {name=pre_sel2_b dir=out}
T {pre_sel2_b} 75 104 0 1 0.15 0.15 {}
L 4 80 130 100 130 {}
B 5 97.5 127.5 102.5 132.5 {name=post_sel0 dir=out}
T {post_sel0} 75 124 0 1 0.15 0.15 {}
L 4 80 150 100 150 {}
B 5 97.5 147.5 102.5 152.5 {name=post_sel1 dir=out}
T {post_sel1} 75 144 0 1 0.15 0.15 {}
L 4 80 170 100 170 {}
B 5 97.5 167.5 102.5 172.5 {name=post_sel2 dir=out}
T {post_sel2} 75 164 0 1 0.15 0.15 {}
L 4 80 190 100 190 {}
B 5 97.5 187.5 102.5 192.5 {name=post_sel3 dir=out}
T {post_sel3} 75 184 0 1 0.15 0.15 {}
L 4 80 210 100 210 {}
B 5 97.5 207.5 102.5 212.5 {name=post_sel4 dir=out}
T {post_sel4} 75 204 0 1 0.15 0.15 {}
L 4 80 230 100 230 {}
B 5 97.5 227.5 102.5 232.5 {name=post_sel5 dir=out}
T {post_sel5} 75 224 0 1 0.15 0.15 {}
L 4 80 250 100 250 {}
B 5 97.5 247.5 102.5 252.5 {name=post_sel0_b dir=out}
T {post_sel0_b} 75 244 0 1 0.15 0.15 {}
L 4 80 270 100 270 {}
B 5 97.5 267.5 102.5 272.5 {name=post_sel1_b dir=out}
T {post_sel1_b} 75 264 0 1 0.15 0.15 {}
L 4 80 290 100 290 {}
B 5 97.5 287.5 102.5 292.5 {name=post_sel2_b dir=out}
T {post_sel2_b} 75 284 0 1 0.15 0.15 {}
L 4 80 310 100 310 {}
B 5 97.5 307.5 102.5 312.5 {name=post_sel3_b dir=out}
T {post_sel3_b} 75 304 0 1 0.15 0.15 {}
L 4 80 330 100 330 {}
B 5 97.5 327.5 102.5 332.5 {name=post_sel4_b dir=out}
T {post_sel4_b} 75 324 0 1 0.15 0.15 {}
L 4 80 350 100 350 {}
B 5 97.5 347.5 102.5 352.5 {name=post_sel5_b dir=out}
T {post_sel5_b} 75 344 0 1 0.15 0.15 {}
L 4 80 370 100 370 {}
B 5 97.5 367.5 102.5 372.5 {name=ffe_en_pu dir=out}
T {ffe_en_pu} 75 364 0 1 0.15 0.15 {}
L 4 80 390 100 390 {}
B 5 97.5 387.5 102.5 392.5 {name=ffe_en_pd_b dir=out}
T {ffe_en_pd_b} 75 384 0 1 0.15 0.15 {}
L 4 80 410 100 410 {}
B 5 97.5 407.5 102.5 412.5 {name=big_en_pu dir=out}
T {big_en_pu} 75 404 0 1 0.15 0.15 {}
L 4 80 430 100 430 {}
B 5 97.5 427.5 102.5 432.5 {name=big_en_pd_b dir=out}
T {big_en_pd_b} 75 424 0 1 0.15 0.15 {}
L 4 80 450 100 450 {}
B 5 97.5 447.5 102.5 452.5 {name=frc_pu_b dir=out}
T {frc_pu_b} 75 444 0 1 0.15 0.15 {}
L 4 80 470 100 470 {}
B 5 97.5 467.5 102.5 472.5 {name=frc_pd dir=out}
T {frc_pd} 75 464 0 1 0.15 0.15 {}
L 4 80 490 100 490 {}
B 5 97.5 487.5 102.5 492.5 {name=zq_en_pu0 dir=out}
T {zq_en_pu0} 75 484 0 1 0.15 0.15 {}
L 4 80 510 100 510 {}
B 5 97.5 507.5 102.5 512.5 {name=zq_en_pu1 dir=out}
T {zq_en_pu1} 75 504 0 1 0.15 0.15 {}
L 4 80 530 100 530 {}
B 5 97.5 527.5 102.5 532.5 {name=zq_en_pu2 dir=out}
T {zq_en_pu2} 75 524 0 1 0.15 0.15 {}
L 4 80 550 100 550 {}
B 5 97.5 547.5 102.5 552.5 {name=zq_en_pu3 dir=out}
T {zq_en_pu3} 75 544 0 1 0.15 0.15 {}
L 4 80 570 100 570 {}
B 5 97.5 567.5 102.5 572.5 {name=zq_en_pu4 dir=out}
T {zq_en_pu4} 75 564 0 1 0.15 0.15 {}
L 4 80 590 100 590 {}
B 5 97.5 587.5 102.5 592.5 {name=zq_en_pu5 dir=out}
T {zq_en_pu5} 75 584 0 1 0.15 0.15 {}
L 4 80 610 100 610 {}
B 5 97.5 607.5 102.5 612.5 {name=zq_en_pu6 dir=out}
T {zq_en_pu6} 75 604 0 1 0.15 0.15 {}
L 4 80 630 100 630 {}
B 5 97.5 627.5 102.5 632.5 {name=zq_en_pd0_b dir=out}
T {zq_en_pd0_b} 75 624 0 1 0.15 0.15 {}
L 4 80 650 100 650 {}
B 5 97.5 647.5 102.5 652.5 {name=zq_en_pd1_b dir=out}
T {zq_en_pd1_b} 75 644 0 1 0.15 0.15 {}
L 4 80 670 100 670 {}
B 5 97.5 667.5 102.5 672.5 {name=zq_en_pd2_b dir=out}
T {zq_en_pd2_b} 75 664 0 1 0.15 0.15 {}
L 4 80 690 100 690 {}
B 5 97.5 687.5 102.5 692.5 {name=zq_en_pd3_b dir=out}
T {zq_en_pd3_b} 75 684 0 1 0.15 0.15 {}
L 4 80 710 100 710 {}
B 5 97.5 707.5 102.5 712.5 {name=zq_en_pd4_b dir=out}
T {zq_en_pd4_b} 75 704 0 1 0.15 0.15 {}
L 4 80 730 100 730 {}
B 5 97.5 727.5 102.5 732.5 {name=zq_en_pd5_b dir=out}
T {zq_en_pd5_b} 75 724 0 1 0.15 0.15 {}
L 4 80 750 100 750 {}
B 5 97.5 747.5 102.5 752.5 {name=zq_en_pd6_b dir=out}
T {zq_en_pd6_b} 75 744 0 1 0.15 0.15 {}
L 4 80 770 100 770 {}
B 5 97.5 767.5 102.5 772.5 {name=vdd dir=inout}
T {vdd} 75 764 0 1 0.15 0.15 {}
L 4 80 790 100 790 {}
B 5 97.5 787.5 102.5 792.5 {name=vss dir=inout}
T {vss} 75 784 0 1 0.15 0.15 {}
T {@symname} -60 -30 0 0 0.2 0.2 {}
T {@name} -60 825 0 0 0.2 0.2 {}
