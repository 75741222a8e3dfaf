* tx_driver: segmented SST driver, both sides, built from one unit slice

.subckt tx_driver main_p pre_p post_p main_n pre_n post_n pre0 pre1 pre2 post0 post1 post2 post3 post4 post5 zqpu0 zqpu1 zqpu2 zqpu3 zqpu4 zqpu5 zqpu6 zqpd0 zqpd1 zqpd2 zqpd3 zqpd4 zqpd5 zqpd6 lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 mode0 mode1 txp txn vdd vss wdrv=0.15f wpre=0.15f

* Unit leg resistors, set so that the zq codes of ff_m40 and ss_105 sit equally
* far from the ends of their range.
.param ru=3520 rd=3810

* A fractional leg keeps the unit switch, so that its predrv sees a unit's load,
* and takes its whole weight in the resistor. The unit switch's on-resistance at
* tt (8 and 7 fins at mid-swing) comes out of that resistor, so that the leg
* conducts its weight of a unit leg and the level code stays monotonic.
.param rswp=1090 rswn=885

* The select gates of a pre or post leg carry its data edge back onto the select
* nets, and a select that moves slows the leg. Each select net is held by
* decoupling of csel a unit of its leg.
.param csel=2f

* wdrv is the wire load of the cursor buffers, wpre that of the predrv cells.
* The lane bench splits the supply current in a copy of this level, where each
* block's supply pin reaches vdd through a zero-volt source of its own. Here
* every pin stays on vdd, because the extra nodes, as sources or as 1 mohm
* resistors, kept the driver's DC decks from converging.

* decode, one leg_dec for each side and one level_dec for both
xdec_p pre0 pre1 pre2 post0 post1 post2 post3 post4 post5 zqpu0 zqpu1 zqpu2 zqpu3 zqpu4 zqpu5 zqpu6 zqpd0
+ zqpd1 zqpd2 zqpd3 zqpd4 zqpd5 zqpd6 mode0 mode1 pre_sel0_p pre_sel1_p pre_sel2_p pre_sel0_b_p pre_sel1_b_p
+ pre_sel2_b_p post_sel0_p post_sel1_p post_sel2_p post_sel3_p post_sel4_p post_sel5_p post_sel0_b_p
+ post_sel1_b_p post_sel2_b_p post_sel3_b_p post_sel4_b_p post_sel5_b_p ffe_en_pu_p ffe_en_pd_b_p big_en_pu_p
+ big_en_pd_b_p frc_pu_b_p frc_pd_p zq_en_pu0_p zq_en_pu1_p zq_en_pu2_p zq_en_pu3_p zq_en_pu4_p zq_en_pu5_p
+ zq_en_pu6_p zq_en_pd0_b_p zq_en_pd1_b_p zq_en_pd2_b_p zq_en_pd3_b_p zq_en_pd4_b_p zq_en_pd5_b_p
+ zq_en_pd6_b_p vdd vss leg_dec
xdec_n pre0 pre1 pre2 post0 post1 post2 post3 post4 post5 zqpu0 zqpu1 zqpu2 zqpu3 zqpu4 zqpu5 zqpu6 zqpd0
+ zqpd1 zqpd2 zqpd3 zqpd4 zqpd5 zqpd6 mode0 mode1 pre_sel0_n pre_sel1_n pre_sel2_n pre_sel0_b_n pre_sel1_b_n
+ pre_sel2_b_n post_sel0_n post_sel1_n post_sel2_n post_sel3_n post_sel4_n post_sel5_n post_sel0_b_n
+ post_sel1_b_n post_sel2_b_n post_sel3_b_n post_sel4_b_n post_sel5_b_n ffe_en_pu_n ffe_en_pd_b_n big_en_pu_n
+ big_en_pd_b_n frc_pu_b_n frc_pd_n zq_en_pu0_n zq_en_pu1_n zq_en_pu2_n zq_en_pu3_n zq_en_pu4_n zq_en_pu5_n
+ zq_en_pu6_n zq_en_pd0_b_n zq_en_pd1_b_n zq_en_pd2_b_n zq_en_pd3_b_n zq_en_pd4_b_n zq_en_pd5_b_n
+ zq_en_pd6_b_n vdd vss leg_dec
xlevel lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 mode0 mode1 lv_en_pu0_p lv_en_pu1_p lv_en_pu2_p lv_en_pu3_p lv_en_pu4_p
+ lv_en_pd0_b_p lv_en_pd1_b_p lv_en_pd2_b_p lv_en_pd3_b_p lv_en_pd4_b_p lv_en_pu0_n lv_en_pu1_n lv_en_pu2_n
+ lv_en_pu3_n lv_en_pu4_n lv_en_pd0_b_n lv_en_pd1_b_n lv_en_pd2_b_n lv_en_pd3_b_n lv_en_pd4_b_n vdd vss
+ level_dec

* Cursor buffers. Every cursor net gets two stages of fan-out 4, sized to the
* leg units that hang on it (main 134, post 47, pre 7), so that the mux4
* outputs see small loads and the three nets of a side reach their legs together.
xbuf_main_p main_p main_p_leg vdd vss curbuf wire={wdrv} w1p=50 w1n=50 w2=200
xbuf_pre_p pre_p pre_p_leg vdd vss curbuf wire={wdrv} w1p=6 w1n=5 w2=45
xbuf_post_p post_p post_p_leg vdd vss curbuf wire={wdrv} w1p=14 w1n=14 w2=72
xbuf_main_n main_n main_n_leg vdd vss curbuf wire={wdrv} w1p=50 w1n=50 w2=200
xbuf_pre_n pre_n pre_n_leg vdd vss curbuf wire={wdrv} w1p=6 w1n=5 w2=45
xbuf_post_n post_n post_n_leg vdd vss curbuf wire={wdrv} w1p=14 w1n=14 w2=72

* mux4 output wires to the cursor buffers
cw_main_p main_p vss {wdrv*cfactor}
cw_pre_p pre_p vss {wdrv*cfactor}
cw_post_p post_p vss {wdrv*cfactor}
cw_main_n main_n vss {wdrv*cfactor}
cw_pre_n pre_n vss {wdrv*cfactor}
cw_post_n post_n vss {wdrv*cfactor}

* side txp

* main
xpd_main_p main_p_leg vss vss vdd ffe_en_pu_p frc_pu_b_p ffe_en_pd_b_p frc_pd_p gp_main_p gn_main_p vdd vss predrv wire={wpre} w=10
xsw_main_p gp_main_p gn_main_p txp vdd vss sst_leg w=10 rpu={ru/10} rpd={rd/10}

* pre-cursor, main or the inverted pre-cursor
xpd_pre0_p main_p_leg pre_n_leg pre_sel0_p pre_sel0_b_p ffe_en_pu_p frc_pu_b_p ffe_en_pd_b_p frc_pd_p gp_pre0_p gn_pre0_p vdd vss predrv wire={wpre} w=1
xsw_pre0_p gp_pre0_p gn_pre0_p txp vdd vss sst_leg w=1 rpu={ru/1} rpd={rd/1}
cs_pre0_p pre_sel0_p vss {csel*1*cfactor}
csb_pre0_p pre_sel0_b_p vss {csel*1*cfactor}
xpd_pre1_p main_p_leg pre_n_leg pre_sel1_p pre_sel1_b_p ffe_en_pu_p frc_pu_b_p ffe_en_pd_b_p frc_pd_p gp_pre1_p gn_pre1_p vdd vss predrv wire={wpre} w=2
xsw_pre1_p gp_pre1_p gn_pre1_p txp vdd vss sst_leg w=2 rpu={ru/2} rpd={rd/2}
cs_pre1_p pre_sel1_p vss {csel*2*cfactor}
csb_pre1_p pre_sel1_b_p vss {csel*2*cfactor}
xpd_pre2_p main_p_leg pre_n_leg pre_sel2_p pre_sel2_b_p ffe_en_pu_p frc_pu_b_p ffe_en_pd_b_p frc_pd_p gp_pre2_p gn_pre2_p vdd vss predrv wire={wpre} w=4
xsw_pre2_p gp_pre2_p gn_pre2_p txp vdd vss sst_leg w=4 rpu={ru/4} rpd={rd/4}
cs_pre2_p pre_sel2_p vss {csel*4*cfactor}
csb_pre2_p pre_sel2_b_p vss {csel*4*cfactor}

* post-cursor, main or the inverted post-cursor; the 16-unit legs pull down in the mid-level mode
xpd_post0_p main_p_leg post_n_leg post_sel0_p post_sel0_b_p ffe_en_pu_p frc_pu_b_p ffe_en_pd_b_p frc_pd_p gp_post0_p gn_post0_p vdd vss predrv wire={wpre} w=1
xsw_post0_p gp_post0_p gn_post0_p txp vdd vss sst_leg w=1 rpu={ru/1} rpd={rd/1}
cs_post0_p post_sel0_p vss {csel*1*cfactor}
csb_post0_p post_sel0_b_p vss {csel*1*cfactor}
xpd_post1_p main_p_leg post_n_leg post_sel1_p post_sel1_b_p ffe_en_pu_p frc_pu_b_p ffe_en_pd_b_p frc_pd_p gp_post1_p gn_post1_p vdd vss predrv wire={wpre} w=2
xsw_post1_p gp_post1_p gn_post1_p txp vdd vss sst_leg w=2 rpu={ru/2} rpd={rd/2}
cs_post1_p post_sel1_p vss {csel*2*cfactor}
csb_post1_p post_sel1_b_p vss {csel*2*cfactor}
xpd_post2_p main_p_leg post_n_leg post_sel2_p post_sel2_b_p ffe_en_pu_p frc_pu_b_p ffe_en_pd_b_p frc_pd_p gp_post2_p gn_post2_p vdd vss predrv wire={wpre} w=4
xsw_post2_p gp_post2_p gn_post2_p txp vdd vss sst_leg w=4 rpu={ru/4} rpd={rd/4}
cs_post2_p post_sel2_p vss {csel*4*cfactor}
csb_post2_p post_sel2_b_p vss {csel*4*cfactor}
xpd_post3_p main_p_leg post_n_leg post_sel3_p post_sel3_b_p ffe_en_pu_p frc_pu_b_p ffe_en_pd_b_p frc_pd_p gp_post3_p gn_post3_p vdd vss predrv wire={wpre} w=8
xsw_post3_p gp_post3_p gn_post3_p txp vdd vss sst_leg w=8 rpu={ru/8} rpd={rd/8}
cs_post3_p post_sel3_p vss {csel*8*cfactor}
csb_post3_p post_sel3_b_p vss {csel*8*cfactor}
xpd_post4_p main_p_leg post_n_leg post_sel4_p post_sel4_b_p big_en_pu_p frc_pu_b_p big_en_pd_b_p frc_pd_p gp_post4_p gn_post4_p vdd vss predrv wire={wpre} w=16
xsw_post4_p gp_post4_p gn_post4_p txp vdd vss sst_leg w=16 rpu={ru/16} rpd={rd/16}
cs_post4_p post_sel4_p vss {csel*16*cfactor}
csb_post4_p post_sel4_b_p vss {csel*16*cfactor}
xpd_post5_p main_p_leg post_n_leg post_sel5_p post_sel5_b_p big_en_pu_p frc_pu_b_p big_en_pd_b_p frc_pd_p gp_post5_p gn_post5_p vdd vss predrv wire={wpre} w=16
xsw_post5_p gp_post5_p gn_post5_p txp vdd vss sst_leg w=16 rpu={ru/16} rpd={rd/16}
cs_post5_p post_sel5_p vss {csel*16*cfactor}
csb_post5_p post_sel5_b_p vss {csel*16*cfactor}

* impedance trim: one predrv drives the pull-up leg and the pull-down leg of equal weight
xpd_zq0_p main_p_leg vss vss vdd zq_en_pu0_p frc_pu_b_p zq_en_pd0_b_p frc_pd_p gp_zpu0_p gn_zpd0_p vdd vss predrv wire={wpre} w=1
xsw_zpu0_p gp_zpu0_p vss txp vdd vss sst_leg w=1 down=0 rpu={(ru+rswp)/0.5-rswp} rpd={(rd+rswn)/0.5-rswn}
xsw_zpd0_p vdd gn_zpd0_p txp vdd vss sst_leg w=1 up=0 rpu={(ru+rswp)/0.5-rswp} rpd={(rd+rswn)/0.5-rswn}
xpd_zq1_p main_p_leg vss vss vdd zq_en_pu1_p frc_pu_b_p zq_en_pd1_b_p frc_pd_p gp_zpu1_p gn_zpd1_p vdd vss predrv wire={wpre} w=1
xsw_zpu1_p gp_zpu1_p vss txp vdd vss sst_leg w=1 down=0 rpu={ru/1} rpd={rd/1}
xsw_zpd1_p vdd gn_zpd1_p txp vdd vss sst_leg w=1 up=0 rpu={ru/1} rpd={rd/1}
xpd_zq2_p main_p_leg vss vss vdd zq_en_pu2_p frc_pu_b_p zq_en_pd2_b_p frc_pd_p gp_zpu2_p gn_zpd2_p vdd vss predrv wire={wpre} w=2
xsw_zpu2_p gp_zpu2_p vss txp vdd vss sst_leg w=2 down=0 rpu={ru/2} rpd={rd/2}
xsw_zpd2_p vdd gn_zpd2_p txp vdd vss sst_leg w=2 up=0 rpu={ru/2} rpd={rd/2}
xpd_zq3_p main_p_leg vss vss vdd zq_en_pu3_p frc_pu_b_p zq_en_pd3_b_p frc_pd_p gp_zpu3_p gn_zpd3_p vdd vss predrv wire={wpre} w=4
xsw_zpu3_p gp_zpu3_p vss txp vdd vss sst_leg w=4 down=0 rpu={ru/4} rpd={rd/4}
xsw_zpd3_p vdd gn_zpd3_p txp vdd vss sst_leg w=4 up=0 rpu={ru/4} rpd={rd/4}
xpd_zq4_p main_p_leg vss vss vdd zq_en_pu4_p frc_pu_b_p zq_en_pd4_b_p frc_pd_p gp_zpu4_p gn_zpd4_p vdd vss predrv wire={wpre} w=8
xsw_zpu4_p gp_zpu4_p vss txp vdd vss sst_leg w=8 down=0 rpu={ru/8} rpd={rd/8}
xsw_zpd4_p vdd gn_zpd4_p txp vdd vss sst_leg w=8 up=0 rpu={ru/8} rpd={rd/8}
xpd_zq5_p main_p_leg vss vss vdd zq_en_pu5_p frc_pu_b_p zq_en_pd5_b_p frc_pd_p gp_zpu5_p gn_zpd5_p vdd vss predrv wire={wpre} w=16
xsw_zpu5_p gp_zpu5_p vss txp vdd vss sst_leg w=16 down=0 rpu={ru/16} rpd={rd/16}
xsw_zpd5_p vdd gn_zpd5_p txp vdd vss sst_leg w=16 up=0 rpu={ru/16} rpd={rd/16}
xpd_zq6_p main_p_leg vss vss vdd zq_en_pu6_p frc_pu_b_p zq_en_pd6_b_p frc_pd_p gp_zpu6_p gn_zpd6_p vdd vss predrv wire={wpre} w=32
xsw_zpu6_p gp_zpu6_p vss txp vdd vss sst_leg w=32 down=0 rpu={ru/32} rpd={rd/32}
xsw_zpd6_p vdd gn_zpd6_p txp vdd vss sst_leg w=32 up=0 rpu={ru/32} rpd={rd/32}

* level trim
xpd_lvl0_p main_p_leg vss vss vdd lv_en_pu0_p frc_pu_b_p lv_en_pd0_b_p frc_pd_p gp_lvl0_p gn_lvl0_p vdd vss predrv wire={wpre} w=1
xsw_lvl0_p gp_lvl0_p gn_lvl0_p txp vdd vss sst_leg w=1 rpu={(ru+rswp)/0.125-rswp} rpd={(rd+rswn)/0.125-rswn}
xpd_lvl1_p main_p_leg vss vss vdd lv_en_pu1_p frc_pu_b_p lv_en_pd1_b_p frc_pd_p gp_lvl1_p gn_lvl1_p vdd vss predrv wire={wpre} w=1
xsw_lvl1_p gp_lvl1_p gn_lvl1_p txp vdd vss sst_leg w=1 rpu={(ru+rswp)/0.25-rswp} rpd={(rd+rswn)/0.25-rswn}
xpd_lvl2_p main_p_leg vss vss vdd lv_en_pu2_p frc_pu_b_p lv_en_pd2_b_p frc_pd_p gp_lvl2_p gn_lvl2_p vdd vss predrv wire={wpre} w=1
xsw_lvl2_p gp_lvl2_p gn_lvl2_p txp vdd vss sst_leg w=1 rpu={(ru+rswp)/0.5-rswp} rpd={(rd+rswn)/0.5-rswn}
xpd_lvl3_p main_p_leg vss vss vdd lv_en_pu3_p frc_pu_b_p lv_en_pd3_b_p frc_pd_p gp_lvl3_p gn_lvl3_p vdd vss predrv wire={wpre} w=1
xsw_lvl3_p gp_lvl3_p gn_lvl3_p txp vdd vss sst_leg w=1 rpu={ru/1} rpd={rd/1}
xpd_lvl4_p main_p_leg vss vss vdd lv_en_pu4_p frc_pu_b_p lv_en_pd4_b_p frc_pd_p gp_lvl4_p gn_lvl4_p vdd vss predrv wire={wpre} w=2
xsw_lvl4_p gp_lvl4_p gn_lvl4_p txp vdd vss sst_leg w=2 rpu={ru/2} rpd={rd/2}

* side txn

* main
xpd_main_n main_n_leg vss vss vdd ffe_en_pu_n frc_pu_b_n ffe_en_pd_b_n frc_pd_n gp_main_n gn_main_n vdd vss predrv wire={wpre} w=10
xsw_main_n gp_main_n gn_main_n txn vdd vss sst_leg w=10 rpu={ru/10} rpd={rd/10}

* pre-cursor, main or the inverted pre-cursor
xpd_pre0_n main_n_leg pre_p_leg pre_sel0_n pre_sel0_b_n ffe_en_pu_n frc_pu_b_n ffe_en_pd_b_n frc_pd_n gp_pre0_n gn_pre0_n vdd vss predrv wire={wpre} w=1
xsw_pre0_n gp_pre0_n gn_pre0_n txn vdd vss sst_leg w=1 rpu={ru/1} rpd={rd/1}
cs_pre0_n pre_sel0_n vss {csel*1*cfactor}
csb_pre0_n pre_sel0_b_n vss {csel*1*cfactor}
xpd_pre1_n main_n_leg pre_p_leg pre_sel1_n pre_sel1_b_n ffe_en_pu_n frc_pu_b_n ffe_en_pd_b_n frc_pd_n gp_pre1_n gn_pre1_n vdd vss predrv wire={wpre} w=2
xsw_pre1_n gp_pre1_n gn_pre1_n txn vdd vss sst_leg w=2 rpu={ru/2} rpd={rd/2}
cs_pre1_n pre_sel1_n vss {csel*2*cfactor}
csb_pre1_n pre_sel1_b_n vss {csel*2*cfactor}
xpd_pre2_n main_n_leg pre_p_leg pre_sel2_n pre_sel2_b_n ffe_en_pu_n frc_pu_b_n ffe_en_pd_b_n frc_pd_n gp_pre2_n gn_pre2_n vdd vss predrv wire={wpre} w=4
xsw_pre2_n gp_pre2_n gn_pre2_n txn vdd vss sst_leg w=4 rpu={ru/4} rpd={rd/4}
cs_pre2_n pre_sel2_n vss {csel*4*cfactor}
csb_pre2_n pre_sel2_b_n vss {csel*4*cfactor}

* post-cursor, main or the inverted post-cursor; the 16-unit legs pull down in the mid-level mode
xpd_post0_n main_n_leg post_p_leg post_sel0_n post_sel0_b_n ffe_en_pu_n frc_pu_b_n ffe_en_pd_b_n frc_pd_n gp_post0_n gn_post0_n vdd vss predrv wire={wpre} w=1
xsw_post0_n gp_post0_n gn_post0_n txn vdd vss sst_leg w=1 rpu={ru/1} rpd={rd/1}
cs_post0_n post_sel0_n vss {csel*1*cfactor}
csb_post0_n post_sel0_b_n vss {csel*1*cfactor}
xpd_post1_n main_n_leg post_p_leg post_sel1_n post_sel1_b_n ffe_en_pu_n frc_pu_b_n ffe_en_pd_b_n frc_pd_n gp_post1_n gn_post1_n vdd vss predrv wire={wpre} w=2
xsw_post1_n gp_post1_n gn_post1_n txn vdd vss sst_leg w=2 rpu={ru/2} rpd={rd/2}
cs_post1_n post_sel1_n vss {csel*2*cfactor}
csb_post1_n post_sel1_b_n vss {csel*2*cfactor}
xpd_post2_n main_n_leg post_p_leg post_sel2_n post_sel2_b_n ffe_en_pu_n frc_pu_b_n ffe_en_pd_b_n frc_pd_n gp_post2_n gn_post2_n vdd vss predrv wire={wpre} w=4
xsw_post2_n gp_post2_n gn_post2_n txn vdd vss sst_leg w=4 rpu={ru/4} rpd={rd/4}
cs_post2_n post_sel2_n vss {csel*4*cfactor}
csb_post2_n post_sel2_b_n vss {csel*4*cfactor}
xpd_post3_n main_n_leg post_p_leg post_sel3_n post_sel3_b_n ffe_en_pu_n frc_pu_b_n ffe_en_pd_b_n frc_pd_n gp_post3_n gn_post3_n vdd vss predrv wire={wpre} w=8
xsw_post3_n gp_post3_n gn_post3_n txn vdd vss sst_leg w=8 rpu={ru/8} rpd={rd/8}
cs_post3_n post_sel3_n vss {csel*8*cfactor}
csb_post3_n post_sel3_b_n vss {csel*8*cfactor}
xpd_post4_n main_n_leg post_p_leg post_sel4_n post_sel4_b_n big_en_pu_n frc_pu_b_n big_en_pd_b_n frc_pd_n gp_post4_n gn_post4_n vdd vss predrv wire={wpre} w=16
xsw_post4_n gp_post4_n gn_post4_n txn vdd vss sst_leg w=16 rpu={ru/16} rpd={rd/16}
cs_post4_n post_sel4_n vss {csel*16*cfactor}
csb_post4_n post_sel4_b_n vss {csel*16*cfactor}
xpd_post5_n main_n_leg post_p_leg post_sel5_n post_sel5_b_n big_en_pu_n frc_pu_b_n big_en_pd_b_n frc_pd_n gp_post5_n gn_post5_n vdd vss predrv wire={wpre} w=16
xsw_post5_n gp_post5_n gn_post5_n txn vdd vss sst_leg w=16 rpu={ru/16} rpd={rd/16}
cs_post5_n post_sel5_n vss {csel*16*cfactor}
csb_post5_n post_sel5_b_n vss {csel*16*cfactor}

* impedance trim: one predrv drives the pull-up leg and the pull-down leg of equal weight
xpd_zq0_n main_n_leg vss vss vdd zq_en_pu0_n frc_pu_b_n zq_en_pd0_b_n frc_pd_n gp_zpu0_n gn_zpd0_n vdd vss predrv wire={wpre} w=1
xsw_zpu0_n gp_zpu0_n vss txn vdd vss sst_leg w=1 down=0 rpu={(ru+rswp)/0.5-rswp} rpd={(rd+rswn)/0.5-rswn}
xsw_zpd0_n vdd gn_zpd0_n txn vdd vss sst_leg w=1 up=0 rpu={(ru+rswp)/0.5-rswp} rpd={(rd+rswn)/0.5-rswn}
xpd_zq1_n main_n_leg vss vss vdd zq_en_pu1_n frc_pu_b_n zq_en_pd1_b_n frc_pd_n gp_zpu1_n gn_zpd1_n vdd vss predrv wire={wpre} w=1
xsw_zpu1_n gp_zpu1_n vss txn vdd vss sst_leg w=1 down=0 rpu={ru/1} rpd={rd/1}
xsw_zpd1_n vdd gn_zpd1_n txn vdd vss sst_leg w=1 up=0 rpu={ru/1} rpd={rd/1}
xpd_zq2_n main_n_leg vss vss vdd zq_en_pu2_n frc_pu_b_n zq_en_pd2_b_n frc_pd_n gp_zpu2_n gn_zpd2_n vdd vss predrv wire={wpre} w=2
xsw_zpu2_n gp_zpu2_n vss txn vdd vss sst_leg w=2 down=0 rpu={ru/2} rpd={rd/2}
xsw_zpd2_n vdd gn_zpd2_n txn vdd vss sst_leg w=2 up=0 rpu={ru/2} rpd={rd/2}
xpd_zq3_n main_n_leg vss vss vdd zq_en_pu3_n frc_pu_b_n zq_en_pd3_b_n frc_pd_n gp_zpu3_n gn_zpd3_n vdd vss predrv wire={wpre} w=4
xsw_zpu3_n gp_zpu3_n vss txn vdd vss sst_leg w=4 down=0 rpu={ru/4} rpd={rd/4}
xsw_zpd3_n vdd gn_zpd3_n txn vdd vss sst_leg w=4 up=0 rpu={ru/4} rpd={rd/4}
xpd_zq4_n main_n_leg vss vss vdd zq_en_pu4_n frc_pu_b_n zq_en_pd4_b_n frc_pd_n gp_zpu4_n gn_zpd4_n vdd vss predrv wire={wpre} w=8
xsw_zpu4_n gp_zpu4_n vss txn vdd vss sst_leg w=8 down=0 rpu={ru/8} rpd={rd/8}
xsw_zpd4_n vdd gn_zpd4_n txn vdd vss sst_leg w=8 up=0 rpu={ru/8} rpd={rd/8}
xpd_zq5_n main_n_leg vss vss vdd zq_en_pu5_n frc_pu_b_n zq_en_pd5_b_n frc_pd_n gp_zpu5_n gn_zpd5_n vdd vss predrv wire={wpre} w=16
xsw_zpu5_n gp_zpu5_n vss txn vdd vss sst_leg w=16 down=0 rpu={ru/16} rpd={rd/16}
xsw_zpd5_n vdd gn_zpd5_n txn vdd vss sst_leg w=16 up=0 rpu={ru/16} rpd={rd/16}
xpd_zq6_n main_n_leg vss vss vdd zq_en_pu6_n frc_pu_b_n zq_en_pd6_b_n frc_pd_n gp_zpu6_n gn_zpd6_n vdd vss predrv wire={wpre} w=32
xsw_zpu6_n gp_zpu6_n vss txn vdd vss sst_leg w=32 down=0 rpu={ru/32} rpd={rd/32}
xsw_zpd6_n vdd gn_zpd6_n txn vdd vss sst_leg w=32 up=0 rpu={ru/32} rpd={rd/32}

* level trim
xpd_lvl0_n main_n_leg vss vss vdd lv_en_pu0_n frc_pu_b_n lv_en_pd0_b_n frc_pd_n gp_lvl0_n gn_lvl0_n vdd vss predrv wire={wpre} w=1
xsw_lvl0_n gp_lvl0_n gn_lvl0_n txn vdd vss sst_leg w=1 rpu={(ru+rswp)/0.125-rswp} rpd={(rd+rswn)/0.125-rswn}
xpd_lvl1_n main_n_leg vss vss vdd lv_en_pu1_n frc_pu_b_n lv_en_pd1_b_n frc_pd_n gp_lvl1_n gn_lvl1_n vdd vss predrv wire={wpre} w=1
xsw_lvl1_n gp_lvl1_n gn_lvl1_n txn vdd vss sst_leg w=1 rpu={(ru+rswp)/0.25-rswp} rpd={(rd+rswn)/0.25-rswn}
xpd_lvl2_n main_n_leg vss vss vdd lv_en_pu2_n frc_pu_b_n lv_en_pd2_b_n frc_pd_n gp_lvl2_n gn_lvl2_n vdd vss predrv wire={wpre} w=1
xsw_lvl2_n gp_lvl2_n gn_lvl2_n txn vdd vss sst_leg w=1 rpu={(ru+rswp)/0.5-rswp} rpd={(rd+rswn)/0.5-rswn}
xpd_lvl3_n main_n_leg vss vss vdd lv_en_pu3_n frc_pu_b_n lv_en_pd3_b_n frc_pd_n gp_lvl3_n gn_lvl3_n vdd vss predrv wire={wpre} w=1
xsw_lvl3_n gp_lvl3_n gn_lvl3_n txn vdd vss sst_leg w=1 rpu={ru/1} rpd={rd/1}
xpd_lvl4_n main_n_leg vss vss vdd lv_en_pu4_n frc_pu_b_n lv_en_pd4_b_n frc_pd_n gp_lvl4_n gn_lvl4_n vdd vss predrv wire={wpre} w=2
xsw_lvl4_n gp_lvl4_n gn_lvl4_n txn vdd vss sst_leg w=2 rpu={ru/2} rpd={rd/2}
.ends tx_driver
