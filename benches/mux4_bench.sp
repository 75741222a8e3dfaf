* mux4 testbench: clock-to-output and window-edge glitches into the driver's select load

* The OSDI devices have inner nodes with no DC path, so every node gets 1 Gohm to ground.
.option rshunt=1e9

.include ../spice/tx_driver.sp

.param ui=62.5p t0=100p edge=15p rsource=100 ramp=50p skew=0

* An operating point of the driver does not converge, so the run starts from
* zero with uic and the supplies ramp up before the first clock edge.
vdd vdd 0 pwl(0 0 {ramp} {vdd})

* four 4 GHz phases, CK4G[k] rising at k UI
vck0 ck0 0 pulse(0 {vdd} {t0} {edge} {edge} {2*ui-edge} {4*ui})
vck1 ck1 0 pulse(0 {vdd} {t0+ui} {edge} {edge} {2*ui-edge} {4*ui})
vck2 ck2 0 pulse(0 {vdd} {t0+2*ui} {edge} {edge} {2*ui-edge} {4*ui})
vck3 ck3 0 pulse(0 {vdd} {t0+3*ui} {edge} {edge} {2*ui-edge} {4*ui})

* clock buffers shared by both muxes
rck0 ck0 ck0s {rsource}
rck1 ck1 ck1s {rsource}
rck2 ck2 ck2s {rsource}
rck3 ck3 ck3s {rsource}
xck0 ck0s vdd 0 c0 BUFx6f_ASAP7_75t_R
xck1 ck1s vdd 0 c1 BUFx6f_ASAP7_75t_R
xck2 ck2s vdd 0 c2 BUFx6f_ASAP7_75t_R
xck3 ck3s vdd 0 c3 BUFx6f_ASAP7_75t_R

* static lanes
vhigh highsrc 0 pwl(0 0 {ramp} {vdd})
rhigh highsrc highs {rsource}
rlow 0 lows {rsource}
xhigh highs vdd 0 high BUFx6f_ASAP7_75t_R
xlow lows vdd 0 low BUFx6f_ASAP7_75t_R

* Mux a: clock-to-output, lanes 1 0 1 0
xmuxa high low high low c0 c1 c2 c3 outa vdd 0 mux4 wire=0.15f

* Mux c: lanes 1 and 2 change as their windows close, lane 3 low. Lane 0 is
* high for the dip and falls a cycle before the spike, so that the output has
* been low for three UI when lanes 1 and 2 rise, and the tail of a slow fall
* cannot read as a spike.
vlc0 lc0src 0 pwl(0 0 {ramp} {vdd} {t0+10.5*ui-edge/2} {vdd} {t0+10.5*ui+edge/2} 0)
rlc0 lc0src lc0s {rsource}
xlc0 lc0s vdd 0 lc0 BUFx6f_ASAP7_75t_R
vlc1 lc1src 0 pulse({vdd} 0 {t0+2*ui+skew} {edge} {edge} {4*ui-edge} {8*ui})
vlc2 lc2src 0 pulse({vdd} 0 {t0+3*ui+skew} {edge} {edge} {4*ui-edge} {8*ui})
rlc1 lc1src lc1s {rsource}
rlc2 lc2src lc2s {rsource}
xlc1 lc1s vdd 0 lc1 BUFx6f_ASAP7_75t_R
xlc2 lc2s vdd 0 lc2 BUFx6f_ASAP7_75t_R
xmuxc lc0 lc1 lc2 low c0 c1 c2 c3 outc vdd 0 mux4 wire=0.15f

* The muxes drive main_p and main_n of the driver, whose cursor buffers are the
* largest, because main reaches the select inputs of every leg. The codes hold
* the FFE off, every trim bit set, level 0 and the data mode.
rpre_p 0 pre_p {rsource}
rpost_p 0 post_p {rsource}
rpre_n 0 pre_n {rsource}
rpost_n 0 post_n {rsource}
vcode_on code_on 0 pwl(0 0 {ramp} {vdd})
rzq code_on zq 1k
rcode_off 0 code_off 1k
xdrv outa pre_p post_p outc pre_n post_n
+ code_off code_off code_off code_off code_off code_off code_off code_off code_off
+ zq zq zq zq zq zq zq zq zq zq zq zq zq zq
+ code_off code_off code_off code_off code_off code_off code_off code_off txp txn vdd 0 tx_driver
rload txp txn 100
cpadp txp 0 150f
cpadn txn 0 150f

.tran 1p {t0+16*ui+100p} 0 1p uic

* clock edge to output, third cycle, one edge from each window
.meas tran clk_to_out_rise_w0 trig v(c0) val={vdd/2} rise=1 td={t0+8*ui+15p} targ v(outa) val={vdd/2} rise=1 td={t0+8*ui+15p}
.meas tran clk_to_out_fall_w1 trig v(c1) val={vdd/2} rise=1 td={t0+9*ui+15p} targ v(outa) val={vdd/2} fall=1 td={t0+9*ui+15p}
.meas tran clk_to_out_rise_w2 trig v(c2) val={vdd/2} rise=1 td={t0+10*ui+15p} targ v(outa) val={vdd/2} rise=1 td={t0+10*ui+15p}
.meas tran clk_to_out_fall_w3 trig v(c3) val={vdd/2} rise=1 td={t0+11*ui+15p} targ v(outa) val={vdd/2} fall=1 td={t0+11*ui+15p}
.meas tran out_slew_rise trig v(outa) val={0.2*vdd} rise=1 td={t0+8*ui+15p} targ v(outa) val={0.8*vdd} rise=1 td={t0+8*ui+15p}
.meas tran out_slew_fall trig v(outa) val={0.8*vdd} fall=1 td={t0+9*ui+15p} targ v(outa) val={0.2*vdd} fall=1 td={t0+9*ui+15p}

* glitches: the output must hold high across the lane 1 change and low across the lane 1 and 2 rises.
* The windows are placed from the clock pins and the measured clock-to-output delay, because the
* buffer and mux delays together vary by more than a UI over corners.
* Control statements see no .param, so t0 = 100 ps and ui = 62.5 ps are written out here.
* In batch mode ngspice runs the deck again after a control block, so it ends with quit.
.control
run
let half = vecmax(v(vdd))/2
meas tran boundary_high when v(c2)=$&half rise=1 td=725p
meas tran boundary_low when v(c2)=$&half rise=1 td=975p
meas tran delay trig v(c0) val=$&half rise=1 td=615p targ v(outa) val=$&half rise=1 td=615p
let high_from = boundary_high + delay - 31.25p
let high_to = boundary_high + delay + 31.25p
let low_from = boundary_low + delay - 31.25p
let low_to = boundary_low + delay + 93.75p
meas tran held_high_min min v(outc) from=$&high_from to=$&high_to
meas tran held_low_max max v(outc) from=$&low_from to=$&low_to
let glitch_dip = 2*half - held_high_min
let glitch_spike = held_low_max
print glitch_dip glitch_spike
quit
.endc

.end
