* Behavioural stand-ins for cmp_mux, strongarm and the kit buffer, for the strobe loop's tests.
* out = 1 when inp - inn + offset + (trim - 32) * 1.5 mV > 0 while clk is high; offset is set by the test.

.subckt cmp_mux vmid zq pdn txp txn sel0 sel1 swap mode0 inp inn vdd vss
binp inp vss v = v(sel1) > 0.35 ? (v(swap) > 0.35 ? v(txn) : v(txp)) : v(vmid)
binn inn vss v = v(sel1) > 0.35 ? (v(swap) > 0.35 ? v(txp) : v(txn)) : v(vmid)
.ends

.subckt strongarm inp inn clk t0 t1 t2 t3 t4 t5 out done vdd vss
rtrimp trim_p vss 1meg
rtrimn trim_n vss 1meg
bcode code vss v = (v(t0) > 0.35) + 2 * (v(t1) > 0.35) + 4 * (v(t2) > 0.35) + 8 * (v(t3) > 0.35)
+ + 16 * (v(t4) > 0.35) + 32 * (v(t5) > 0.35)
bout out vss v = v(clk) > 0.35 ? (v(inp) - v(inn) + {offset} + (v(code) - 32) * 1.5m > 0 ? 0.7 : 0) : 0
bdone done vss v = v(clk) > 0.35 ? {done_level} : 0
.ends

.subckt BUFx2_ASAP7_75t_R a vdd vss y
by y vss v = v(a)
.ends
