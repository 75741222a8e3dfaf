Bring-up trace
==============

The trace below shows tx_ctrl bringing the slice up at ss_105, one point per
clk cycle. It is the RTL in Icarus under cocotb (``tb/trace_tb.py``) against
the corner's calibration model, which answers every strobe. That model is the
one that the logic bench built at ss_105 in the CI run on a clean clone of
commit 276b5fd: the driver's branch curves, the zq_replica curves and the
comparator cells' offset, trim step and decision time, all from transistor
runs at that corner.

.. image:: img/training_trace_ss_105.png

We replaced the comparator's measured offset (+0.05 mV) with 5 mV, so that
the comparator trim has some work to do, and the model adds 0.2 mV rms of
noise (seed 1) as a stand-in, because ngspice's transient is noiseless. The
shaded spans are the searches of each code, green with the comparator inputs
straight and orange with them swapped. Each search starts from its midpoint
and halves its step on every decision, and every decision is the majority
of five strobes.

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
     - 108
     - 104
     - 106
   * - zq_pd
     - 99
     - 102
     - 101
   * - level
     - 4
     - -5
     - 0

The whole bring-up took 1,856 cycles and 230 strobes, and STATUS read 0x01
(done, no step failed). The trim leaves about -1.1 mV of the 5 mV offset
(cmp_trim 28 at 1.53 mV a step), which the searches turn into 4 zq_pu codes,
3 zq_pd codes and 9 level codes between their straight and swapped results.
The means cancel it, as intended. The lane of the same CI run, whose
bring-up had the measured offset, applied zq_pu 106 and zq_pd 100 at ss_105.

Each searched port goes from its applied code straight to the search's first
trial (cmp_trim 32, zq_pu and zq_pd 64, level 0) on the edge that launches the
search. An earlier tx_ctrl showed the last trial of the search before for one
cycle there (zq_pu 29 at cycle 243 in this trace), and the legs would have
followed it for 2 ns. The logic bench's ``search_first_trial`` test checks the
launch of every search.

To draw another corner, run the logic bench and give its models folder and the
corner to ``make training-trace MODELS=... CORNER=...``. The JSON beside the picture holds
every change of the recorded ports, so the plot can be redrawn with
``benches/training_trace_plot.py`` alone.
