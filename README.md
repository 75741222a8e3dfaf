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

RESULTS_TABLE

The bits of the lane runs are 127 PRBS7 bits compared at the far-end pad after the lead-in and the pipeline latency. ngspice's devices are silent in a transient, so a short run proves no low error rate. Rates from the model are estimates with the noise and jitter that `txmodel/model.py` states.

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
