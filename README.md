# mikfibertx

mikfibertx is a 16 Gb/s NRZ transmitter slice on ASAP7 (0.7 V ±5%, -40 to 105 °C) for the retimer of a short-reach optical module, where it drives the module's linear VCSEL driver over a short lossy stripline. A 32-bit word at 500 MHz is cut to eight bits at 2 GHz by logic, and transistors do the rest: a 2:1 stage, four retimed quarter-rate lanes, three 4:1 muxes in each polarity (one for each FFE cursor, all fed from the same lanes), and a segmented source-series-terminated driver with a baud-spaced 3-tap FFE whose codes are chosen by LMS on the channel's pulse response.

```
 d8 @2G   +------+ 4 @4G  +--------+ lanes  +--------+ pre/main/post  +--------+  txp/txn  +---------+
 -------->| ser2 |------->| retime |------->|  mux4  |--------------->| predrv |--sst_leg->| channel |--> 100R
  (logic) +------+  dual  | 3 ranks|        | x3 x2  |   (4-phase)    +--------+  150fF    +---------+   150fF
              ^ CK2G rail +--------+        +--------+                    ^ leg_dec(pre, post, zq, level)
              clkbuf          ^ CK4G[0:3] (clkbuf)
```

The three cursors come from one set of quarter-rate lanes. Window j of a mux4 is CK4G[j] AND CK4G[j-1], and the main, pre and post muxes show lane j, lane j+1 and the post copy P(j-1) in window j. The cursor spacing is therefore exactly one UI, set by the clock phases, with no full-rate flip-flop or delay cell anywhere in the slice.

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit dbefc3a (2026-12-22, 8 cores, nothing else running), called the CI run below. Its last line was SIGNOFF PASS: spec 72 of 72 items and the four planted faults caught. CI's own time and CPU budgets are not met and stay open in `signoff/pending` (ci_cost, below). "Transistors" means the schematic netlists of the leaf cells in ngspice with the ASAP7 BSIM-CMG models; no layout exists yet, so no figure is from an extracted layout. The lane figures are for 127 PRBS7 bits compared at the far-end pad (169 bits simulated in each run, including one lead-in word, pipeline latency and channel delay).

| figure | limit | tt | ss_m40 | ss_105 | ff_m40 | ff_105 | from |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors (127 bits) | 0 | 0 | 0 | 0 | 0 | 0 | transistors, whole lane |
| far-end eye height (mV) | 60 min, slow | 127.9 | 123.1 | 122.4 | 138.0 | 136.3 | transistors, whole lane |
| far-end eye width (UI) | 0.5 min, slow | 0.892 | 0.887 | 0.884 | 0.909 | 0.902 | transistors, whole lane |
| energy (pJ/bit) | 0.75 max, tt | 0.425 | 0.375 | 0.384 | 0.472 | 0.485 | transistors, whole lane |
| FFE codes pre / post |  | 2 / 32 | 2 / 37 | 2 / 40 | 1 / 25 | 1 / 27 | LMS on the model, written through tx_ctrl |
| zq codes pu / pd, level, cmp_trim |  | 57 / 61, 0, 31 | 87 / 90, -1, 31 | 106 / 100, -1, 31 | 19 / 26, -1, 31 | 27 / 32, 0, 31 | tx_ctrl bring-up on the corner's calibration model |
| impedance after a bring-up at that corner, high / low (ohm) | 45 to 55 | 49.72 / 49.57 | 49.30 / 49.38 | 49.28 / 49.48 | 50.39 / 50.25 | 50.44 / 50.24 | transistors, driver bench, at tx_ctrl's codes |
| impedance error, model / measured, worst side high (%) |  | -0.57 / -0.56 | -1.41 / -1.39 | -1.46 / -1.44 | +0.77 / +0.78 | +0.86 / +0.88 | model stack and transistors |
| zq codes pu / pd, driver's own sweep | 10 from each end | 56 / 59 | 84 / 88 | 103 / 98 | 20 / 27 | 28 / 33 | transistors, driver bench |
| impedance at zq code 0, high / low (ohm) |  | 72.2 / 73.4 | 83.6 / 84.6 | 91.4 / 88.9 | 57.9 / 60.5 | 61.2 / 62.9 | transistors, driver bench |
| swing, FFE off (Vppd) | 0.40 min, slow | 0.702 | 0.668 | 0.669 | 0.737 | 0.737 | transistors, driver bench |
| largest de-emphasis (dB) | 9 min, tt and slow | 41.8 | 18.2 | 14.9 | - | - | transistors, driver bench |
| largest de-emphasis step (dB) | 1 max | 0.55 | 0.46 | 0.44 | - | - | transistors, driver bench |
| comparator offset at trim 32, straight (mV) |  | +0.06 | +0.05 | +0.05 | +0.08 | +0.07 | transistors, comparator bench, no mismatch |
| comparator trim step (mV) and range (mV) | 1.2 to 2.0, 45 each way | 1.62, -51.8 / +50.2 | 1.53, -48.9 / +47.4 | 1.53, -48.9 / +47.4 | 1.73, -55.5 / +53.8 | 1.71, -54.9 / +53.2 | transistors, comparator bench |
| comparator decision at 1 mV (ps), lost at 500 MHz | 1000 max, 0 | 77, 0 | 108, 0 | 112, 0 | 53, 0 | 59, 0 | transistors, comparator bench |
| replica pull-down against driver (%) | 3 max | 0.21 | 0.17 | 0.16 | 0.32 | 0.24 | transistors, replica bench |
| replica search code less driver's crossing, pu / pd (codes) |  | -0.39 / -0.30 | -0.12 / -0.11 | -0.25 / -0.56 | +0.15 / +0.44 | -0.05 / -0.36 | transistors and the search model, replica bench |
| leg skew, codes 0 / 0 and 6 / 47 (ps) | 2 max | 1.10 | 1.04 | 1.13 | 1.85 | 1.11 | transistors, leg_skew bench |
| leg skew at the lane's own codes (ps) | 2 max | 1.09 | 0.99 | 1.10 | 1.65 | 1.18 | transistors, lane bench's leg-skew transient |
| leg skew at codes 6 / 47, mux4 and predrv wire loads doubled (ps) |  | 1.81 | 2.53 | 4.16 | 1.92 | 1.57 | transistors, leg_skew bench |
| spread of main, pre and post switch gates in the lane (ps) |  | 0.14 | 0.28 | 0.67 | 0.14 | 0.07 | transistors, whole lane |
| model eye height, LMS / best codes (mV) |  | 137.0 / 141.3 | 131.0 / 134.3 | 130.9 / 134.3 | 146.2 / 147.7 | 144.3 / 147.4 | model |
| model eye against the lane (%) | 20 max, slow | 4.5 | 5.9 | 6.5 | 5.2 | 5.0 | model and transistors |
| IBIS-AMI eye height (mV), against the lane (%) | 20 max, slow | 127.84, 0.04 | 123.73, 0.48 | 123.39, 0.80 | 137.54, 0.36 | 135.99, 0.22 | IBIS-AMI model in pyibis-ami, and transistors |
| model eye width at 1e-12 (UI) |  | 0.808 | 0.805 | 0.805 | 0.808 | 0.810 | model estimate |
| eye lost to +-3 ps phase skew (mV) |  | 34.3 | 33.9 | 33.7 | 40.0 | 36.8 | model |
| rank-1 worst setup or hold margin (ps) | 0 min | 112.4 | 103.7 | 99.6 | 111.3 | 112.6 | transistors, retime bench |
| differential offset after the level trim, worst of 10 seeds (mV) | 10 max | 0.335 | 0.484 | 0.352 | 0.290 | 0.282 | transistors with mismatch, mismatch bench |
| differential offset before the level trim, worst of 10 seeds (mV) |  | 0.053 | 0.080 | 0.074 | 0.050 | 0.077 | transistors with mismatch, mismatch bench |
| impedance at zq code 64 and 127, high level (ohm) |  | 47.9, 35.9 | 55.4, 41.5 | 60.4, 45.2 | 38.5, 28.9 | 40.6, 30.5 | transistors, driver bench branch curves |
| CPU seconds a simulated bit |  | 2.71 | 2.65 | 2.52 | 2.80 | 2.66 | ngspice, whole lane, with the other benches on 8 cores |

The mismatch bench draws a threshold offset of 25 mV / sqrt(fins) for every device of the driver, its cursor muxes and the comparator, with ten fixed seeds (11 to 20) at each corner, and runs the comparator trim and the level trim with the logic's rules on the transistor comparator's decisions. Each decision is one strobe standing for the logic's majority of five, because ngspice is noiseless. No trim of any seed set its failure flag (doc/mismatch.rst).

![Far-end eye at tt](doc/img/eye_tt.png)

The eye above is the tt lane of the CI run (transistors, 127 PRBS7 bits, codes pre 2 and post 32 from LMS, zq 57 / 61 from tx_ctrl on the calibration model). The channel model loses 15.15 dB at 8 GHz between the pads, and its ngspice ladder matches an FFT of its S21 within 1.90% of the pulse peak (channel bench, tt). The model's error-rate width assumes 1 mV rms of noise and 0.3 ps rms of random jitter at the far end. The largest de-emphasis is read at the highest post code whose settled level is still above zero, so it runs far past the 9 dB that its row asks for; the fast corners skip the de-emphasis sweep, whose rows hold at tt and the slow corners. The leg skew is the largest difference between the switching time of any gate of any leg, both halves, and either gate of its side's main leg; the leg_skew bench measures it at FFE codes (0, 0) and (6, 47) with the cursors driven by mux4 output stages, and the lane bench at the corner's own codes.

With the FFE off the far-end eye is closed. Bench lane_ffe_off runs the lane with taps of 0 and the zq and level codes of tx_ctrl's bring-up, at the slow corners only, because its two rows name only those. It sends three lead-in words where the other lanes send one, because after two words the channel's tail from the idle start still closes the first compared bits further with the FFE off (doc/failures.rst). It compares all 127 bits (185 simulated), since a shorter window can miss the pattern that closes the FFE-off eye. The figures below come from the same CI run (transistors, whole lane).

| figure, FFE off | ss_m40 | ss_105 |
|---|---|---|
| bit errors (127 bits) | 6 | 5 |
| far-end eye height (mV) | -19.3 | -24.7 |
| far-end eye width (UI) | 0 | 0 |
| energy (pJ/bit) | 0.315 | 0.325 |
| CPU s a simulated bit | 2.621 | 2.514 |

The model's FFE-off eye is -9.9 mV at ss_m40 over the same bits (-10.9 to -9.9 mV over the corners, model bench), so the transistors close the FFE-off eye 9 to 15 mV further, where with the taps on the model stays within 6.5%. The FFE buys about 142 to 147 mV of eye at the slow corners.

### Doubled wire loads

Bench lane_wire2x runs two lanes side by side from one preparation: a reference lane with 0.15 fF on every local net, and a lane whose mux4 and predrv cells carry 0.3 fF on theirs (wmux and wpre doubled, everything else as drawn). Both take the same codes from tx_ctrl's bring-up and LMS and the same stimulus, each in its own ngspice process, and every shift below is the doubled lane less its reference. The leg skew is measured at the lane's codes in the fine-step driver transient of the leg_skew bench, with mux4 and predrv doubled in the same way. The figures come from the CI run (transistors, 127 PRBS7 bits compared and 177 simulated in each lane).

| figure | tt | ss_m40 | ss_105 |
|---|---|---|---|---|
| bit errors, doubled / reference (127 bits) | 0 / 0 | 0 / 0 | 0 / 0 |
| far-end eye height, doubled / reference (mV) | 128.3 / 127.9 | 123.4 / 123.1 | 122.3 / 122.4 |
| eye height shift (mV) | +0.39 | +0.28 | -0.09 |
| far-end eye width, doubled / reference (UI) | 0.888 / 0.892 | 0.886 / 0.887 | 0.892 / 0.884 |
| eye width shift (UI) | -0.004 | -0.001 | +0.008 |
| energy, doubled / reference (pJ/bit) | 0.460 / 0.425 | 0.410 / 0.375 | 0.420 / 0.384 |
| energy shift (pJ/bit) | +0.0349 | +0.0350 | +0.0362 |
| leg skew at the lane's codes, doubled / reference (ps) | 1.83 / 1.09 | 2.55 / 0.99 | 4.07 / 1.10 |
| leg skew shift (ps) | +0.74 | +1.56 | +2.96 |
| main, pre and post switch delay shift (ps) | +11.1, +9.8, +11.1 | +16.3, +14.5, +16.1 | +18.2, +16.1, +18.0 |
| spread of the switch gates, doubled (ps) | 1.41 | 1.86 | 2.59 |
| spread shift (ps) | +1.27 | +1.58 | +1.92 |
| post-gate glitches, doubled | 0 | 0 | 0 |
| codes pre / post, zq pu / pd | 2 / 32, 57 / 61 | 2 / 37, 87 / 90 | 2 / 40, 106 / 100 |
| CPU s: preparation, reference lane, doubled lane | 142, 453, 451 | 160, 440, 432 | 143, 411, 413 |

Doubling the loads delays every switch gate by 10 to 11 ps at tt and 14 to 18 ps at the slow corners, but the three cursors move together within 2 ps, so the far-end eye moves by less than 0.4 mV and 0.01 UI and no bit is lost. The energy rises by about 0.035 pJ/bit, nearly all of it in the predrv cells and in the cursor buffers that charge the predrv input nets (at tt the predrv cells +0.029, the cursor buffers +0.007 and mux4 +0.001 pJ/bit, the legs -0.002). The leg skew at the lane's own codes reaches 2.55 ps at ss_m40 and 4.07 ps at ss_105, past the plan's 2 ps, and the lane's switch spread 1.86 and 2.59 ps. The reference lanes give the same figures as the lane bench at their corners to the last digit printed, and every run's blocks add up to its supply's energy within 0.001%. Each transient took 2.4 to 2.7 CPU s a simulated bit with its partner and the other benches beside it, and each preparation 143 to 160 CPU s, all of it the bench's own runs.

The leg_skew bench's own doubled run at codes (6, 47) now doubles mux4 and predrv alone as well (doc/failures.rst). It gives 1.81 ps at tt, 2.53 at ss_m40, 4.16 at ss_105, 1.92 at ff_m40 and 1.57 at ff_105 (CI run, transistors, 106 to 156 CPU s a corner, from a settled start), with the single-wire figures unchanged. That is above the plan's 2 ps at both slow corners, where the worst gates belong to the pre legs (gp_pre1_n at ss_m40, gn_pre2_p at ss_105). Its row (leg_skew_wire2x) only reports.

### Energy by block

The lane benches run their own copy of the hand-written levels in which the instances of each block take their supply from a rail of their own, fed from vdd by a zero-volt source (lane_bench.probed_levels). The levels themselves keep every supply pin on vdd, because extra rail nodes stop the driver's DC decks from converging (doc/failures.rst). Each lane bench prints the energy a bit of every block over the compared bits (energy_BLOCK_pj_per_bit) and the difference between their sum and the supply's energy (energy_split_difference_pct), and it fails when that difference exceeds 1%. The table gives the tt lane of the CI run (codes pre 2, post 32, zq 57 / 61, transistors, 127 bits compared) beside the doubled lane of lane_wire2x at tt.

| block | cells | energy (pJ/bit) | share (%) | doubled wire loads (pJ/bit) |
|---|---|---|---|---|
| clkbuf | clock buffers, CK2G and the four CK4G phases (5 clkbuf) | 0.01092 | 2.6 | 0.01094 |
| ser2 | 2:1 stage (ser2) | 0.00119 | 0.3 | 0.00119 |
| retime | rank 1, balance flops, lanes and post copies (32 retime_ff) | 0.00215 | 0.5 | 0.00215 |
| mux4 | cursor muxes (6 mux4) | 0.01215 | 2.9 | 0.01310 |
| decode | code decoders (2 leg_dec, level_dec) | 0.00002 | 0.0 | 0.00002 |
| curbuf | cursor buffers (6 curbuf) | 0.03354 | 7.9 | 0.04067 |
| predrv | pre-drivers (18 predrv, 26 predrv_main) | 0.12507 | 29.4 | 0.15358 |
| leg | legs with the termination current (58 sst_leg) | 0.23654 | 55.6 | 0.23483 |
| replica | impedance replicas (zq_replica) | 0.00001 | 0.0 | 0.00001 |
| reference | VDD/2 divider | 0.00203 | 0.5 | 0.00202 |
| comparator | input mux and comparator (cmp_mux, strongarm) | 0.00153 | 0.4 | 0.00153 |
| sum | | 0.4251 | | 0.4600 |
| supply | | 0.4251 | 100 | 0.4600 |

The legs' energy includes the current into the channel and the termination. The reference divider shows about 30% more than its steady 35 uA (0.0015 pJ/bit), because its 1 pF still charges through 5 kohm from the ramped start while the compared bits run (vmid was at 0.19 V after 4 ns in a short run of tx_cal alone at tt). The comparator's figure is the current of its two trim DACs. To check that the probes do not move the lane, a trial of 65 simulated bits at tt (codes 2 / 32 and 57 / 61) was run with the zero-volt sources (commit 335eb26) and on the netlists of commit c454405, which have none. The far-end voltages agreed within 4.4 uV and the switch phases within 1 fs.

![Bathtub at ss_105](doc/img/bathtub_ss_105.png)

The bathtub is the model's at ss_105 with the LMS taps (pre 2, post 39), from the model bench's driver characterisation at that corner in the CI run of commit 276b5fd (doc/model.rst), with 1 mV rms of noise and 0.3 ps rms of random jitter at the far end. Its width at 1e-12 is an estimate of the model, 0.805 UI.

![LMS training at tt](doc/img/training.png)

The training plot is the model's LMS at tt on the driver characterisation that the tt lane bench of the CI run of commit 276b5fd made at tx_ctrl's zq codes, where it chose pre 2 and post 32. LMS chooses pre 1 or 2 where the exhaustive search of all 336 code pairs finds pre 0, a few mV better in the model at every corner (table above, and doc/model.rst on why the two differ).

![Bring-up at ss_105](doc/img/training_trace_ss_105.png)

The bring-up trace is tx_ctrl in Icarus against the ss_105 calibration model that the logic bench of the CI run of commit 276b5fd built from transistor runs, with the comparator's offset set to 5 mV so that its trim has work to do (doc/bringup_trace.rst).

ngspice's devices are silent in a transient, so 127 error-free bits prove no low error rate. Rates from the model are estimates with the noise and jitter stated above. The lane runs its transient from ramped supplies with `uic` at a largest step of 1.75 ps with KLU, a step that moves the tt eye by less than 1% and the switch phases by less than 0.3 ps against a 1 ps run (doc/step_study.rst). Its clocks and d8 come from behavioural sources, which set no breakpoints, and it runs with abstol 1e-9, vntol 1e-5 and reltol 2e-3. Together they take a fifth of the lane's time steps and Newton iterations away and stay within the same bounds, and the lanes send one lead-in word, where the model's eye of the compared bits is the same as with two (doc/step_study.rst).

The lane's zq and level codes come from tx_ctrl itself. At each corner the lane bench runs the bring-up in Icarus against that corner's calibration model and takes the codes that the logic applies, and the FFE taps come from LMS on the model and are written through the registers. The calibration model is built from three runs at the same corner: the driver's branch curves, the currents of the zq_replica cell at every code, and the offset, trim step and decision time of the comparator cells (doc/comparator.rst). Every bench that needs the model makes these runs itself, at its own corner and in its own run folder (doc/calibration_model.rst). Its comparator noise (0.2 mV rms, fixed seed) is a stand-in, because ngspice's transient is noiseless. The driver bench runs the same bring-up and measures the impedance after calibration on transistors at the codes found (doc/calibration_model.rst). tx_lane holds the calibration level (tx_cal, with zq_replica, cmp_mux and strongarm), so the lane's energy includes its current. The lane benches tie its ports as tx_ctrl leaves them in the data mode (cmp_clk low, cmp_sel 0, no swap, the applied cmp_trim), put the 400 ohm reference on zq and load cmp_out and cmp_done with kit buffers.


## IBIS-AMI model

The transmitter's IBIS-AMI model is an IBIS 5.1 file for each corner with the AMI model of the FFE. The IBIS part holds the driver's I-V tables (side p's branch curves at the zq codes, combined by KCL) and its V-t tables (the pads of the transistor data run, into 50 ohm from each pad to the common mode, with the 150 fF pad as C_comp). The AMI part is ami/tx16_ffe.cpp with its parameter file ami/tx16_ffe.ami, whose AMI_Init and AMI_GetWave apply the three taps, and `make ami` builds build/ami/tx16_ffe.so from source with g++ (make check, test, signoff and lane depend on it). The driver bench and the lane bench each write the set into their own run folder from their own runs. The lane bench then runs it through pyibis-ami 10.1.0, which parses the .ibs with its IBIS parser and loads and runs the library with its AMIModel, on the lane's channel and 127 compared bits with the LMS taps, and prints the AMI eye beside the transistor lane's (doc/ami.rst). pyibis-ami's parser skips the V-t tables, so those are read by our own reader. The chain takes the link up to the Nyquist frequency of the V-t tables' 1 ps step, 500 GHz (doc/failures.rst). In the CI run the AMI eye was 124.07 mV at ss_m40 and 123.71 mV at ss_105, 0.83% and 1.08% above the transistor lane's 123.05 and 122.39 mV (row ami_eye, 20% at most), where the link model's eye was 130.40 and 130.33 mV. At tt, ff_m40 and ff_105 it was 127.84, 137.86 and 136.49 mV against the lane's 127.84, 138.17 and 136.29 mV. The AMI eye is a model figure and took 0.1 to 0.2 CPU s a corner.

## Logic flow

tx_logic (rtl/tx_logic.sv) holds tx_ctrl and tx_ser32 with d32 between them, and the flow bench runs it through the stock ORFS flow for asap7. Its inputs lie in flow/: config.mk, the SDC (tx_logic.sdc, in ps and fF) and the script that times each corner. Synthesis maps to the slow library, and the flow repairs the slow and fast corners together with a hold margin of 10 ps. The SDC gives CK500 a period of 2 ns and CK2G 500 ps, both rising at time zero, two CK2G cycles of setup for the word load, 20 ps of setup and 5 ps of hold uncertainty, and a derate of 5% early and late on cells and nets. After the flow the bench reads the final database with its extracted parasitics into OpenROAD once for each corner, slow and then fast, each alone. It reports the worst setup and hold slack over the path groups, the derate that the timer holds and the detailed router's last violation count.

The figures below come from the flow bench of the CI run, which runs the flow on one thread beside the other benches.

| figure | limit | value |
|---|---|---|
| router violations | 0 | 0 |
| setup slack, slow / fast (ns) | 0 min | 0.0724 / 0.1625 |
| hold slack, slow / fast (ns) | 0 min | 0.0165 / 0.0236 |
| derate read back (%) | 5 min | 5.00 |
| cells, tie cells included | | 2,289 |
| design area (um2), utilisation | | 308, 39% |
| CPU s, flow and timing | | 422 (417 in the flow) |
| wall time (s) | | 424 |

The worst setup path at the slow corner is tx_ser32's word marker from CK2G falling to the next rising edge, half a cycle. The worst hold paths are a register input at the slow corner and the comparator's synchroniser in tx_ctrl at the fast one.

![Routed tx_logic](doc/img/flow_layout.png)

The plot shows M1 to M7 of the final GDS of the flow in the CI run of commit 276b5fd (`make flow-plot RUN=build/signoff/tx16/spec/flow/tt`). The planted layout fault (tests/faults/derate_late_only.patch) gives the derate for late paths only. In the CI run signoff applied it to a copy, whose flow read back a derate of 0% and so failed flow_derate, as the fault must; that run took 520 CPU s.

## Ports of tx_lane

tx_lane (spice/tx_lane.sp) holds the serialiser, the driver and the calibration level. Its pins are listed below in port order, and every transistor runs from vdd.

| pin | direction | function |
|---|---|---|
| d0 to d7 | in | 2 Gb/s data from tx_ser32, d0 sent first, launched on CK2G rising |
| ck2g, ck4g0 to ck4g3 | in | 2 GHz clock and the 4 GHz phases at 0, 90, 180 and 270 degrees |
| pre0 to pre2, post0 to post5 | in | FFE codes, static |
| zqpu0 to zqpu6, zqpd0 to zqpd6 | in | impedance codes, static |
| lvl0 to lvl5 | in | level trim, two's complement, static |
| mode0, mode1 | in | 00 data, 01 mid-level, 10 pull-up replica, 11 pull-down replica |
| cmp_clk | in | comparator strobe, low in the data mode |
| cmp_sel0, cmp_sel1, cmp_swap | in | comparator input select and swap |
| cmp_trim0 to cmp_trim5 | in | comparator offset trim, 32 at the middle |
| cmp_out, cmp_done | out | comparator decision and its valid flag |
| txp, txn | out | pads, 150 fF each |
| zq | inout | 400 ohm reference resistor to ground |
| vdd, vss | supply | 0.7 V |

Parameters wmux, wdrv, wpre and wcal set the wire load of mux4, of the cursor buffers (curbuf), of the predrv cells and of the calibration cells (0.15 fF each).

## Registers

tx_ctrl runs at 500 MHz (CK500) and holds 8-bit registers at reg_addr. A write takes effect on the clk edge where reg_we is high, and reg_rdata holds the register at reg_addr one clk cycle after the address. Unlisted addresses and unused bits read 0.

| addr | name | access | contents (reset value) |
|---|---|---|---|---|
| 0x00 | CTRL | rw | [0] restart, write 1 reruns bring-up, reads 0; [1] prbs_en (1); [2] prbs31, 0 = PRBS7 (0) |
| 0x01 | PRE | rw | [2:0] pre-cursor code (0); 7 is applied as 6 |
| 0x02 | POST | rw | [5:0] post-cursor code (0); 48..63 applied as 47 |
| 0x03 | OVERRIDE | rw | [0] zq_pu, [1] zq_pd, [2] level, [3] cmp_trim: use the override register instead of the calibrated code (0) |
| 0x04 | ZQ_PU_OVR | rw | [6:0] (64) |
| 0x05 | ZQ_PD_OVR | rw | [6:0] (64) |
| 0x06 | LEVEL_OVR | rw | [5:0] two's complement (0) |
| 0x07 | TRIM_OVR | rw | [5:0] (32) |
| 0x08 | STATUS | ro | [0] done (tx_en), [1] cmp_trim failed, [2] zq_pu failed, [3] zq_pd failed, [4] level failed, [5] level clamped, [6] busy |
| 0x09 | TIMEOUT | ro | [0] cmp_trim, [1] zq_pu, [2] zq_pd, [3] level: no comparator decision within 16 cycles, or the step's own time-out |
| 0x0A | ZQ_PU | ro | applied zq_pu |
| 0x0B | ZQ_PD | ro | applied zq_pd |
| 0x0C | LEVEL | ro | applied level |
| 0x0D | CMP_TRIM | ro | applied cmp_trim |
| 0x0E | STATE | ro | sequencer state: [2:0] step (0 start, 1 comparator trim, 2 pull-up, 3 pull-down, 4 level trim, 5 data), [3] swapped search |
| 0x10 to 0x15 | PU_A, PU_B, PD_A, PD_B, LVL_A, LVL_B | ro | the straight (A) and swapped (B) codes of steps 2 to 4 |

Bring-up runs after reset and after every restart: comparator trim, pull-up, pull-down, level trim, then data enable (tx_en), with busy set until tx_en rises. A write to CTRL also sets prbs_en and prbs31, so a restart that keeps PRBS7 on is a write of 0x03.

The codes that bring-up finds are held until the next bring-up, so the impedance row holds only at the temperature and supply where bring-up last ran. Codes found on slow silicon at 105 °C and 0.665 V and held at -40 °C and 0.735 V fail it, with the pull-up under 45 ohm (a run on the schematic netlists outside the project's benches, which measure right after a bring-up at their own corner and so never see a held code). Bring-up must therefore be rerun after the temperature or the supply moves, by a write of 0x03 to CTRL (0x01 when tx_data is sent), and tx_en stays low until it ends (datasheet, Registers).

Each step searches its code by successive approximation, and each decision is the majority of 5 comparator strobes. Steps 2 to 4 search once straight and once swapped (cmp_swap) and apply the rounded mean, (A + B + 1) / 2 rounded down. A step fails when A and B differ by more than 6 codes (zq_pu, zq_pd) or 12 codes (level), or when a search ends at the end of its range with the decision still pointing outwards. A failed step applies its clamped mean code all the same and sets its STATUS bit. Level is searched between -31 and +31, and a level search that ends at either end pointing outwards also sets "level clamped". A strobe that gets no decision ends its step with its TIMEOUT bit set, and that step keeps the reset code (zq 64, level 0, cmp_trim 32). A code whose OVERRIDE bit is set is still searched and reported, but the override value is applied. A LEVEL_OVR of -32 is applied as -31.

| bring-up figure | value |
|---|---|
| cmp_clk high | 1 clk cycle |
| decision window | cmp_done high on one of the 16 clk rising edges after the strobe's rising edge; cmp_out is read on the same edge, after two flops each |
| strobes per decision | 5 (majority of 3) |
| settling before a search's first decision | 64 cycles |
| settling before each later decision | 16 cycles |
| decisions per search | 6 (cmp_trim, level) or 7 (zq), and one more when the code ends at the end of its range |
| step time-out | 4096 cycles from the start of the step (parameter STEP_TIMEOUT) |
| longest step that can finish, every decision taking all 16 cycles | about 1,810 cycles |

cmp_out must be settled when cmp_done rises and cmp_done must stay high for at least one clk cycle, because the two are synchronised separately. d32 is 0 while tx_en is low. One clk cycle after tx_en rises, and one cycle after any write to CTRL, d32 carries bits 0 to 31 of the selected sequence from its all-ones seed. tx_ser32 loads each word on the CK2G rising edge 1 ns after the CK500 edge that launched it and sends its bytes 0 to 3 on that edge and the next three.

## Running

The project needs ngspice, xschem, Icarus Verilog, Verilator, Python 3 with venv, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool installed on the machine. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that everything that failed stands on the list of open items in `signoff/pending`.

```
make lane     # venv, netlists, then the typical lane with its figures and eye plot (build/lane/)
make check    # lint, the project's own tests, then signoff run signoff/tx16.toml whole
make crossed  # block benches once at the crossed corners, outside CI (doc/crossed_corners.rst)
make mismatch CORNER=tt  # the mismatch bench at one corner, ten seeds, as CI runs it
make leg-skew-seeds     # the leg_skew bench at ff_m40 over mismatch seeds 11 to 20, outside CI (doc/leg_skew_seeds.rst)
```

`make lane` prints the transient's progress (simulated time against the stop time) every 30 seconds, then the lane's figures, the rows that are still open, and where the run folder and the eye plot (build/lane/eye_tt.png) are. It ends with status 0 when the lane ran and carried its 127 bits without an error, whatever the open rows. On this machine the typical lane takes about 17 minutes of wall time alone (step study at commit 268e231).

`make flow` runs the flow bench alone (about 8 minutes on one thread) and leaves its run in build/signoff/tx16.sim.flow/spec/flow/tt, and `make flow-plot RUN=...` redraws doc/img/flow_layout.png from a run's final GDS in KLayout.

`make step-study` runs the typical lane at 1 ps and at the lane's own step and writes doc/step_study.rst. `make lane-profile` runs a short trial lane at tt with each device group taken out in turn and writes the lane's cost by group (doc/lane_profile.rst, part of doc/step_study.rst). `make logic` runs the logic bench alone, `make lint` lints tx_ctrl and tx_ser32 in Verilator, and `make training-plot DRIVER=build/.../driver.json` redraws doc/img/training.png from a driver characterisation.

`.ci/run` installs the Debian packages that it needs and calls `make check`. On a clean clone of commit dbefc3a with an empty HOME and nothing else running, it ended with SIGNOFF PASS (spec 72 of 72 items, faults 4 of 4 in 428 s) after 37.9 minutes on 8 cores and took 14,787 CPU s (user 14,653 and system 134), against CI's budgets of 30 minutes and 9,000 CPU s. Both are missed, by 7.9 minutes and 5,787 CPU s, and at that CPU time a 2-core machine needs at least 123 minutes, past CI's 120. A later clean-clone run of f5ea670, which changed only documents, took 43.9 minutes and 17,117 CPU s, so the cost also varies by about 16% between runs of the same slice. All of this stays open in `signoff/pending` (ci_cost). The table gives the CPU s that each bench printed in that run beside the plan's budget for it. Every bench makes its own runs, and a lane bench counts its preparation and every transient that it runs side by side.

| bench | CPU s, CI run | budget |
|---|---|---|
| lanes: lane (5 corners, with the single-one lane at tt), lane_ffe_off (2), lane_wire2x (3, two transients each) | 7,424 (3,324, 1,049, 3,051) | 4,400 |
| mismatch | 1,959 (232 to 680 a corner) | 1,000 |
| driver | 1,007 (134 to 237 a corner) | 750 |
| leg_skew | 619 | 500 |
| logic | 295 | 250 |
| model | 483 (92 to 106 a corner) | 200 |
| circuit and logic faults, with the flow's layout fault | 428 s of wall time for the four; no CPU time printed | 300 and 400 of the flow's 800 |
| comparator, replica, tx_cal; channel, retime, mux4, leg_dec and level_dec decks | 373; the decks print no CPU time | 450 |
| flow | 422 | 400 of 800 |
| AMI (in the lane benches) | below 1 a lane | 100 |
| setup, netlists, the project's tests, the decks, the faults and signoff itself | about 2,206, the rest of the total | 200 for build and tests |

Each transient of the lanes took 2.43 to 2.80 CPU s a simulated bit, against the plan's 2, and each preparation 46 to 160 CPU s. The locked limits name three lane benches (lane, lane_ffe_off and lane_wire2x), and signoff runs each bench at each corner on its own, so CI runs 14 transients from 10 preparations: the single-one lane shares the tt lane's preparation, and each doubled-wire lane runs its single-wire reference beside it. The lane's cost by device group is in doc/lane_profile.rst, and the levers tried on it in doc/lane_levers.rst.

## Files

| path | contents |
|---|---|
| `xschem/cells/` | leaf cells: ser2, retime_ff, mux4, clkbuf, predrv, curbuf, sst_leg, leg_dec, level_dec, strongarm, cmp_mux, zq_replica |
| `xschem/cellgen.py` | generator of the predrv, curbuf, sst_leg, leg_dec, level_dec, strongarm, cmp_mux and zq_replica sheets, which it draws |
| `xschem/devices/` | the project's symbols for nmos_rvt, pmos_rvt, nmos_slvt and pmos_slvt |
| `spice/` | hand-written levels above the leaves: tx_serialiser, tx_driver, tx_cal, tx_lane |
| `ami/` | the AMI model of the FFE (C++) and its .ami parameter file |
| `rtl/` | tx_ctrl (registers, bring-up sequencer, code_search, prbs_gen), tx_ser32 and the flow's top tx_logic in SystemVerilog |
| `flow/` | the ORFS configuration, SDC and corner timing script of tx_logic |
| `tb/` | cocotb testbenches of tx_ctrl and tx_ser32, their cases, the bring-up trace and the reset test |
| `txmodel/` | channel (RLGC in scikit-rf and its SPICE ladder), link model, driver characterisation, leg skew, comparator decisions and characterisation, replica curves, calibration model and bring-up, impedance after calibration, mismatch draws and the logic's trim searches, measurements, the IBIS writer and the IBIS-AMI chain |
| `benches/` | signoff's command benches, the cell decks, the crossed-corner runner and the plot scripts |
| `signoff/` | tx16.toml (cells, benches, faults and the project's own rows), the locked tx16.limits.toml, and pending |
| `corners/` | the crossed corners, run outside CI |
| `doc/datasheet.rst` | datasheet of the slice: ports, registers, operating conditions, results at every corner, energy, calibration ranges and plots |
| `doc/` | design review, design failures, model, comparator, impedance calibration, calibration model, mismatch bench, crossed corners, bring-up trace, leg_dec's code map, step study, IBIS-AMI model, plots |
| `tests/` | pytest tests of the measurements, model, channel, driver arithmetic, benches and cell generator; planted faults in tests/faults/ |

## Open items

Everything that is not met or not built yet is listed in `signoff/pending`, which CI prints. CI takes more time and CPU time than its budgets (ci_cost, table above). The leg skew with doubled wire loads exceeds the plan's 2 ps at the slow corners, a stretch row that only reports. With threshold mismatch drawn on the cursor muxes and the driver, the leg skew at ff_m40 exceeds its 2 ps at every one of ten seeds, 4.48 ps at worst (leg_skew_mismatch, doc/leg_skew_seeds.rst).
