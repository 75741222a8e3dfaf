Bring-up trace
==============

The trace below shows tx_ctrl bringing the slice up at ss_105, one point per
clk cycle. It is the RTL in Icarus under cocotb (``tb/trace_tb.py``), with
the comparator and the replicas of ``txmodel.calibration`` answering every
strobe. Those are the model's stand-ins as they are on the main line, built
from the branch curves of the transistor driver, and not a transistor
comparator or replica. The branch curves come from the driver sweeps of
``signoff sim signoff/tx16.toml model --corner ss_105``.

.. image:: img/training_trace_ss_105.png

We gave the model comparator 5 mV of offset and 0.2 mV rms of noise (seed 1),
so that the comparator trim has some work to do. The shaded spans are the
searches of each code, green with the comparator inputs straight and orange
with them swapped. Each search starts from its midpoint and halves its step
on every decision, and every decision is the majority of five strobes.

.. list-table::
   :header-rows: 1

   * - code
     - straight (A)
     - swapped (B)
     - applied
   * - cmp_trim
     -
     -
     - 28
   * - zq_pu
     - 107
     - 104
     - 106
   * - zq_pd
     - 99
     - 101
     - 100
   * - level
     - 3
     - -4
     - 0

The whole bring-up took 2,112 cycles and 230 strobes, and STATUS read 0x01
(done, no step failed). The trim leaves -1 mV of the 5 mV offset (cmp_trim
28 at 1.5 mV a step), which the level search turns into 7 codes between its
straight and swapped results. The mean cancels it, as intended. The zq codes
106 and 100 are those that the lane took from tx_ctrl at ss_105.

Note that for one clk cycle at the start of each search, the code port being
searched shows the search engine's last trial of the step before: zq_pu reads
29 at cycle 273, zq_pd 105 at cycle 891 and level +5 at cycle 1,509, each
before its search loads its first trial. The comparator is strobed only after
64 cycles of settling, so no decision sees it, but the transistor legs would
follow that code for 2 ns.

To draw another corner, run a model or driver bench there and give its run
folder to ``make training-trace RUN=...``. The JSON beside the picture holds
every change of the recorded ports, so the plot can be redrawn with
``benches/training_trace_plot.py`` alone.
