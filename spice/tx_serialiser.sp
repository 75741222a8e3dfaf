* tx_serialiser: 2:1 stage, retime ranks and cursor muxes of one slice

.subckt tx_serialiser d0 d1 d2 d3 d4 d5 d6 d7 ck2g ck4g0 ck4g1 ck4g2 ck4g3
+ main_p pre_p post_p main_n pre_n post_n vdd vss wmux=0.15f

* clock buffers
xbuf2g ck2g c2g vdd vss clkbuf wire=0.15f size=0.25
xbuf0 ck4g0 c0 vdd vss clkbuf wire=0.15f size=1
xbuf1 ck4g1 c1 vdd vss clkbuf wire=0.15f size=1
xbuf2 ck4g2 c2 vdd vss clkbuf wire=0.15f size=1
xbuf3 ck4g3 c3 vdd vss clkbuf wire=0.15f size=1

* 2:1 stage
xser2 d0 d1 d2 d3 d4 d5 d6 d7 c2g s0 s1 s2 s3 sb0 sb1 sb2 sb3 vdd vss ser2 wire=0.15f

* rank 1, both polarities on CK4G[1]
xr1p0 s0 c1 c3 rp0 vdd vss retime_ff wire=0.15f
xr1p1 s1 c1 c3 rp1 vdd vss retime_ff wire=0.15f
xr1p2 s2 c1 c3 rp2 vdd vss retime_ff wire=0.15f
xr1p3 s3 c1 c3 rp3 vdd vss retime_ff wire=0.15f
xr1n0 sb0 c1 c3 rn0 vdd vss retime_ff wire=0.15f
xr1n1 sb1 c1 c3 rn1 vdd vss retime_ff wire=0.15f
xr1n2 sb2 c1 c3 rn2 vdd vss retime_ff wire=0.15f
xr1n3 sb3 c1 c3 rn3 vdd vss retime_ff wire=0.15f

* Rank 1 loads CK4G[1] and CK4G[3] with eight flops each. Eight idle flops on
* CK4G[0] and CK4G[2] give the four phases equal loads, to keep their skew low.
xbal0 vss c0 c2 bal0 vdd vss retime_ff wire=0.15f
xbal1 vss c0 c2 bal1 vdd vss retime_ff wire=0.15f
xbal2 vss c0 c2 bal2 vdd vss retime_ff wire=0.15f
xbal3 vss c0 c2 bal3 vdd vss retime_ff wire=0.15f
xbal4 vss c0 c2 bal4 vdd vss retime_ff wire=0.15f
xbal5 vss c0 c2 bal5 vdd vss retime_ff wire=0.15f
xbal6 vss c0 c2 bal6 vdd vss retime_ff wire=0.15f
xbal7 vss c0 c2 bal7 vdd vss retime_ff wire=0.15f

* lanes, lane j launched on CK4G[j+2]
xlp0 rp0 c2 c0 lp0 vdd vss retime_ff wire=0.15f
xlp1 rp1 c3 c1 lp1 vdd vss retime_ff wire=0.15f
xlp2 rp2 c0 c2 lp2 vdd vss retime_ff wire=0.15f
xlp3 rp3 c1 c3 lp3 vdd vss retime_ff wire=0.15f
xln0 rn0 c2 c0 ln0 vdd vss retime_ff wire=0.15f
xln1 rn1 c3 c1 ln1 vdd vss retime_ff wire=0.15f
xln2 rn2 c0 c2 ln2 vdd vss retime_ff wire=0.15f
xln3 rn3 c1 c3 ln3 vdd vss retime_ff wire=0.15f

* post-cursor copies, one UI after their lane
xpp0 lp0 c3 c1 pp0 vdd vss retime_ff wire=0.15f
xpp1 lp1 c0 c2 pp1 vdd vss retime_ff wire=0.15f
xpp2 lp2 c1 c3 pp2 vdd vss retime_ff wire=0.15f
xpp3 lp3 c2 c0 pp3 vdd vss retime_ff wire=0.15f
xpn0 ln0 c3 c1 pn0 vdd vss retime_ff wire=0.15f
xpn1 ln1 c0 c2 pn1 vdd vss retime_ff wire=0.15f
xpn2 ln2 c1 c3 pn2 vdd vss retime_ff wire=0.15f
xpn3 ln3 c2 c0 pn3 vdd vss retime_ff wire=0.15f

* cursor muxes
xmain_p lp0 lp1 lp2 lp3 c0 c1 c2 c3 main_p vdd vss mux4 wire={wmux}
xpre_p lp1 lp2 lp3 lp0 c0 c1 c2 c3 pre_p vdd vss mux4 wire={wmux}
xpost_p pp3 pp0 pp1 pp2 c0 c1 c2 c3 post_p vdd vss mux4 wire={wmux}
xmain_n ln0 ln1 ln2 ln3 c0 c1 c2 c3 main_n vdd vss mux4 wire={wmux}
xpre_n ln1 ln2 ln3 ln0 c0 c1 c2 c3 pre_n vdd vss mux4 wire={wmux}
xpost_n pn3 pn0 pn1 pn2 c0 c1 c2 c3 post_n vdd vss mux4 wire={wmux}

* Only main_p and main_n carry the driver's full load. The driver adds dummy
* loads on pre and post so that the three outputs of a polarity arrive together.

* routing between cells
cw_c2g c2g vss {0.3f*cfactor}
cw_c0 c0 vss {0.3f*cfactor}
cw_c1 c1 vss {0.3f*cfactor}
cw_c2 c2 vss {0.3f*cfactor}
cw_c3 c3 vss {0.3f*cfactor}
cw_s0 s0 vss {0.3f*cfactor}
cw_s1 s1 vss {0.3f*cfactor}
cw_s2 s2 vss {0.3f*cfactor}
cw_s3 s3 vss {0.3f*cfactor}
cw_sb0 sb0 vss {0.3f*cfactor}
cw_sb1 sb1 vss {0.3f*cfactor}
cw_sb2 sb2 vss {0.3f*cfactor}
cw_sb3 sb3 vss {0.3f*cfactor}
cw_rp0 rp0 vss {0.3f*cfactor}
cw_rp1 rp1 vss {0.3f*cfactor}
cw_rp2 rp2 vss {0.3f*cfactor}
cw_rp3 rp3 vss {0.3f*cfactor}
cw_rn0 rn0 vss {0.3f*cfactor}
cw_rn1 rn1 vss {0.3f*cfactor}
cw_rn2 rn2 vss {0.3f*cfactor}
cw_rn3 rn3 vss {0.3f*cfactor}
cw_lp0 lp0 vss {0.3f*cfactor}
cw_lp1 lp1 vss {0.3f*cfactor}
cw_lp2 lp2 vss {0.3f*cfactor}
cw_lp3 lp3 vss {0.3f*cfactor}
cw_ln0 ln0 vss {0.3f*cfactor}
cw_ln1 ln1 vss {0.3f*cfactor}
cw_ln2 ln2 vss {0.3f*cfactor}
cw_ln3 ln3 vss {0.3f*cfactor}
cw_pp0 pp0 vss {0.3f*cfactor}
cw_pp1 pp1 vss {0.3f*cfactor}
cw_pp2 pp2 vss {0.3f*cfactor}
cw_pp3 pp3 vss {0.3f*cfactor}
cw_pn0 pn0 vss {0.3f*cfactor}
cw_pn1 pn1 vss {0.3f*cfactor}
cw_pn2 pn2 vss {0.3f*cfactor}
cw_pn3 pn3 vss {0.3f*cfactor}

.ends tx_serialiser
