* tx_driver: segmented SST driver, both sides

.subckt tx_driver main_p pre_p post_p main_n pre_n post_n pre0 pre1 pre2 post0 post1 post2 post3 post4 post5 zqpu0 zqpu1 zqpu2 zqpu3 zqpu4 zqpu5 zqpu6 zqpd0 zqpd1 zqpd2 zqpd3 zqpd4 zqpd5 zqpd6 lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 mode0 mode1 txp txn vdd vss wdrv=0.15f
* Unit leg resistors, set so that the zq codes of ff_m40 and ss_105 sit equally
* far from the ends of their range.
.param ru=3520 rd=3810

* code decode
xdec pre0 pre1 pre2 post0 post1 post2 post3 post4 post5 lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 pre_sel0 pre_sel1 pre_sel2 post_sel0 post_sel1 post_sel2 post_sel3 post_sel4 post_sel5 lvp_pu0 lvp_pu1 lvp_pu2 lvp_pu3 lvp_pu4 lvp_pd0 lvp_pd1 lvp_pd2 lvp_pd3 lvp_pd4 lvn_pu0 lvn_pu1 lvn_pu2 lvn_pu3 lvn_pu4 lvn_pd0 lvn_pd1 lvn_pd2 lvn_pd3 lvn_pd4 vdd vss leg_dec

* side txp

* main
xpd_main_p main_p vss vss vdd vdd vss vss gp_main_p gn_main_p vdd vss predrv wire={wdrv} fs=10 fau=10 f1u=10 f2u=20 fad=10 f1d=10 f2d=20
xsw_main_p gp_main_p gn_main_p txp vdd vss sst_leg nfp=80 nfn=70 rpu={ru/10} rpd={rd/10}
cg_main_p gp_main_p vss {wdrv*cfactor}
cn_main_p gn_main_p vss {wdrv*cfactor}

* pre-cursor
xpd_pre0_p main_p pre_n pre_sel0 vdd vdd vss vss gp_pre0_p gn_pre0_p vdd vss predrv wire={wdrv} fs=1 fau=1 f1u=1 f2u=2 fad=1 f1d=1 f2d=2
xsw_pre0_p gp_pre0_p gn_pre0_p txp vdd vss sst_leg nfp=8 nfn=7 rpu={ru/1} rpd={rd/1}
cg_pre0_p gp_pre0_p vss {wdrv*cfactor}
cn_pre0_p gn_pre0_p vss {wdrv*cfactor}
xpd_pre1_p main_p pre_n pre_sel1 vdd vdd vss vss gp_pre1_p gn_pre1_p vdd vss predrv wire={wdrv} fs=2 fau=2 f1u=2 f2u=4 fad=2 f1d=2 f2d=4
xsw_pre1_p gp_pre1_p gn_pre1_p txp vdd vss sst_leg nfp=16 nfn=14 rpu={ru/2} rpd={rd/2}
cg_pre1_p gp_pre1_p vss {wdrv*cfactor}
cn_pre1_p gn_pre1_p vss {wdrv*cfactor}
xpd_pre2_p main_p pre_n pre_sel2 vdd vdd vss vss gp_pre2_p gn_pre2_p vdd vss predrv wire={wdrv} fs=4 fau=4 f1u=4 f2u=8 fad=4 f1d=4 f2d=8
xsw_pre2_p gp_pre2_p gn_pre2_p txp vdd vss sst_leg nfp=32 nfn=28 rpu={ru/4} rpd={rd/4}
cg_pre2_p gp_pre2_p vss {wdrv*cfactor}
cn_pre2_p gn_pre2_p vss {wdrv*cfactor}

* post-cursor
xpd_post0_p main_p post_n post_sel0 vdd vdd vss vss gp_post0_p gn_post0_p vdd vss predrv wire={wdrv} fs=1 fau=1 f1u=1 f2u=2 fad=1 f1d=1 f2d=2
xsw_post0_p gp_post0_p gn_post0_p txp vdd vss sst_leg nfp=8 nfn=7 rpu={ru/1} rpd={rd/1}
cg_post0_p gp_post0_p vss {wdrv*cfactor}
cn_post0_p gn_post0_p vss {wdrv*cfactor}
xpd_post1_p main_p post_n post_sel1 vdd vdd vss vss gp_post1_p gn_post1_p vdd vss predrv wire={wdrv} fs=2 fau=2 f1u=2 f2u=4 fad=2 f1d=2 f2d=4
xsw_post1_p gp_post1_p gn_post1_p txp vdd vss sst_leg nfp=16 nfn=14 rpu={ru/2} rpd={rd/2}
cg_post1_p gp_post1_p vss {wdrv*cfactor}
cn_post1_p gn_post1_p vss {wdrv*cfactor}
xpd_post2_p main_p post_n post_sel2 vdd vdd vss vss gp_post2_p gn_post2_p vdd vss predrv wire={wdrv} fs=4 fau=4 f1u=4 f2u=8 fad=4 f1d=4 f2d=8
xsw_post2_p gp_post2_p gn_post2_p txp vdd vss sst_leg nfp=32 nfn=28 rpu={ru/4} rpd={rd/4}
cg_post2_p gp_post2_p vss {wdrv*cfactor}
cn_post2_p gn_post2_p vss {wdrv*cfactor}
xpd_post3_p main_p post_n post_sel3 vdd vdd vss vss gp_post3_p gn_post3_p vdd vss predrv wire={wdrv} fs=8 fau=8 f1u=8 f2u=16 fad=8 f1d=8 f2d=16
xsw_post3_p gp_post3_p gn_post3_p txp vdd vss sst_leg nfp=64 nfn=56 rpu={ru/8} rpd={rd/8}
cg_post3_p gp_post3_p vss {wdrv*cfactor}
cn_post3_p gn_post3_p vss {wdrv*cfactor}
xpd_post4_p main_p post_n post_sel4 vdd vdd vss vss gp_post4_p gn_post4_p vdd vss predrv wire={wdrv} fs=16 fau=16 f1u=16 f2u=32 fad=16 f1d=16 f2d=32
xsw_post4_p gp_post4_p gn_post4_p txp vdd vss sst_leg nfp=128 nfn=112 rpu={ru/16} rpd={rd/16}
cg_post4_p gp_post4_p vss {wdrv*cfactor}
cn_post4_p gn_post4_p vss {wdrv*cfactor}
xpd_post5_p main_p post_n post_sel5 vdd vdd vss vss gp_post5_p gn_post5_p vdd vss predrv wire={wdrv} fs=16 fau=16 f1u=16 f2u=32 fad=16 f1d=16 f2d=32
xsw_post5_p gp_post5_p gn_post5_p txp vdd vss sst_leg nfp=128 nfn=112 rpu={ru/16} rpd={rd/16}
cg_post5_p gp_post5_p vss {wdrv*cfactor}
cn_post5_p gn_post5_p vss {wdrv*cfactor}

* pull-up trim
xpd_zpu0_p main_p vss vss zqpu0 vss vss vss gp_zpu0_p gn_zpu0_p vdd vss predrv wire={wdrv} fs=1 fau=1 f1u=1 f2u=2 fad=1 f1d=1 f2d=2
xsw_zpu0_p gp_zpu0_p gn_zpu0_p txp vdd vss sst_leg nfp=4 nfn=1 rpu={ru/0.5} rpd={rd/0.5}
cg_zpu0_p gp_zpu0_p vss {wdrv*cfactor}
cn_zpu0_p gn_zpu0_p vss {wdrv*cfactor}
xpd_zpu1_p main_p vss vss zqpu1 vss vss vss gp_zpu1_p gn_zpu1_p vdd vss predrv wire={wdrv} fs=1 fau=1 f1u=1 f2u=2 fad=1 f1d=1 f2d=2
xsw_zpu1_p gp_zpu1_p gn_zpu1_p txp vdd vss sst_leg nfp=8 nfn=1 rpu={ru/1} rpd={rd/1}
cg_zpu1_p gp_zpu1_p vss {wdrv*cfactor}
cn_zpu1_p gn_zpu1_p vss {wdrv*cfactor}
xpd_zpu2_p main_p vss vss zqpu2 vss vss vss gp_zpu2_p gn_zpu2_p vdd vss predrv wire={wdrv} fs=2 fau=2 f1u=2 f2u=4 fad=1 f1d=1 f2d=2
xsw_zpu2_p gp_zpu2_p gn_zpu2_p txp vdd vss sst_leg nfp=16 nfn=1 rpu={ru/2} rpd={rd/2}
cg_zpu2_p gp_zpu2_p vss {wdrv*cfactor}
cn_zpu2_p gn_zpu2_p vss {wdrv*cfactor}
xpd_zpu3_p main_p vss vss zqpu3 vss vss vss gp_zpu3_p gn_zpu3_p vdd vss predrv wire={wdrv} fs=4 fau=4 f1u=4 f2u=8 fad=1 f1d=1 f2d=2
xsw_zpu3_p gp_zpu3_p gn_zpu3_p txp vdd vss sst_leg nfp=32 nfn=1 rpu={ru/4} rpd={rd/4}
cg_zpu3_p gp_zpu3_p vss {wdrv*cfactor}
cn_zpu3_p gn_zpu3_p vss {wdrv*cfactor}
xpd_zpu4_p main_p vss vss zqpu4 vss vss vss gp_zpu4_p gn_zpu4_p vdd vss predrv wire={wdrv} fs=8 fau=8 f1u=8 f2u=16 fad=1 f1d=1 f2d=2
xsw_zpu4_p gp_zpu4_p gn_zpu4_p txp vdd vss sst_leg nfp=64 nfn=1 rpu={ru/8} rpd={rd/8}
cg_zpu4_p gp_zpu4_p vss {wdrv*cfactor}
cn_zpu4_p gn_zpu4_p vss {wdrv*cfactor}
xpd_zpu5_p main_p vss vss zqpu5 vss vss vss gp_zpu5_p gn_zpu5_p vdd vss predrv wire={wdrv} fs=16 fau=16 f1u=16 f2u=32 fad=1 f1d=1 f2d=2
xsw_zpu5_p gp_zpu5_p gn_zpu5_p txp vdd vss sst_leg nfp=128 nfn=1 rpu={ru/16} rpd={rd/16}
cg_zpu5_p gp_zpu5_p vss {wdrv*cfactor}
cn_zpu5_p gn_zpu5_p vss {wdrv*cfactor}
xpd_zpu6_p main_p vss vss zqpu6 vss vss vss gp_zpu6_p gn_zpu6_p vdd vss predrv wire={wdrv} fs=32 fau=32 f1u=32 f2u=64 fad=1 f1d=1 f2d=2
xsw_zpu6_p gp_zpu6_p gn_zpu6_p txp vdd vss sst_leg nfp=256 nfn=1 rpu={ru/32} rpd={rd/32}
cg_zpu6_p gp_zpu6_p vss {wdrv*cfactor}
cn_zpu6_p gn_zpu6_p vss {wdrv*cfactor}

* pull-down trim
xpd_zpd0_p main_p vss vss vss zqpd0 vss vss gp_zpd0_p gn_zpd0_p vdd vss predrv wire={wdrv} fs=1 fau=1 f1u=1 f2u=2 fad=1 f1d=1 f2d=2
xsw_zpd0_p gp_zpd0_p gn_zpd0_p txp vdd vss sst_leg nfp=1 nfn=4 rpu={ru/0.5} rpd={rd/0.5}
cg_zpd0_p gp_zpd0_p vss {wdrv*cfactor}
cn_zpd0_p gn_zpd0_p vss {wdrv*cfactor}
xpd_zpd1_p main_p vss vss vss zqpd1 vss vss gp_zpd1_p gn_zpd1_p vdd vss predrv wire={wdrv} fs=1 fau=1 f1u=1 f2u=2 fad=1 f1d=1 f2d=2
xsw_zpd1_p gp_zpd1_p gn_zpd1_p txp vdd vss sst_leg nfp=1 nfn=7 rpu={ru/1} rpd={rd/1}
cg_zpd1_p gp_zpd1_p vss {wdrv*cfactor}
cn_zpd1_p gn_zpd1_p vss {wdrv*cfactor}
xpd_zpd2_p main_p vss vss vss zqpd2 vss vss gp_zpd2_p gn_zpd2_p vdd vss predrv wire={wdrv} fs=2 fau=1 f1u=1 f2u=2 fad=2 f1d=2 f2d=4
xsw_zpd2_p gp_zpd2_p gn_zpd2_p txp vdd vss sst_leg nfp=1 nfn=14 rpu={ru/2} rpd={rd/2}
cg_zpd2_p gp_zpd2_p vss {wdrv*cfactor}
cn_zpd2_p gn_zpd2_p vss {wdrv*cfactor}
xpd_zpd3_p main_p vss vss vss zqpd3 vss vss gp_zpd3_p gn_zpd3_p vdd vss predrv wire={wdrv} fs=4 fau=1 f1u=1 f2u=2 fad=4 f1d=4 f2d=8
xsw_zpd3_p gp_zpd3_p gn_zpd3_p txp vdd vss sst_leg nfp=1 nfn=28 rpu={ru/4} rpd={rd/4}
cg_zpd3_p gp_zpd3_p vss {wdrv*cfactor}
cn_zpd3_p gn_zpd3_p vss {wdrv*cfactor}
xpd_zpd4_p main_p vss vss vss zqpd4 vss vss gp_zpd4_p gn_zpd4_p vdd vss predrv wire={wdrv} fs=8 fau=1 f1u=1 f2u=2 fad=8 f1d=8 f2d=16
xsw_zpd4_p gp_zpd4_p gn_zpd4_p txp vdd vss sst_leg nfp=1 nfn=56 rpu={ru/8} rpd={rd/8}
cg_zpd4_p gp_zpd4_p vss {wdrv*cfactor}
cn_zpd4_p gn_zpd4_p vss {wdrv*cfactor}
xpd_zpd5_p main_p vss vss vss zqpd5 vss vss gp_zpd5_p gn_zpd5_p vdd vss predrv wire={wdrv} fs=16 fau=1 f1u=1 f2u=2 fad=16 f1d=16 f2d=32
xsw_zpd5_p gp_zpd5_p gn_zpd5_p txp vdd vss sst_leg nfp=1 nfn=112 rpu={ru/16} rpd={rd/16}
cg_zpd5_p gp_zpd5_p vss {wdrv*cfactor}
cn_zpd5_p gn_zpd5_p vss {wdrv*cfactor}
xpd_zpd6_p main_p vss vss vss zqpd6 vss vss gp_zpd6_p gn_zpd6_p vdd vss predrv wire={wdrv} fs=32 fau=1 f1u=1 f2u=2 fad=32 f1d=32 f2d=64
xsw_zpd6_p gp_zpd6_p gn_zpd6_p txp vdd vss sst_leg nfp=1 nfn=224 rpu={ru/32} rpd={rd/32}
cg_zpd6_p gp_zpd6_p vss {wdrv*cfactor}
cn_zpd6_p gn_zpd6_p vss {wdrv*cfactor}

* level trim
xpd_lvl0_p main_p vss vss lvp_pu0 lvp_pd0 vss vss gp_lvl0_p gn_lvl0_p vdd vss predrv wire={wdrv} fs=1 fau=1 f1u=1 f2u=2 fad=1 f1d=1 f2d=2
xsw_lvl0_p gp_lvl0_p gn_lvl0_p txp vdd vss sst_leg nfp=1 nfn=1 rpu={ru/0.125} rpd={rd/0.125}
cg_lvl0_p gp_lvl0_p vss {wdrv*cfactor}
cn_lvl0_p gn_lvl0_p vss {wdrv*cfactor}
xpd_lvl1_p main_p vss vss lvp_pu1 lvp_pd1 vss vss gp_lvl1_p gn_lvl1_p vdd vss predrv wire={wdrv} fs=1 fau=1 f1u=1 f2u=2 fad=1 f1d=1 f2d=2
xsw_lvl1_p gp_lvl1_p gn_lvl1_p txp vdd vss sst_leg nfp=2 nfn=2 rpu={ru/0.25} rpd={rd/0.25}
cg_lvl1_p gp_lvl1_p vss {wdrv*cfactor}
cn_lvl1_p gn_lvl1_p vss {wdrv*cfactor}
xpd_lvl2_p main_p vss vss lvp_pu2 lvp_pd2 vss vss gp_lvl2_p gn_lvl2_p vdd vss predrv wire={wdrv} fs=1 fau=1 f1u=1 f2u=2 fad=1 f1d=1 f2d=2
xsw_lvl2_p gp_lvl2_p gn_lvl2_p txp vdd vss sst_leg nfp=4 nfn=4 rpu={ru/0.5} rpd={rd/0.5}
cg_lvl2_p gp_lvl2_p vss {wdrv*cfactor}
cn_lvl2_p gn_lvl2_p vss {wdrv*cfactor}
xpd_lvl3_p main_p vss vss lvp_pu3 lvp_pd3 vss vss gp_lvl3_p gn_lvl3_p vdd vss predrv wire={wdrv} fs=1 fau=1 f1u=1 f2u=2 fad=1 f1d=1 f2d=2
xsw_lvl3_p gp_lvl3_p gn_lvl3_p txp vdd vss sst_leg nfp=8 nfn=7 rpu={ru/1} rpd={rd/1}
cg_lvl3_p gp_lvl3_p vss {wdrv*cfactor}
cn_lvl3_p gn_lvl3_p vss {wdrv*cfactor}
xpd_lvl4_p main_p vss vss lvp_pu4 lvp_pd4 vss vss gp_lvl4_p gn_lvl4_p vdd vss predrv wire={wdrv} fs=2 fau=2 f1u=2 f2u=4 fad=2 f1d=2 f2d=4
xsw_lvl4_p gp_lvl4_p gn_lvl4_p txp vdd vss sst_leg nfp=16 nfn=14 rpu={ru/2} rpd={rd/2}
cg_lvl4_p gp_lvl4_p vss {wdrv*cfactor}
cn_lvl4_p gn_lvl4_p vss {wdrv*cfactor}

* side txn

* main
xpd_main_n main_n vss vss vdd vdd vss vss gp_main_n gn_main_n vdd vss predrv wire={wdrv} fs=10 fau=10 f1u=10 f2u=20 fad=10 f1d=10 f2d=20
xsw_main_n gp_main_n gn_main_n txn vdd vss sst_leg nfp=80 nfn=70 rpu={ru/10} rpd={rd/10}
cg_main_n gp_main_n vss {wdrv*cfactor}
cn_main_n gn_main_n vss {wdrv*cfactor}

* pre-cursor
xpd_pre0_n main_n pre_p pre_sel0 vdd vdd vss vss gp_pre0_n gn_pre0_n vdd vss predrv wire={wdrv} fs=1 fau=1 f1u=1 f2u=2 fad=1 f1d=1 f2d=2
xsw_pre0_n gp_pre0_n gn_pre0_n txn vdd vss sst_leg nfp=8 nfn=7 rpu={ru/1} rpd={rd/1}
cg_pre0_n gp_pre0_n vss {wdrv*cfactor}
cn_pre0_n gn_pre0_n vss {wdrv*cfactor}
xpd_pre1_n main_n pre_p pre_sel1 vdd vdd vss vss gp_pre1_n gn_pre1_n vdd vss predrv wire={wdrv} fs=2 fau=2 f1u=2 f2u=4 fad=2 f1d=2 f2d=4
xsw_pre1_n gp_pre1_n gn_pre1_n txn vdd vss sst_leg nfp=16 nfn=14 rpu={ru/2} rpd={rd/2}
cg_pre1_n gp_pre1_n vss {wdrv*cfactor}
cn_pre1_n gn_pre1_n vss {wdrv*cfactor}
xpd_pre2_n main_n pre_p pre_sel2 vdd vdd vss vss gp_pre2_n gn_pre2_n vdd vss predrv wire={wdrv} fs=4 fau=4 f1u=4 f2u=8 fad=4 f1d=4 f2d=8
xsw_pre2_n gp_pre2_n gn_pre2_n txn vdd vss sst_leg nfp=32 nfn=28 rpu={ru/4} rpd={rd/4}
cg_pre2_n gp_pre2_n vss {wdrv*cfactor}
cn_pre2_n gn_pre2_n vss {wdrv*cfactor}

* post-cursor
xpd_post0_n main_n post_p post_sel0 vdd vdd vss vss gp_post0_n gn_post0_n vdd vss predrv wire={wdrv} fs=1 fau=1 f1u=1 f2u=2 fad=1 f1d=1 f2d=2
xsw_post0_n gp_post0_n gn_post0_n txn vdd vss sst_leg nfp=8 nfn=7 rpu={ru/1} rpd={rd/1}
cg_post0_n gp_post0_n vss {wdrv*cfactor}
cn_post0_n gn_post0_n vss {wdrv*cfactor}
xpd_post1_n main_n post_p post_sel1 vdd vdd vss vss gp_post1_n gn_post1_n vdd vss predrv wire={wdrv} fs=2 fau=2 f1u=2 f2u=4 fad=2 f1d=2 f2d=4
xsw_post1_n gp_post1_n gn_post1_n txn vdd vss sst_leg nfp=16 nfn=14 rpu={ru/2} rpd={rd/2}
cg_post1_n gp_post1_n vss {wdrv*cfactor}
cn_post1_n gn_post1_n vss {wdrv*cfactor}
xpd_post2_n main_n post_p post_sel2 vdd vdd vss vss gp_post2_n gn_post2_n vdd vss predrv wire={wdrv} fs=4 fau=4 f1u=4 f2u=8 fad=4 f1d=4 f2d=8
xsw_post2_n gp_post2_n gn_post2_n txn vdd vss sst_leg nfp=32 nfn=28 rpu={ru/4} rpd={rd/4}
cg_post2_n gp_post2_n vss {wdrv*cfactor}
cn_post2_n gn_post2_n vss {wdrv*cfactor}
xpd_post3_n main_n post_p post_sel3 vdd vdd vss vss gp_post3_n gn_post3_n vdd vss predrv wire={wdrv} fs=8 fau=8 f1u=8 f2u=16 fad=8 f1d=8 f2d=16
xsw_post3_n gp_post3_n gn_post3_n txn vdd vss sst_leg nfp=64 nfn=56 rpu={ru/8} rpd={rd/8}
cg_post3_n gp_post3_n vss {wdrv*cfactor}
cn_post3_n gn_post3_n vss {wdrv*cfactor}
xpd_post4_n main_n post_p post_sel4 vdd vdd vss vss gp_post4_n gn_post4_n vdd vss predrv wire={wdrv} fs=16 fau=16 f1u=16 f2u=32 fad=16 f1d=16 f2d=32
xsw_post4_n gp_post4_n gn_post4_n txn vdd vss sst_leg nfp=128 nfn=112 rpu={ru/16} rpd={rd/16}
cg_post4_n gp_post4_n vss {wdrv*cfactor}
cn_post4_n gn_post4_n vss {wdrv*cfactor}
xpd_post5_n main_n post_p post_sel5 vdd vdd vss vss gp_post5_n gn_post5_n vdd vss predrv wire={wdrv} fs=16 fau=16 f1u=16 f2u=32 fad=16 f1d=16 f2d=32
xsw_post5_n gp_post5_n gn_post5_n txn vdd vss sst_leg nfp=128 nfn=112 rpu={ru/16} rpd={rd/16}
cg_post5_n gp_post5_n vss {wdrv*cfactor}
cn_post5_n gn_post5_n vss {wdrv*cfactor}

* pull-up trim
xpd_zpu0_n main_n vss vss zqpu0 vss vss vss gp_zpu0_n gn_zpu0_n vdd vss predrv wire={wdrv} fs=1 fau=1 f1u=1 f2u=2 fad=1 f1d=1 f2d=2
xsw_zpu0_n gp_zpu0_n gn_zpu0_n txn vdd vss sst_leg nfp=4 nfn=1 rpu={ru/0.5} rpd={rd/0.5}
cg_zpu0_n gp_zpu0_n vss {wdrv*cfactor}
cn_zpu0_n gn_zpu0_n vss {wdrv*cfactor}
xpd_zpu1_n main_n vss vss zqpu1 vss vss vss gp_zpu1_n gn_zpu1_n vdd vss predrv wire={wdrv} fs=1 fau=1 f1u=1 f2u=2 fad=1 f1d=1 f2d=2
xsw_zpu1_n gp_zpu1_n gn_zpu1_n txn vdd vss sst_leg nfp=8 nfn=1 rpu={ru/1} rpd={rd/1}
cg_zpu1_n gp_zpu1_n vss {wdrv*cfactor}
cn_zpu1_n gn_zpu1_n vss {wdrv*cfactor}
xpd_zpu2_n main_n vss vss zqpu2 vss vss vss gp_zpu2_n gn_zpu2_n vdd vss predrv wire={wdrv} fs=2 fau=2 f1u=2 f2u=4 fad=1 f1d=1 f2d=2
xsw_zpu2_n gp_zpu2_n gn_zpu2_n txn vdd vss sst_leg nfp=16 nfn=1 rpu={ru/2} rpd={rd/2}
cg_zpu2_n gp_zpu2_n vss {wdrv*cfactor}
cn_zpu2_n gn_zpu2_n vss {wdrv*cfactor}
xpd_zpu3_n main_n vss vss zqpu3 vss vss vss gp_zpu3_n gn_zpu3_n vdd vss predrv wire={wdrv} fs=4 fau=4 f1u=4 f2u=8 fad=1 f1d=1 f2d=2
xsw_zpu3_n gp_zpu3_n gn_zpu3_n txn vdd vss sst_leg nfp=32 nfn=1 rpu={ru/4} rpd={rd/4}
cg_zpu3_n gp_zpu3_n vss {wdrv*cfactor}
cn_zpu3_n gn_zpu3_n vss {wdrv*cfactor}
xpd_zpu4_n main_n vss vss zqpu4 vss vss vss gp_zpu4_n gn_zpu4_n vdd vss predrv wire={wdrv} fs=8 fau=8 f1u=8 f2u=16 fad=1 f1d=1 f2d=2
xsw_zpu4_n gp_zpu4_n gn_zpu4_n txn vdd vss sst_leg nfp=64 nfn=1 rpu={ru/8} rpd={rd/8}
cg_zpu4_n gp_zpu4_n vss {wdrv*cfactor}
cn_zpu4_n gn_zpu4_n vss {wdrv*cfactor}
xpd_zpu5_n main_n vss vss zqpu5 vss vss vss gp_zpu5_n gn_zpu5_n vdd vss predrv wire={wdrv} fs=16 fau=16 f1u=16 f2u=32 fad=1 f1d=1 f2d=2
xsw_zpu5_n gp_zpu5_n gn_zpu5_n txn vdd vss sst_leg nfp=128 nfn=1 rpu={ru/16} rpd={rd/16}
cg_zpu5_n gp_zpu5_n vss {wdrv*cfactor}
cn_zpu5_n gn_zpu5_n vss {wdrv*cfactor}
xpd_zpu6_n main_n vss vss zqpu6 vss vss vss gp_zpu6_n gn_zpu6_n vdd vss predrv wire={wdrv} fs=32 fau=32 f1u=32 f2u=64 fad=1 f1d=1 f2d=2
xsw_zpu6_n gp_zpu6_n gn_zpu6_n txn vdd vss sst_leg nfp=256 nfn=1 rpu={ru/32} rpd={rd/32}
cg_zpu6_n gp_zpu6_n vss {wdrv*cfactor}
cn_zpu6_n gn_zpu6_n vss {wdrv*cfactor}

* pull-down trim
xpd_zpd0_n main_n vss vss vss zqpd0 vss vss gp_zpd0_n gn_zpd0_n vdd vss predrv wire={wdrv} fs=1 fau=1 f1u=1 f2u=2 fad=1 f1d=1 f2d=2
xsw_zpd0_n gp_zpd0_n gn_zpd0_n txn vdd vss sst_leg nfp=1 nfn=4 rpu={ru/0.5} rpd={rd/0.5}
cg_zpd0_n gp_zpd0_n vss {wdrv*cfactor}
cn_zpd0_n gn_zpd0_n vss {wdrv*cfactor}
xpd_zpd1_n main_n vss vss vss zqpd1 vss vss gp_zpd1_n gn_zpd1_n vdd vss predrv wire={wdrv} fs=1 fau=1 f1u=1 f2u=2 fad=1 f1d=1 f2d=2
xsw_zpd1_n gp_zpd1_n gn_zpd1_n txn vdd vss sst_leg nfp=1 nfn=7 rpu={ru/1} rpd={rd/1}
cg_zpd1_n gp_zpd1_n vss {wdrv*cfactor}
cn_zpd1_n gn_zpd1_n vss {wdrv*cfactor}
xpd_zpd2_n main_n vss vss vss zqpd2 vss vss gp_zpd2_n gn_zpd2_n vdd vss predrv wire={wdrv} fs=2 fau=1 f1u=1 f2u=2 fad=2 f1d=2 f2d=4
xsw_zpd2_n gp_zpd2_n gn_zpd2_n txn vdd vss sst_leg nfp=1 nfn=14 rpu={ru/2} rpd={rd/2}
cg_zpd2_n gp_zpd2_n vss {wdrv*cfactor}
cn_zpd2_n gn_zpd2_n vss {wdrv*cfactor}
xpd_zpd3_n main_n vss vss vss zqpd3 vss vss gp_zpd3_n gn_zpd3_n vdd vss predrv wire={wdrv} fs=4 fau=1 f1u=1 f2u=2 fad=4 f1d=4 f2d=8
xsw_zpd3_n gp_zpd3_n gn_zpd3_n txn vdd vss sst_leg nfp=1 nfn=28 rpu={ru/4} rpd={rd/4}
cg_zpd3_n gp_zpd3_n vss {wdrv*cfactor}
cn_zpd3_n gn_zpd3_n vss {wdrv*cfactor}
xpd_zpd4_n main_n vss vss vss zqpd4 vss vss gp_zpd4_n gn_zpd4_n vdd vss predrv wire={wdrv} fs=8 fau=1 f1u=1 f2u=2 fad=8 f1d=8 f2d=16
xsw_zpd4_n gp_zpd4_n gn_zpd4_n txn vdd vss sst_leg nfp=1 nfn=56 rpu={ru/8} rpd={rd/8}
cg_zpd4_n gp_zpd4_n vss {wdrv*cfactor}
cn_zpd4_n gn_zpd4_n vss {wdrv*cfactor}
xpd_zpd5_n main_n vss vss vss zqpd5 vss vss gp_zpd5_n gn_zpd5_n vdd vss predrv wire={wdrv} fs=16 fau=1 f1u=1 f2u=2 fad=16 f1d=16 f2d=32
xsw_zpd5_n gp_zpd5_n gn_zpd5_n txn vdd vss sst_leg nfp=1 nfn=112 rpu={ru/16} rpd={rd/16}
cg_zpd5_n gp_zpd5_n vss {wdrv*cfactor}
cn_zpd5_n gn_zpd5_n vss {wdrv*cfactor}
xpd_zpd6_n main_n vss vss vss zqpd6 vss vss gp_zpd6_n gn_zpd6_n vdd vss predrv wire={wdrv} fs=32 fau=1 f1u=1 f2u=2 fad=32 f1d=32 f2d=64
xsw_zpd6_n gp_zpd6_n gn_zpd6_n txn vdd vss sst_leg nfp=1 nfn=224 rpu={ru/32} rpd={rd/32}
cg_zpd6_n gp_zpd6_n vss {wdrv*cfactor}
cn_zpd6_n gn_zpd6_n vss {wdrv*cfactor}

* level trim
xpd_lvl0_n main_n vss vss lvn_pu0 lvn_pd0 vss vss gp_lvl0_n gn_lvl0_n vdd vss predrv wire={wdrv} fs=1 fau=1 f1u=1 f2u=2 fad=1 f1d=1 f2d=2
xsw_lvl0_n gp_lvl0_n gn_lvl0_n txn vdd vss sst_leg nfp=1 nfn=1 rpu={ru/0.125} rpd={rd/0.125}
cg_lvl0_n gp_lvl0_n vss {wdrv*cfactor}
cn_lvl0_n gn_lvl0_n vss {wdrv*cfactor}
xpd_lvl1_n main_n vss vss lvn_pu1 lvn_pd1 vss vss gp_lvl1_n gn_lvl1_n vdd vss predrv wire={wdrv} fs=1 fau=1 f1u=1 f2u=2 fad=1 f1d=1 f2d=2
xsw_lvl1_n gp_lvl1_n gn_lvl1_n txn vdd vss sst_leg nfp=2 nfn=2 rpu={ru/0.25} rpd={rd/0.25}
cg_lvl1_n gp_lvl1_n vss {wdrv*cfactor}
cn_lvl1_n gn_lvl1_n vss {wdrv*cfactor}
xpd_lvl2_n main_n vss vss lvn_pu2 lvn_pd2 vss vss gp_lvl2_n gn_lvl2_n vdd vss predrv wire={wdrv} fs=1 fau=1 f1u=1 f2u=2 fad=1 f1d=1 f2d=2
xsw_lvl2_n gp_lvl2_n gn_lvl2_n txn vdd vss sst_leg nfp=4 nfn=4 rpu={ru/0.5} rpd={rd/0.5}
cg_lvl2_n gp_lvl2_n vss {wdrv*cfactor}
cn_lvl2_n gn_lvl2_n vss {wdrv*cfactor}
xpd_lvl3_n main_n vss vss lvn_pu3 lvn_pd3 vss vss gp_lvl3_n gn_lvl3_n vdd vss predrv wire={wdrv} fs=1 fau=1 f1u=1 f2u=2 fad=1 f1d=1 f2d=2
xsw_lvl3_n gp_lvl3_n gn_lvl3_n txn vdd vss sst_leg nfp=8 nfn=7 rpu={ru/1} rpd={rd/1}
cg_lvl3_n gp_lvl3_n vss {wdrv*cfactor}
cn_lvl3_n gn_lvl3_n vss {wdrv*cfactor}
xpd_lvl4_n main_n vss vss lvn_pu4 lvn_pd4 vss vss gp_lvl4_n gn_lvl4_n vdd vss predrv wire={wdrv} fs=2 fau=2 f1u=2 f2u=4 fad=2 f1d=2 f2d=4
xsw_lvl4_n gp_lvl4_n gn_lvl4_n txn vdd vss sst_leg nfp=16 nfn=14 rpu={ru/2} rpd={rd/2}
cg_lvl4_n gp_lvl4_n vss {wdrv*cfactor}
cn_lvl4_n gn_lvl4_n vss {wdrv*cfactor}

* cursor dummies
* main_p and main_n each see about 490 fins of predrv input at pre 2, post 16 and
* mid-range zq codes, against 8 on a pre and 64 on a post output. These dummy
* inputs bring the pre and post loads toward main's. The lane still shows up
* to 13 ps between the cursors at the switches, whose cause is not found yet.
xdm_pre_p pre_p vss vss vdd vdd vss vss dgp_pre_p dgn_pre_p vdd vss predrv wire={wdrv} fs=121 fau=121 f1u=1 f2u=1 fad=121 f1d=1 f2d=1
xdm_pre_n pre_n vss vss vdd vdd vss vss dgp_pre_n dgn_pre_n vdd vss predrv wire={wdrv} fs=121 fau=121 f1u=1 f2u=1 fad=121 f1d=1 f2d=1
xdm_post_p post_p vss vss vdd vdd vss vss dgp_post_p dgn_post_p vdd vss predrv wire={wdrv} fs=107 fau=107 f1u=1 f2u=1 fad=107 f1d=1 f2d=1
xdm_post_n post_n vss vss vdd vdd vss vss dgp_post_n dgn_post_n vdd vss predrv wire={wdrv} fs=107 fau=107 f1u=1 f2u=1 fad=107 f1d=1 f2d=1
.ends tx_driver
