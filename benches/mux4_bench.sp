* mux4 testbench: clock-to-output, lane-to-output and window-edge glitches

* The OSDI devices have inner nodes with no DC path, so every node gets 1 Gohm to ground.
.option rshunt=1e9

.param ui=62.5p t0=100p edge=15p rsource=100 cload=20f skew=0

vdd vdd 0 {vdd}

* four 4 GHz phases, CK4G[k] rising at k UI
vck0 ck0 0 pulse(0 {vdd} {t0} {edge} {edge} {2*ui-edge} {4*ui})
vck1 ck1 0 pulse(0 {vdd} {t0+ui} {edge} {edge} {2*ui-edge} {4*ui})
vck2 ck2 0 pulse(0 {vdd} {t0+2*ui} {edge} {edge} {2*ui-edge} {4*ui})
vck3 ck3 0 pulse(0 {vdd} {t0+3*ui} {edge} {edge} {2*ui-edge} {4*ui})

* clock buffers shared by the three muxes, as the phase buffers are in the slice
rck0 ck0 ck0s {rsource}
rck1 ck1 ck1s {rsource}
rck2 ck2 ck2s {rsource}
rck3 ck3 ck3s {rsource}
xck0 ck0s vdd 0 c0 BUFx6f_ASAP7_75t_R
xck1 ck1s vdd 0 c1 BUFx6f_ASAP7_75t_R
xck2 ck2s vdd 0 c2 BUFx6f_ASAP7_75t_R
xck3 ck3s vdd 0 c3 BUFx6f_ASAP7_75t_R

* static lanes
vhigh highsrc 0 {vdd}
rhigh highsrc highs {rsource}
rlow 0 lows {rsource}
xhigh highs vdd 0 high BUFx6f_ASAP7_75t_R
xlow lows vdd 0 low BUFx6f_ASAP7_75t_R

* clock-to-output: lanes 1 0 1 0
xmuxa high low high low c0 c1 c2 c3 outa vdd 0 mux4 wire=0.15f
cla outa 0 {cload}

* lane-to-output: lane 1 toggles in the middle of its window, the others stay low
vlb1 lb1src 0 pulse(0 {vdd} {t0+1.5*ui} {edge} {edge} {4*ui-edge} {8*ui})
rlb1 lb1src lb1s {rsource}
xlb1 lb1s vdd 0 lb1 BUFx6f_ASAP7_75t_R
xmuxb low lb1 low low c0 c1 c2 c3 outb vdd 0 mux4 wire=0.15f
clb outb 0 {cload}

* window edges: lanes 1 and 2 change as their windows close, lane 0 high, lane 3 low
vlc1 lc1src 0 pulse({vdd} 0 {t0+2*ui+skew} {edge} {edge} {4*ui-edge} {8*ui})
vlc2 lc2src 0 pulse({vdd} 0 {t0+3*ui+skew} {edge} {edge} {4*ui-edge} {8*ui})
rlc1 lc1src lc1s {rsource}
rlc2 lc2src lc2s {rsource}
xlc1 lc1s vdd 0 lc1 BUFx6f_ASAP7_75t_R
xlc2 lc2s vdd 0 lc2 BUFx6f_ASAP7_75t_R
xmuxc high lc1 lc2 low c0 c1 c2 c3 outc vdd 0 mux4 wire=0.15f
clc outc 0 {cload}

.tran 0.5p {t0+16*ui+100p}

* clock edge to output, third cycle, one edge from each window
.meas tran clk_to_out_rise_w0 trig v(c0) val={vdd/2} rise=1 td={t0+8*ui+15p} targ v(outa) val={vdd/2} rise=1 td={t0+8*ui+15p}
.meas tran clk_to_out_fall_w1 trig v(c1) val={vdd/2} rise=1 td={t0+9*ui+15p} targ v(outa) val={vdd/2} fall=1 td={t0+9*ui+15p}
.meas tran clk_to_out_rise_w2 trig v(c2) val={vdd/2} rise=1 td={t0+10*ui+15p} targ v(outa) val={vdd/2} rise=1 td={t0+10*ui+15p}
.meas tran clk_to_out_fall_w3 trig v(c3) val={vdd/2} rise=1 td={t0+11*ui+15p} targ v(outa) val={vdd/2} fall=1 td={t0+11*ui+15p}
.meas tran out_slew_rise trig v(outa) val={0.2*vdd} rise=1 td={t0+8*ui+15p} targ v(outa) val={0.8*vdd} rise=1 td={t0+8*ui+15p}
.meas tran out_slew_fall trig v(outa) val={0.8*vdd} fall=1 td={t0+9*ui+15p} targ v(outa) val={0.2*vdd} fall=1 td={t0+9*ui+15p}

* lane change to output inside an open window
.meas tran lane_to_out_rise trig v(lb1) val={vdd/2} rise=1 td={t0+9*ui} targ v(outb) val={vdd/2} rise=1 td={t0+9*ui}
.meas tran lane_to_out_fall trig v(lb1) val={vdd/2} fall=1 td={t0+13*ui} targ v(outb) val={vdd/2} fall=1 td={t0+13*ui}

* glitches: the output must hold high across the lane 1 change and low across the lane 1 and 2 rises.
* The windows are placed from the clock pins and the measured clock-to-output delay, because the
* buffer and mux delays together vary by more than a UI over corners.
* Control statements see no .param, so t0 = 100 ps and ui = 62.5 ps are written out here.
* In batch mode ngspice runs the deck again after a control block, so it ends with quit.
.control
run
let half = v(vdd)[0]/2
meas tran boundary_high when v(c2)=$&half rise=1 td=725p
meas tran boundary_low when v(c2)=$&half rise=1 td=975p
meas tran delay trig v(c0) val=$&half rise=1 td=615p targ v(outa) val=$&half rise=1 td=615p
let high_from = boundary_high + delay - 31.25p
let high_to = boundary_high + delay + 31.25p
let low_from = boundary_low + delay - 31.25p
let low_to = boundary_low + delay + 93.75p
meas tran held_high_min min v(outc) from=$&high_from to=$&high_to
meas tran held_low_max max v(outc) from=$&low_from to=$&low_to
let glitch_dip = v(vdd)[0] - held_high_min
let glitch_spike = held_low_max
print glitch_dip glitch_spike
quit
.endc

.end
