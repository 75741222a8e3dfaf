* tx_lane: serialiser, driver and calibration of one transmitter slice

.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 ck2g ck4g0 ck4g1 ck4g2 ck4g3
+ pre0 pre1 pre2 post0 post1 post2 post3 post4 post5
+ zqpu0 zqpu1 zqpu2 zqpu3 zqpu4 zqpu5 zqpu6 zqpd0 zqpd1 zqpd2 zqpd3 zqpd4 zqpd5 zqpd6
+ lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 mode0 mode1
+ cmp_clk cmp_sel0 cmp_sel1 cmp_swap cmp_trim0 cmp_trim1 cmp_trim2 cmp_trim3 cmp_trim4 cmp_trim5
+ cmp_out cmp_done txp txn zq vdd vss wmux=0.15f wdrv=0.15f wpre=0.15f wcal=0.15f

xser d0 d1 d2 d3 d4 d5 d6 d7 ck2g ck4g0 ck4g1 ck4g2 ck4g3
+ main_p pre_p post_p main_n pre_n post_n vdd vss tx_serialiser wmux={wmux}

xdrv main_p pre_p post_p main_n pre_n post_n
+ pre0 pre1 pre2 post0 post1 post2 post3 post4 post5
+ zqpu0 zqpu1 zqpu2 zqpu3 zqpu4 zqpu5 zqpu6 zqpd0 zqpd1 zqpd2 zqpd3 zqpd4 zqpd5 zqpd6
+ lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 mode0 mode1 txp txn vdd vss tx_driver wdrv={wdrv} wpre={wpre}

xcal zqpu0 zqpu1 zqpu2 zqpu3 zqpu4 zqpu5 zqpu6 zqpd0 zqpd1 zqpd2 zqpd3 zqpd4 zqpd5 zqpd6 mode0 mode1
+ txp txn zq cmp_clk cmp_sel0 cmp_sel1 cmp_swap cmp_trim0 cmp_trim1 cmp_trim2 cmp_trim3 cmp_trim4 cmp_trim5
+ cmp_out cmp_done vdd vss tx_cal wcal={wcal}

.ends tx_lane
