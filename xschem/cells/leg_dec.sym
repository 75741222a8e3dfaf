v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wire=@wire"
template="name=x1 wire=0.15f"
}
V {}
S {}
E {}
P 4 5 -140 -320 140 -320 140 340 -140 340 -140 -320 {}
L 4 -160 -300 -140 -300 {}
B 5 -162.5 -302.5 -157.5 -297.5 {name=pre0 dir=in}
T {pre0} -135 -306 0 0 0.15 0.15 {}
L 4 -160 -280 -140 -280 {}
B 5 -162.5 -282.5 -157.5 -277.5 {name=pre1 dir=in}
T {pre1} -135 -286 0 0 0.15 0.15 {}
L 4 -160 -260 -140 -260 {}
B 5 -162.5 -262.5 -157.5 -257.5 {name=pre2 dir=in}
T {pre2} -135 -266 0 0 0.15 0.15 {}
L 4 -160 -220 -140 -220 {}
B 5 -162.5 -222.5 -157.5 -217.5 {name=post0 dir=in}
T {post0} -135 -226 0 0 0.15 0.15 {}
L 4 -160 -200 -140 -200 {}
B 5 -162.5 -202.5 -157.5 -197.5 {name=post1 dir=in}
T {post1} -135 -206 0 0 0.15 0.15 {}
L 4 -160 -180 -140 -180 {}
B 5 -162.5 -182.5 -157.5 -177.5 {name=post2 dir=in}
T {post2} -135 -186 0 0 0.15 0.15 {}
L 4 -160 -160 -140 -160 {}
B 5 -162.5 -162.5 -157.5 -157.5 {name=post3 dir=in}
T {post3} -135 -166 0 0 0.15 0.15 {}
L 4 -160 -140 -140 -140 {}
B 5 -162.5 -142.5 -157.5 -137.5 {name=post4 dir=in}
T {post4} -135 -146 0 0 0.15 0.15 {}
L 4 -160 -120 -140 -120 {}
B 5 -162.5 -122.5 -157.5 -117.5 {name=post5 dir=in}
T {post5} -135 -126 0 0 0.15 0.15 {}
L 4 -160 -80 -140 -80 {}
B 5 -162.5 -82.5 -157.5 -77.5 {name=lvl0 dir=in}
T {lvl0} -135 -86 0 0 0.15 0.15 {}
L 4 -160 -60 -140 -60 {}
B 5 -162.5 -62.5 -157.5 -57.5 {name=lvl1 dir=in}
T {lvl1} -135 -66 0 0 0.15 0.15 {}
L 4 -160 -40 -140 -40 {}
B 5 -162.5 -42.5 -157.5 -37.5 {name=lvl2 dir=in}
T {lvl2} -135 -46 0 0 0.15 0.15 {}
L 4 -160 -20 -140 -20 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=lvl3 dir=in}
T {lvl3} -135 -26 0 0 0.15 0.15 {}
L 4 -160 0 -140 0 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=lvl4 dir=in}
T {lvl4} -135 -6 0 0 0.15 0.15 {}
L 4 -160 20 -140 20 {}
B 5 -162.5 17.5 -157.5 22.5 {name=lvl5 dir=in}
T {lvl5} -135 14 0 0 0.15 0.15 {}
L 4 140 -300 160 -300 {}
B 5 157.5 -302.5 162.5 -297.5 {name=pre_sel0 dir=out}
T {pre_sel0} 135 -306 0 1 0.15 0.15 {}
L 4 140 -280 160 -280 {}
B 5 157.5 -282.5 162.5 -277.5 {name=pre_sel1 dir=out}
T {pre_sel1} 135 -286 0 1 0.15 0.15 {}
L 4 140 -260 160 -260 {}
B 5 157.5 -262.5 162.5 -257.5 {name=pre_sel2 dir=out}
T {pre_sel2} 135 -266 0 1 0.15 0.15 {}
L 4 140 -230 160 -230 {}
B 5 157.5 -232.5 162.5 -227.5 {name=post_sel0 dir=out}
T {post_sel0} 135 -236 0 1 0.15 0.15 {}
L 4 140 -210 160 -210 {}
B 5 157.5 -212.5 162.5 -207.5 {name=post_sel1 dir=out}
T {post_sel1} 135 -216 0 1 0.15 0.15 {}
L 4 140 -190 160 -190 {}
B 5 157.5 -192.5 162.5 -187.5 {name=post_sel2 dir=out}
T {post_sel2} 135 -196 0 1 0.15 0.15 {}
L 4 140 -170 160 -170 {}
B 5 157.5 -172.5 162.5 -167.5 {name=post_sel3 dir=out}
T {post_sel3} 135 -176 0 1 0.15 0.15 {}
L 4 140 -150 160 -150 {}
B 5 157.5 -152.5 162.5 -147.5 {name=post_sel4 dir=out}
T {post_sel4} 135 -156 0 1 0.15 0.15 {}
L 4 140 -130 160 -130 {}
B 5 157.5 -132.5 162.5 -127.5 {name=post_sel5 dir=out}
T {post_sel5} 135 -136 0 1 0.15 0.15 {}
L 4 140 -100 160 -100 {}
B 5 157.5 -102.5 162.5 -97.5 {name=lvp_pu0 dir=out}
T {lvp_pu0} 135 -106 0 1 0.15 0.15 {}
L 4 140 -80 160 -80 {}
B 5 157.5 -82.5 162.5 -77.5 {name=lvp_pu1 dir=out}
T {lvp_pu1} 135 -86 0 1 0.15 0.15 {}
L 4 140 -60 160 -60 {}
B 5 157.5 -62.5 162.5 -57.5 {name=lvp_pu2 dir=out}
T {lvp_pu2} 135 -66 0 1 0.15 0.15 {}
L 4 140 -40 160 -40 {}
B 5 157.5 -42.5 162.5 -37.5 {name=lvp_pu3 dir=out}
T {lvp_pu3} 135 -46 0 1 0.15 0.15 {}
L 4 140 -20 160 -20 {}
B 5 157.5 -22.5 162.5 -17.5 {name=lvp_pu4 dir=out}
T {lvp_pu4} 135 -26 0 1 0.15 0.15 {}
L 4 140 10 160 10 {}
B 5 157.5 7.5 162.5 12.5 {name=lvp_pd0 dir=out}
T {lvp_pd0} 135 4 0 1 0.15 0.15 {}
L 4 140 30 160 30 {}
B 5 157.5 27.5 162.5 32.5 {name=lvp_pd1 dir=out}
T {lvp_pd1} 135 24 0 1 0.15 0.15 {}
L 4 140 50 160 50 {}
B 5 157.5 47.5 162.5 52.5 {name=lvp_pd2 dir=out}
T {lvp_pd2} 135 44 0 1 0.15 0.15 {}
L 4 140 70 160 70 {}
B 5 157.5 67.5 162.5 72.5 {name=lvp_pd3 dir=out}
T {lvp_pd3} 135 64 0 1 0.15 0.15 {}
L 4 140 90 160 90 {}
B 5 157.5 87.5 162.5 92.5 {name=lvp_pd4 dir=out}
T {lvp_pd4} 135 84 0 1 0.15 0.15 {}
L 4 140 120 160 120 {}
B 5 157.5 117.5 162.5 122.5 {name=lvn_pu0 dir=out}
T {lvn_pu0} 135 114 0 1 0.15 0.15 {}
L 4 140 140 160 140 {}
B 5 157.5 137.5 162.5 142.5 {name=lvn_pu1 dir=out}
T {lvn_pu1} 135 134 0 1 0.15 0.15 {}
L 4 140 160 160 160 {}
B 5 157.5 157.5 162.5 162.5 {name=lvn_pu2 dir=out}
T {lvn_pu2} 135 154 0 1 0.15 0.15 {}
L 4 140 180 160 180 {}
B 5 157.5 177.5 162.5 182.5 {name=lvn_pu3 dir=out}
T {lvn_pu3} 135 174 0 1 0.15 0.15 {}
L 4 140 200 160 200 {}
B 5 157.5 197.5 162.5 202.5 {name=lvn_pu4 dir=out}
T {lvn_pu4} 135 194 0 1 0.15 0.15 {}
L 4 140 230 160 230 {}
B 5 157.5 227.5 162.5 232.5 {name=lvn_pd0 dir=out}
T {lvn_pd0} 135 224 0 1 0.15 0.15 {}
L 4 140 250 160 250 {}
B 5 157.5 247.5 162.5 252.5 {name=lvn_pd1 dir=out}
T {lvn_pd1} 135 244 0 1 0.15 0.15 {}
L 4 140 270 160 270 {}
B 5 157.5 267.5 162.5 272.5 {name=lvn_pd2 dir=out}
T {lvn_pd2} 135 264 0 1 0.15 0.15 {}
L 4 140 290 160 290 {}
B 5 157.5 287.5 162.5 292.5 {name=lvn_pd3 dir=out}
T {lvn_pd3} 135 284 0 1 0.15 0.15 {}
L 4 140 310 160 310 {}
B 5 157.5 307.5 162.5 312.5 {name=lvn_pd4 dir=out}
T {lvn_pd4} 135 304 0 1 0.15 0.15 {}
L 4 0 -340 0 -320 {}
B 5 -2.5 -342.5 2.5 -337.5 {name=vdd dir=inout}
T {vdd} 5 -315 0 0 0.15 0.15 {}
L 4 0 340 0 360 {}
B 5 -2.5 357.5 2.5 362.5 {name=vss dir=inout}
T {vss} 5 325 0 0 0.15 0.15 {}
T {@symname} -40 -360 0 0 0.25 0.25 {}
T {@name} -40 370 0 0 0.2 0.2 {}
