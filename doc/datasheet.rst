mikfibertx transmitter slice
============================

Overview
--------

mikfibertx is a 16 Gb/s NRZ transmitter slice on ASAP7 for the retimer of a
short-reach optical module, where it drives a linear VCSEL driver over a short
lossy stripline. It takes a 32-bit word at 500 MHz and sends it through a
source-series-terminated driver with a baud-spaced 3-tap FFE, whose codes
LMS chooses on the channel's pulse response. At each bring-up the logic
calibrates the driver's pull-up and pull-down impedance against a 400 ohm
reference and trims the level offset, both through one StrongARM comparator,
and it holds those codes until the next bring-up (see Registers).

Unless a caption says otherwise, every figure comes from one run of
``.ci/run`` on a clean clone of commit 276b5fd on 2026-12-22 (the CI run).
"Transistors" means the schematic
netlists in ngspice with the ASAP7 BSIM-CMG models, because no layout of the
analog part exists. A lane compares 127 PRBS7 bits at the far-end pad out of
177 simulated. ngspice's devices are silent in a transient, so 127 error-free
bits prove no low error rate, and the error rates here are model estimates.

.. csv-table:: Key figures (CI run)
   :header: figure, limit, tt, "SS, worst", "FF, worst", from

   PRBS7 bit errors (127 bits),0,0,0,0,"transistors, whole lane"
   far-end eye height (mV),"60 min, SS",127.8,122.4,136.3,"transistors, whole lane"
   far-end eye width (UI),"0.5 min, SS",0.892,0.885,0.903,"transistors, whole lane"
   energy (pJ/bit),"0.75 max, tt",0.418,0.377,0.476,"transistors, whole lane"
   "swing, FFE off (Vppd)","0.40 min, SS",0.702,0.668,0.737,"transistors, driver bench"
   "impedance after a bring-up at that corner (ohm)",45 to 55,49.57 to 49.72,49.28 to 49.48,50.24 to 50.44,"transistors, driver bench"
   offset after level trim (mV),10 max,0.335,0.484,0.290,"transistors with mismatch, mismatch bench"
   "largest de-emphasis, largest step (dB)","9 min, 1 max",41.8 / 0.55,14.9 / 0.46,not run,"transistors, driver bench"
   model eye against the lane (%),"20 max, SS",4.6,6.5,5.2,model and transistors
   IBIS-AMI eye against the lane (%),"20 max, SS",0.00,1.08,0.22,"IBIS-AMI model, and transistors"

Block diagram
-------------

.. code-block:: text

                  +-----------------+ d32 @500M +----------+
       tx_data -->| tx_ctrl         |---------->| tx_ser32 |                        logic (SystemVerilog)
       reg_* <--->| regs, bring-up, |           +----------+
                  | PRBS7 / PRBS31  |                | d8 @2G
                  +-----------------+                |
                    |             ^                  |
      - - - - - - - | - - - - - - | - - - - - - - - -|- - - - - - - - - - - - - - tx_lane (transistors)
                    |             |                  v
                    |             |              +------+ 4 @4G +--------+ lanes +--------+ pre/main/post +--------+ txp/txn
                    |             |              | ser2 |------>| retime |------>|  mux4  |-------------->| predrv |-sst_leg-+
                    |             |              +------+ dual  | 3 ranks|       | x3 x2  |   (4-phase)   +--------+         |
                    |             |                ^ CK2G rail  +--------+       +--------+                   ^              |
                    |             |                (clkbuf)         ^ CK4G[0:3] (clkbuf)                      |              |
                    +-------------|---------------------------------------------------------------------> leg_dec            |
                    | codes, mode |                                                                                          |
                    +-------------|------------> tx_cal: zq_replica, VDD/2 --> cmp_mux --> strongarm                         |
                                  |                       |                      ^             |                             |
                                  +-- cmp_out, cmp_done --|----------------------|-------------+                             |
                                                          zq: 400 ohm 1%         +-------------- txp/txn --------------------+
                                                                                                                             |
      bench load: 150 fF on each pad, channel (15 dB at 8 GHz), 150 fF on each line, 100 ohm differential <------------------+

The three cursors come from one set of quarter-rate lanes. Window j of a mux4
is CK4G[j] AND CK4G[j-1], and the main, pre and post muxes show lane j, lane
j+1 and the post copy P(j-1) there, so the clock phases alone set the one-UI
cursor spacing. leg_dec and level_dec assign the SST legs to the cursors and
the trims.

Ports
-----

tx_lane holds the serialiser, the driver and the calibration level (tx_cal).
Its pins are listed in port order, and all its transistors run from vdd.

.. csv-table:: tx_lane
   :header: pin, direction, function

   d0 to d7,in,"2 Gb/s data from tx_ser32, d0 sent first, launched on CK2G rising"
   "ck2g, ck4g0 to ck4g3",in,"2 GHz clock and the 4 GHz phases at 0, 90, 180 and 270 degrees"
   "pre0 to pre2, post0 to post5",in,"FFE codes, static"
   "zqpu0 to zqpu6, zqpd0 to zqpd6",in,"impedance codes, static"
   lvl0 to lvl5,in,"level trim, two's complement, static"
   "mode0, mode1",in,"00 data, 01 mid-level, 10 pull-up replica, 11 pull-down replica"
   cmp_clk,in,"comparator strobe, low in the data mode"
   "cmp_sel0, cmp_sel1",in,"comparator inputs: 00 VDD/2 on both, 01 zq (mode 10) or pdn (mode 11) against VDD/2, 10 txp against txn"
   cmp_swap,in,exchanges the comparator's inputs
   cmp_trim0 to cmp_trim5,in,"comparator offset trim, 32 at the middle"
   "cmp_out, cmp_done",out,decision and its valid flag
   "txp, txn",out,"pads, 150 fF each"
   zq,inout,400 ohm 1% reference resistor to ground
   "vdd, vss",supply,0.7 V

The parameters wmux, wpre, wdrv and wcal set the wire load of mux4, of the
predrv cells, of the other driver cells and of the calibration cells (0.15 fF
a net). The logic is tx_ctrl,
with the registers, the bring-up sequencer and the PRBS generator on CK500,
and tx_ser32, the only logic in the 2 GHz domain.

.. csv-table:: tx_ctrl
   :header: port, direction, function

   clk,in,"CK500, 500 MHz"
   rst_n,in,"reset, asynchronous, active low"
   "reg_addr[4:0], reg_we, reg_wdata[7:0]",in,"register write, taken on the clk edge where reg_we is high (bit 7 of the data is unused)"
   reg_rdata[7:0],out,register at reg_addr one clk cycle after the address
   tx_data[31:0],in,"user word, sent when prbs_en is 0"
   d32[31:0],out,"word to tx_ser32, 0 while tx_en is low"
   tx_en,out,bring-up done and data enabled
   "pre[2:0], post[5:0], zq_pu[6:0], zq_pd[6:0], level[5:0], mode[1:0]",out,"applied FFE and calibration codes and the driver mode, to tx_lane"
   "cmp_clk, cmp_sel[1:0], cmp_swap, cmp_trim[5:0]",out,"comparator strobe, input select, swap and trim, to tx_lane"
   "cmp_out, cmp_done",in,"from tx_lane, each synchronised by two flops"

tx_ctrl's parameters are STEP_TIMEOUT (4096), FIRST_SETTLE (64) and SETTLE
(16) clk cycles. tx_ser32 loads each word on the CK2G rising edge 1 ns after
the CK500 edge that launched it, to avoid a race between the clocks.

.. csv-table:: tx_ser32
   :header: port, direction, function

   "ck500, ck2g",in,"tx_ctrl's 500 MHz clk, and 2 GHz rising on every CK500 rising edge"
   rst_n,in,"reset, asynchronous, released into the CK2G domain through two flops"
   d32[31:0],in,word from tx_ctrl
   d8[7:0],out,"to tx_lane d0 to d7, bytes 0 to 3 of the word on four CK2G rising edges, bit 0 first"

Registers
---------

.. csv-table:: tx_ctrl registers (unlisted addresses and unused bits read 0)
   :header: addr, name, access, contents (reset value)

   0x00,CTRL,rw,"[0] restart, write 1 reruns bring-up, reads 0. [1] prbs_en (1). [2] prbs31, 0 selects PRBS7 (0)"
   0x01,PRE,rw,[2:0] pre-cursor code (0). 7 is applied as 6
   0x02,POST,rw,[5:0] post-cursor code (0). 48 to 63 are applied as 47
   0x03,OVERRIDE,rw,"[0] zq_pu, [1] zq_pd, [2] level, [3] cmp_trim. A set bit applies the override register in place of the calibrated code (0)"
   "0x04, 0x05","ZQ_PU_OVR, ZQ_PD_OVR",rw,[6:0] (64)
   0x06,LEVEL_OVR,rw,"[5:0] two's complement (0), -32 applied as -31"
   0x07,TRIM_OVR,rw,[5:0] (32)
   0x08,STATUS,ro,"[0] done (tx_en), [1] cmp_trim failed, [2] zq_pu failed, [3] zq_pd failed, [4] level failed, [5] level clamped, [6] busy"
   0x09,TIMEOUT,ro,"[0] cmp_trim, [1] zq_pu, [2] zq_pd, [3] level. No comparator decision within 16 cycles, or the step's time-out"
   0x0A to 0x0D,"ZQ_PU, ZQ_PD, LEVEL, CMP_TRIM",ro,applied codes
   0x0E,STATE,ro,"[2:0] step (0 start, 1 comparator trim, 2 pull-up, 3 pull-down, 4 level trim, 5 data), [3] swapped search"
   0x10 to 0x15,"PU_A, PU_B, PD_A, PD_B, LVL_A, LVL_B",ro,straight (A) and swapped (B) codes of steps 2 to 4

Bring-up runs after reset and after every restart: comparator trim, pull-up,
pull-down, level trim, then tx_en. A write to CTRL also sets prbs_en and
prbs31, so a restart that keeps PRBS7 on is a write of 0x03. One clk cycle
after tx_en rises, and after any write to CTRL, d32 carries bits 0 to 31 of
the selected sequence from its all-ones seed. Each step searches by
successive approximation. Steps 2 to 4 search straight and swapped and apply
(A + B + 1) / 2 rounded down. A step fails when A and B differ by more than
6 codes (zq) or 12 codes (level), or when a search ends at its range limit
still pointing outwards, and it then applies its clamped mean all the same.
A step whose strobe gets no decision keeps the reset code.

The codes found at bring-up are held until the next bring-up, so the
impedance after calibration holds at the temperature and supply where
bring-up last ran. The switch is a fifth to a quarter of the resistance of
every whole-unit leg (1,090 of 4,610 ohm in a unit pull-up and 885 of 4,695
ohm in a unit pull-down, at tt), and its resistance moves with temperature
and supply while the code stays put. At 0.665 V on slow silicon, for example, bring-up
applies zq_pu 87 at -40 °C and 106 at 105 °C (CI run). Codes found on slow
silicon at 105 °C and 0.665 V and held at -40 °C and 0.735 V fail the 45 to
55 ohm row, with the pull-up under 45 ohm. That case was run on the schematic
netlists outside the project's benches, and no bench repeats it, because the
driver bench and the crossed corners measure right after a bring-up at the
condition they measure. Bring-up must therefore be rerun after the
temperature or the supply moves, by a write of 0x03 to CTRL (0x01 when
tx_data is sent). tx_en stays low and d32 is 0 until it ends, so the lane
carries no data for the length of a bring-up (below).

.. csv-table:: Bring-up timing
   :header: figure, value

   cmp_clk high,1 clk cycle
   decision window,cmp_done high on one of the 16 clk rising edges after the strobe
   strobes per decision,"5, majority of 3"
   settling before a search's first decision,64 cycles
   settling before each later decision,16 cycles
   decisions per search,"6 (cmp_trim, level) or 7 (zq), one more when the code ends at its range limit"
   step time-out,4096 cycles from the start of the step
   "longest step that can finish, every decision taking 16 cycles",about 1810 cycles

cmp_out must be settled when cmp_done rises, and cmp_done must stay high for
at least one clk cycle, because the two are synchronised separately. For
example, the ss_105 bring-up in the trace under Plots took 1,856 cycles
(3.7 us) and 230 strobes.

Operating conditions
--------------------

.. csv-table::
   :header: corner, process, VDD, temperature, resistors and capacitors, reference

   tt,TT,0.700 V,25 °C,nominal,400 ohm
   "ss_m40, ss_105",SS,0.665 V,-40 and 105 °C,+15%,-1% (396 ohm)
   "ff_m40, ff_105",FF,0.735 V,-40 and 105 °C,-15%,+1% (404 ohm)

The reference is set against each extreme, for more trim at SS and less at
FF. Each local net carries 0.15 fF, scaled with the capacitors. The mismatch
bench draws a threshold offset of 25 mV / sqrt(fins) for each device of the
driver, the cursor muxes and the comparator, with the fixed seeds 11 to 20.

The slice is specified into the project's channel model, a coupled stripline
in two sections with a connector, built as an RLGC ladder with skin and
dielectric loss. It loses 15 dB at 8 GHz between the pads (15.0 to 15.3 dB
allowed, 15.15 dB in the CI run). Each end carries 150 fF on each line, and
the far end is 100 ohm differential. No compliance with a standard is claimed.

The bench supplies the clocks, and the lane bench drives them with 15 ps
edges through 50 ohm and a kit buffer. CK2G is placed so that the ser2 outputs change 3 UI after CK4G[0],
midway between two rank-1 edges.

Electrical results
------------------

The limits of leg skew and rank-1 margin are the design's and the others
the specification's. A blank limit means the figure is reported only.

.. csv-table::
   :header: figure, limit, tt, ss_m40, ss_105, ff_m40, ff_105, from

   PRBS7 bit errors (127 bits),0,0,0,0,0,0,"transistors, whole lane"
   far-end eye height (mV),"60 min, SS",127.8,123.1,122.4,138.2,136.3,"transistors, whole lane"
   far-end eye width (UI),"0.5 min, SS",0.892,0.887,0.885,0.911,0.903,"transistors, whole lane"
   energy (pJ/bit),"0.75 max, tt",0.418,0.368,0.377,0.463,0.476,"transistors, whole lane"
   FFE codes pre / post,,2 / 32,2 / 37,2 / 40,1 / 25,1 / 27,"LMS on the model, written through tx_ctrl"
   "swing, FFE off (Vppd)","0.40 min, SS",0.702,0.668,0.669,0.737,0.737,"transistors, driver bench"
   "impedance after a bring-up at that corner, high / low (ohm)",45 to 55,49.72 / 49.57,49.30 / 49.38,49.28 / 49.48,50.39 / 50.25,50.44 / 50.24,"transistors, driver bench"
   "impedance error, model / measured, worst side high (%)",,-0.57 / -0.56,-1.41 / -1.39,-1.46 / -1.44,+0.77 / +0.78,+0.86 / +0.88,model and transistors
   largest de-emphasis (dB),"9 min, tt and SS",41.8,18.2,14.9,not run,not run,"transistors, driver bench"
   largest de-emphasis step (dB),"1 max, tt and SS",0.55,0.46,0.44,not run,not run,"transistors, driver bench"
   "offset after level trim, worst of 10 seeds (mV)",10 max,0.335,0.484,0.352,0.290,0.282,"transistors with mismatch, mismatch bench"
   "offset before level trim, worst of 10 seeds (mV)",,0.053,0.080,0.074,0.050,0.077,"transistors with mismatch, mismatch bench"
   "leg skew, codes 0 / 0 and 6 / 47 (ps)",2 max,1.09,1.02,1.21,1.81,1.12,"transistors, leg_skew bench"
   leg skew at the lane's codes (ps),2 max,1.11,0.97,1.18,1.62,1.19,"transistors, lane bench"
   "spread of main, pre and post switch gates (ps)",,0.20,0.26,0.72,0.06,0.06,"transistors, whole lane"
   rank-1 worst setup or hold margin (ps),0 min,112.4,103.7,99.6,111.3,112.6,"transistors, retime bench"
   "model eye height, LMS / best codes (mV)",,137.0 / 141.3,131.0 / 134.3,130.9 / 134.2,146.2 / 147.7,144.3 / 147.4,model
   model eye against the lane (%),"20 max, SS",4.6,6.0,6.5,5.2,5.1,model and transistors
   IBIS-AMI eye height (mV),,127.84,124.07,123.71,137.86,136.49,"IBIS-AMI model in pyibis-ami"
   IBIS-AMI eye against the lane (%),"20 max, SS",0.00,0.83,1.08,0.22,0.15,"IBIS-AMI model, and transistors"
   model eye width at 1e-12 (UI),,0.808,0.805,0.805,0.808,0.810,model estimate
   eye lost to +-3 ps phase skew (mV),,34.3,33.9,33.7,40.0,36.8,model

The largest de-emphasis is read at the highest post code whose level is
still above zero, so it runs far past 9 dB. The leg skew is the largest
difference between the switching time of any gate of any leg and either gate
of its side's main leg. The offset rows run both trims with the logic's
rules, and no trim set its failure flag. The width at 1e-12 assumes 1 mV rms
of noise and 0.3 ps rms of random jitter at the far end.

Energy by block
---------------

The lane bench feeds the instances of each block from a rail of their own
through a zero-volt source, in its own copy of the levels, and splits the
supply's energy over the compared bits by block. The blocks add up to the
supply within 0.001% in every lane of the CI run (the bench fails past 1%).
The table gives the tt lane (codes pre 2, post 32, zq 57 / 61) beside the
plan's estimate, which is not a measurement, and the lane with the wire loads
of mux4 and predrv doubled.

.. csv-table:: Energy at tt (pJ/bit, CI run, transistors, whole lane)
   :header: block, cells, measured, share (%), doubled wire loads, plan's estimate

   clock buffers,"5 clkbuf (CK2G, four CK4G phases)",0.0109,2.6,0.0109,0.08
   ser2,ser2,0.0012,0.3,0.0012,0.04
   retime,"32 retime_ff (rank 1, balance flops, lanes, post copies)",0.0022,0.5,0.0022,"with mux4"
   mux4,6 mux4,0.0116,2.8,0.0126,0.09 with the three retime ranks
   cursor buffers,6 curbuf,0.0321,7.7,0.0389,"0.15 for curbufs, predrivers and decoders"
   predrivers,44 predrv,0.1198,28.7,0.1471,
   decoders,"2 leg_dec, level_dec",0.00002,0.0,0.00002,
   legs and termination,58 sst_leg,0.2363,56.6,0.2346,0.25
   tx_cal,"zq_replica, VDD/2 divider, cmp_mux, strongarm",0.0035,0.8,0.0035,none
   total,,0.4176,100,0.4510,0.61

The legs' energy includes the current into the channel and the termination.
The predrivers and their cursor buffers take 36% of the lane's energy, and
they carry nearly all of the 0.033 pJ/bit that doubled wire loads add. The
VDD/2 divider shows about 30% more than its steady 35 uA, because its 1 pF is
still charging from the ramped start while the compared bits run. The other
corners split alike (legs 0.212 to 0.256, predrivers 0.105 to 0.141 pJ/bit).

FFE off and doubled wire loads
------------------------------

With the FFE off the far-end eye is closed. Bench lane_ffe_off runs the lane
at the slow corners with taps of 0 and tx_ctrl's zq and level codes, and it
compares all 127 bits out of 185 simulated, because a shorter window can miss
the pattern that closes the eye (CI run, transistors, whole lane).

.. csv-table::
   :header: "figure, FFE off", ss_m40, ss_105

   bit errors (127 bits),5,5
   far-end eye height (mV),-19.3,-24.7
   far-end eye width (UI),0,0
   energy (pJ/bit),0.315,0.325

The model gives -9.6 mV at ss_m40 over the same bits, so the transistors
close the FFE-off eye 10 to 15 mV further. The FFE buys about 142 to 147 mV
of eye at the slow corners.

On ASAP7 the analog part has no layout, so the layout's cost is stood in
for by doubling the wire load of every net of mux4 and predrv (0.3 fF in
place of 0.15 fF). Bench lane_wire2x runs a reference lane and the doubled
lane side by side from one preparation, with the same codes and stimulus,
and each shift is the doubled lane less its reference. The leg skew comes
from the leg_skew bench's fine-step transient at the lane's codes with the
same loads doubled (CI run, transistors, 127 bits compared in each lane).

.. csv-table:: Single and doubled wire loads (CI run, transistors)
   :header: figure, "tt, single", "tt, doubled", "ss_m40, single", "ss_m40, doubled", "ss_105, single", "ss_105, doubled"

   bit errors (127 bits),0,0,0,0,0,0
   far-end eye height (mV),127.84,128.24,123.05,123.51,122.39,122.50
   far-end eye width (UI),0.892,0.888,0.887,0.885,0.885,0.892
   energy (pJ/bit),0.4176,0.4510,0.3683,0.4018,0.3771,0.4119
   leg skew at the lane's codes (ps),1.11,1.87,0.97,2.62,1.18,4.13
   "switch delay, main gate, shift (ps)",,+11.0,,+16.3,,+18.2
   spread of main / pre / post switch gates (ps),0.20,1.42,0.26,1.93,0.72,2.58
   post-gate glitches,0,0,0,0,0,0

Doubling the loads delays every switch gate by 10 to 18 ps, but the three
cursors move together within 2.6 ps, so the far-end eye moves by less than
0.5 mV and 0.01 UI, and no bit is lost. The energy rises by 0.033 to 0.035
pJ/bit. The leg skew exceeds the design's 2 ps at both slow corners (2.62 and
4.13 ps, the worst gates in the pre legs). That row only reports, and its
cause is not traced yet (doc/failures.rst, Leg skew with doubled wire loads).

Calibration ranges
------------------

Both impedance codes have 7 bits (0 to 127) and reset to 64. A higher code
turns on more trim legs and lowers the impedance. The design's row holds the
codes of the driver's sweep at least 10 codes from both ends. The margin is the
distance to the nearer end, which we worked out from the codes.

.. csv-table:: Impedance codes (CI run)
   :header: figure, tt, ss_m40, ss_105, ff_m40, ff_105, from

   "zq_pu / zq_pd applied by tx_ctrl",57 / 61,87 / 90,106 / 100,19 / 26,27 / 32,tx_ctrl bring-up on the corner's calibration model
   margin (codes),57 / 61,40 / 37,21 / 27,19 / 26,27 / 32,the codes above
   "zq_pu / zq_pd, driver's own sweep",56 / 59,84 / 88,103 / 98,20 / 27,28 / 33,"transistors, driver bench"
   margin (codes),56 / 59,43 / 39,24 / 29,20 / 27,28 / 33,the codes above
   "impedance at code 0, high / low (ohm)",72.2 / 73.4,83.6 / 84.6,91.4 / 88.9,57.9 / 60.5,61.2 / 62.9,"transistors, driver bench"
   "impedance at code 64 and 127, high (ohm)","47.9, 35.9","55.4, 41.5","60.4, 45.2","38.5, 28.9","40.6, 30.5","transistors, driver bench branch curves"
   replica pull-down against driver (%),0.21,0.17,0.16,0.32,0.24,"transistors, replica bench"
   "replica code less driver's crossing, pu / pd",-0.39 / -0.30,-0.12 / -0.11,-0.25 / -0.56,+0.15 / +0.44,-0.05 / -0.36,"transistors and the search model, replica bench"

The comparator trim has 6 bits with 32 at the middle, and the design asks
for a step of 1.2 to 2.0 mV and at least 45 mV each way.

.. csv-table:: Comparator (CI run, transistors, comparator bench)
   :header: figure, tt, ss_m40, ss_105, ff_m40, ff_105

   trim step (mV),1.62,1.53,1.53,1.73,1.71
   "trim range, down / up (mV)",-51.8 / +50.2,-48.9 / +47.4,-48.9 / +47.4,-55.5 / +53.8,-54.9 / +53.2
   "offset at trim 32, no mismatch (mV)",+0.06,+0.05,+0.05,+0.08,+0.07
   decision at 1 mV (ps),77,108,112,53,59
   cmp_trim applied by tx_ctrl,31,31,31,31,31
   "largest trim code less 32, 10 mismatch seeds",12,13,13,11,13

No decision was lost at 500 MHz. The last row is from the mismatch bench.

The level code is 6-bit two's complement, searched between -31 and +31.
Each step adds 0.125 unit to txp's pull-up and txn's pull-down (the reverse
for a negative code), about 0.17 mV of differential offset by the plan's
estimate. No bench measures the step in mV. tx_ctrl applied level 0 at tt
and ff_105 and -1 at the other corners.

Models
------

We choose the FFE codes and estimate eyes with the link model. Its driver is
a linear Thevenin source with the levels, impedance, rise and cursor delays
of the driver bench, and LMS minimises the mean-square error over the whole
pulse response through pads, channel and load (Link model, section LMS). It
leaves out compression near the rails, the common mode, supply noise,
crosstalk, clock jitter and the level trim. Its eye height is within 4.6 to
6.5% of the lane's at all five corners.

The IBIS-AMI transmitter model is an IBIS 5.1 file for each corner and a
C++ AMI model of the FFE (ami/tx16_ffe.cpp, built by ``make ami``), whose
AMI_Init and AMI_GetWave apply the three taps. The IBIS part holds the
driver's I-V tables at the corner's zq codes and its V-t tables from the
driver bench's data run, into 50 ohm from each pad, with the 150 fF pad as
C_comp. The driver bench and the lane bench each write the set into their
run folder, and the lane bench loads and runs it through pyibis-ami 10.1.0
on the lane's channel and bits with the LMS taps (doc/ami.rst).

.. csv-table:: IBIS-AMI eye against the transistor lane (CI run)
   :header: figure, tt, ss_m40, ss_105, ff_m40, ff_105

   AMI eye height (mV),127.84,124.07,123.71,137.86,136.49
   transistor lane (mV),127.84,123.05,122.39,138.17,136.29
   difference (%),0.00,0.83,1.08,0.22,0.15
   link model (mV),133.77,130.40,130.33,145.30,143.17

The specification holds the AMI eye within 20% of the lane's at the slow
corners. The AMI eye is a model figure, and like the link model it leaves
out the common mode, supply noise and jitter.

Logic flow
----------

tx_ctrl and tx_ser32, wrapped as tx_logic, run through the kit's stock
OpenROAD flow for asap7 (flow/config.mk, flow/tx_logic.sdc). CK500 has a
period of 2 ns and CK2G 500 ps, with a derate of 5% early and late on cells
and nets and a hold margin of 10 ps. The flow bench times the final database
with its parasitics at the slow and the fast Liberty corner (CI run).

.. csv-table:: tx_logic after the flow (CI run, OpenROAD, one thread)
   :header: figure, limit, value

   router violations,0,0
   "setup slack, slow / fast (ns)",0 min,0.0728 / 0.1627
   "hold slack, slow / fast (ns)",0 min,0.0178 / 0.0232
   derate read back (%),5 min,5.00
   "cells, tie cells included",,"2,292"
   "area (um2), utilisation",,"309, 40%"
   CPU s,,517

The worst setup path is tx_ser32's word marker from CK2G falling to the next
rising edge, and the worst hold paths are a register input at the slow
corner and tx_ctrl's comparator synchroniser at the fast one.

Plots
-----

.. figure:: img/channel_loss.png

   Channel loss and 62.5 ps pulse (channel bench with ``--plot``, the RLGC model and its ngspice ladder, no transistors), 15.15 dB at 8 GHz and 1.90% pulse error as in the CI run.

.. figure:: img/eye_tt.png

   Far-end eye at tt (transistors, whole lane, 127 bits compared, codes pre 2, post 32, zq 57 / 61), drawn by the lane bench in the CI run.

.. figure:: img/bathtub_ss_105.png

   Bathtub at ss_105 (model estimate, 1 mV rms noise, 0.3 ps rms jitter), on the model bench's driver characterisation at ss_105 in the CI run, with LMS codes pre 2 and post 39.

.. figure:: img/training.png

   LMS training at tt (model) on the tt lane bench's driver characterisation in the CI run, which chose pre 2 and post 32.

.. figure:: img/training_trace_ss_105.png

   tx_ctrl bring-up at ss_105 (RTL in Icarus) on the calibration model that the logic bench of the CI run built from transistor runs, with the comparator offset set to 5 mV.

.. figure:: img/flow_layout.png

   tx_logic routed by the kit's stock OpenROAD flow for asap7, M1 to M7 of the final GDS of the CI run's flow bench (309 um2, 2,292 cells).

Open items
----------

Every row of the specification is met in the CI run, and a release run
(``signoff run --release``) of commit 7b55924 ended with SIGNOFF PASS with
the same figures. What stays open is
listed in ``signoff/pending``: CI's own cost, 46.9 minutes and 18,665 CPU s
on 8 cores, against 30 minutes and 9,000 CPU s. The leg skew with doubled wire loads (2.62 and 4.13 ps at
the slow corners, against the design's 2 ps) is a stretch row that only
reports.
