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

The figures below come from one run of `signoff run signoff/tx16.toml` on a clean clone (commit b522baa, 2026-12-20). "Transistors" means the schematic netlists of the leaf cells in ngspice with the ASAP7 BSIM-CMG models; no layout exists yet, so no figure is from an extracted layout. The lane figures are for 127 PRBS7 bits compared at the far-end pad (197 bits simulated in each run, including lead-in, pipeline latency and channel delay).

| figure | limit | tt | ss_m40 | ss_105 | ff_m40 | ff_105 | from |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors (127 bits) | 0 | 0 | 0 | 0 | 0 | 0 | transistors, whole lane |
| far-end eye height (mV) | 60 min, slow | 116.9 | 105.8 | 110.9 | 121.0 | 123.7 | transistors, whole lane |
| far-end eye width (UI) | 0.5 min, slow | 0.863 | 0.865 | 0.784 | 0.856 | 0.796 | transistors, whole lane |
| energy (pJ/bit) | 0.75 max, tt | 0.350 | 0.307 | 0.319 | 0.391 | 0.413 | transistors, whole lane |
| FFE codes pre / post | | 5 / 27 | 6 / 32 | 6 / 34 | 4 / 22 | 4 / 23 | LMS on the model's pulse response |
| zq codes pu / pd | 10 from each end | 56 / 59 | 84 / 88 | 103 / 98 | 20 / 27 | 28 / 33 | driver bench's own sweep |
| untrimmed impedance high / low (ohm) | | 72.2 / 73.4 | 83.6 / 84.6 | 91.4 / 88.9 | 57.9 / 60.5 | 61.2 / 62.9 | transistors, driver bench |
| swing, FFE off (Vppd) | 0.40 min, slow | 0.702 | 0.668 | 0.669 | 0.737 | 0.737 | transistors, driver bench |
| largest de-emphasis (dB) | 9 min, tt and slow | 9.54 | 9.16 | 9.41 | 9.35 | 9.23 | transistors, driver bench |
| largest de-emphasis step (dB) | 1 max | 0.55 | 0.46 | 0.44 | 0.65 | 0.61 | transistors, driver bench |
| model eye height (mV) | | 116.7 | 111.7 | 109.8 | 124.8 | 123.7 | model |
| model eye against the lane (%) | 20 max, slow | 0.2 | 5.6 | 1.0 | 3.1 | 0.0 | model and transistors |
| model eye width at 1e-12 (UI) | | 0.745 | 0.753 | 0.745 | 0.752 | 0.747 | model estimate |
| eye lost to +-3 ps phase skew (mV) | | 26.0 | 25.0 | 26.6 | 26.6 | 27.3 | model |
| rank-1 worst setup or hold margin (ps) | 0 min | 112.4 | 103.7 | 99.6 | 111.3 | 112.6 | transistors, retime bench |
| skew of main, pre and post switch gates (ps) | | 13.2 | 6.0 | 10.1 | 2.8 | 9.3 | transistors, whole lane |
| CPU seconds a simulated bit | | 11.0 | 11.0 | 10.3 | 11.6 | 10.7 | ngspice, whole lane |

![Far-end eye at tt](doc/img/eye_tt.png)

The eye above is the tt lane of the same run (transistors, 127 PRBS7 bits, LMS codes pre 5 and post 27). The channel model loses 15.15 dB at 8 GHz between the pads, and its ngspice ladder matches an FFT of its S21 within 1.45% of the pulse peak (channel bench, tt). The model's error-rate width assumes 1 mV rms of noise and 0.3 ps rms of random jitter at the far end. The FFE-off eye is closed in the model at every corner (about -27 mV), and no lane has run with the FFE off yet. The plan asks for the three cursors to reach the switches within 2 ps. The lane shows up to 13 ps, which stays open in `signoff/pending`.

ngspice's devices are silent in a transient, so 127 error-free bits prove no low error rate. Rates from the model are estimates with the noise and jitter stated above. The lane runs its transient from ramped supplies with `uic` at a largest step of 1 ps, and the zq codes come from the driver bench's own sweep at each corner until the calibration loops exist.

## Running

The project needs ngspice, xschem, Python 3 with venv, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool installed on the machine. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that everything that failed stands on the list of open items in `signoff/pending`.

```
make lane     # venv, netlists, then the typical lane with its figures and eye plot (build/lane/)
make check    # the project's own tests, then signoff run signoff/tx16.toml whole
```

`.ci/run` installs the Debian packages it needs and calls `make check`.

## Files

| path | contents |
|---|---|
| `xschem/cells/` | leaf cells: ser2, retime_ff, mux4, clkbuf, predrv, sst_leg, leg_dec |
| `xschem/devices/` | the project's symbols for nmos_rvt and pmos_rvt |
| `spice/` | hand-written levels above the leaves: tx_serialiser, tx_driver, tx_lane |
| `txmodel/` | channel (RLGC in scikit-rf and its SPICE ladder), link model, driver characterisation, measurements |
| `benches/` | signoff's command benches and the cell decks |
| `signoff/` | tx16.toml (cells, benches, the project's own rows), the locked tx16.limits.toml, and pending |
| `doc/` | design review, design failures, the decoder's code map, plots |
| `tests/` | pytest tests of the measurements, model, channel and driver arithmetic |

## Open items

Everything that is not met or not built yet is listed in `signoff/pending`, which CI prints. The calibration loops, the comparator, the logic, the flow and the IBIS-AMI model are not built yet. Until the loops exist, the zq codes of each corner come from the driver bench's own sweep at that corner, not from a calibration.
