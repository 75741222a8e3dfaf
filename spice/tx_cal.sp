* tx_cal: impedance replicas, VDD/2 reference, input mux and comparator

.subckt tx_cal zqpu0 zqpu1 zqpu2 zqpu3 zqpu4 zqpu5 zqpu6 zqpd0 zqpd1 zqpd2 zqpd3 zqpd4 zqpd5 zqpd6 mode0 mode1
+ txp txn zq cmp_clk cmp_sel0 cmp_sel1 cmp_swap cmp_trim0 cmp_trim1 cmp_trim2 cmp_trim3 cmp_trim4 cmp_trim5
+ cmp_out cmp_done vdd vss wcal=0.15f

* VDD/2 divider. Two 10 kohm resistors draw 35 uA. Their 5 kohm source is
* slow next to the 200 ohm behind zq and pdn, so vmid carries 1 pF of
* decoupling against the comparator's kickback.
.param rmid=10k cmid=1p

* replicas
xrep zqpu0 zqpu1 zqpu2 zqpu3 zqpu4 zqpu5 zqpu6 zqpd0 zqpd1 zqpd2 zqpd3 zqpd4 zqpd5 zqpd6 mode0 mode1 zq pdn
+ vdd vss zq_replica wire={wcal}

* reference
rmid_top vdd vmid {rmid*rfactor}
rmid_bottom vmid vss {rmid*rfactor}
cmid vmid vss {cmid*cfactor}

* input select and comparator
xmux vmid zq pdn txp txn cmp_sel0 cmp_sel1 cmp_swap mode0 inp inn vdd vss cmp_mux wire={wcal}
xcmp inp inn cmp_clk cmp_trim0 cmp_trim1 cmp_trim2 cmp_trim3 cmp_trim4 cmp_trim5 cmp_out cmp_done vdd vss
+ strongarm wire={wcal}

* wire loads
cw_pdn pdn vss {wcal*cfactor}
cw_vmid vmid vss {wcal*cfactor}
cw_inp inp vss {wcal*cfactor}
cw_inn inn vss {wcal*cfactor}
.ends tx_cal
