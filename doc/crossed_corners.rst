Crossed corners
===============

The locked corners pair each process with its own end of the supply and of
the resistor and capacitor spread: slow transistors with 0.665 V and
resistors 15% high, fast ones with 0.735 V and resistors 15% low. The
specification's ranges also allow the crossings, and before the corners
count as closed every block's shortest bench runs once at each of them. CI
never runs these, because CI runs every configuration in ``signoff/`` and the
crossings live in ``corners/tx16_crossed.toml``, which includes
``signoff/tx16.toml`` and adds four corners.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
     - rfactor and cfactor
     - rref_factor
   * - ss_hv_m40
     - SS
     - 0.735 V
     - -40 °C
     - 1.15
     - 0.99
   * - ff_lv_105
     - FF
     - 0.665 V
     - 105 °C
     - 0.85
     - 1.01
   * - ss_rclow_105
     - SS
     - 0.665 V
     - 105 °C
     - 0.85
     - 0.99
   * - ff_rchigh_m40
     - FF
     - 0.735 V
     - -40 °C
     - 1.15
     - 1.01

The first two cross the supply against the process and keep the resistors,
capacitors and reference as in the locked corner of that process. The other
two cross the resistors and capacitors against the transistors, and the
reference stays paired with the process as in the locked corners.

* ss_rclow_105 runs at 0.665 V and 105 °C because the switches are then as
  weak as the ranges allow, so with the resistors 15% low they carry the
  largest share of each leg's resistance that the slice can see.
* ff_rchigh_m40 runs at 0.735 V and -40 °C because the gates are then as fast
  as the ranges allow, so the wire loads and resistors 15% high set the
  largest part of each gate's delay and of each leg's resistance.

Every corner keeps vth_sigma_1fin at 0.025.

Running them
------------

``make crossed`` runs ``benches/crossed_run.py``, which calls
``signoff sim corners/tx16_crossed.toml BENCH --corner CORNER`` once for each
bench and crossing, two benches at a time and never one bench at two corners
at once (each call empties that bench's run folder). Every call's output goes
to ``build/crossed/runs/BENCH/CORNER.log`` with its exit code, and its run
folder is copied beside it. The script then writes
``doc/crossed_corners_table.rst`` from those logs. ``make crossed REUSE=1``
keeps the runs that already printed their figures.

The benches are retime, mux4, leg_dec, driver, leg_skew, model, comparator,
replica and tx_cal. The channel bench is left out because no corner changes
the channel, the logic bench because it simulates no transistor corner, and
the lanes because they are whole-lane runs, not block benches. The mismatch bench was
not on the main line when these runs were made, so it has not run here.

Reading the table
-----------------

signoff prints a verdict for every row of a bench at the corner it is asked
for, and the table quotes it in brackets (for example "met on the
schematic"). It does so for rows whose locked corners leave the crossing out
as well, such as swing at the fast process, so the column of locked corners
says where the row binds. A figure marked "(table)" would be one that had no
verdict from signoff at that corner, standing beside the locked row's limit
for the reader to compare, so that comparison would be the table's and not
signoff's. No row needed it in these runs. "not measured" is signoff's word
for a row that it took no figure for. The model rows (skew_cost,
model_eye_height and model_width_1e12) are figures of the model, made from
the transistor driver that the model bench characterised at that corner.

signoff sim exits 1 whenever a row of the bench was not measured. The driver
bench does so at every corner, locked ones included, because zout_high and
zout_low wait for the transistor comparator and replica. At the fast crossings
it also skips the de-emphasis sweep, whose rows bind at typical and slow
process only. A run whose log holds the bench's figures is counted as run,
whatever the exit code.

Results
-------

The runs in the table were made on this branch, one bench at a time on each
of two cores. retime, mux4 and leg_skew ran on main's commit c2d8b48, leg_dec
and replica after the merge of main at c293542, comparator after the merge of
83acc90, tx_cal at every crossing and replica again at ff_rchigh_m40 after
the merge of 00a3b51, and driver and model after the merge of 2c9e445, which
shortened the driver's data run. driver and model had also run at c2d8b48
and printed the same figures then, apart from CPU time. The driver ran once
more at ss_rclow_105 and ff_rchigh_m40 after the merge of aa5bc1f, whose
driver bench measures the impedance at the codes of a bring-up on the
corner's calibration model, and at ss_hv_m40 and ff_lv_105 after the merge
of 46d2afc. The leg_skew and
retime runs at ss_hv_m40 were made again after c293542 because the first
runs' exit codes were not kept, and they too printed the same figures. The
merges added and changed the calibration cells (strongarm, cmp_mux,
zq_replica) and the calibration benches, and changed none of the cells that
the other benches use.

Every block bench ran at every crossing, and every row that signoff judged
there was met. The rows that were not measured are these:

* The de-emphasis rows other than deemph_zero at the two fast crossings,
  where the driver bench skips its post-code sweep.

The impedance after a bring-up at the crossing itself is met at every
crossing: zout_high and zout_low are 49.41 and 49.43 ohm at ss_hv_m40, 50.33
and 50.12 ohm at ff_lv_105, 49.19 and 49.34 ohm at ss_rclow_105, and 50.52
and 50.56 ohm at ff_rchigh_m40. Codes carried over from another condition
are not measured here (datasheet, Registers). The mismatch bench, the
lanes and the logic bench were not run at the crossings (the lanes and the
logic bench by design, the mismatch bench for its cost).

The figures nearest their limits are the leg skew at ff_rchigh_m40 (1.63 ps
against 2 ps, where the locked ff_m40 gave 1.81 ps in CI), the smallest zq
code margin (32 codes in the replica bench at ff_lv_105 against 10), and the
swing at ff_lv_105 (0.667 Vppd against 0.40 Vppd, a row that binds only at the
slow corners). In the comparator the upper trim reach is 47.1 mV at
ss_rclow_105 (at least 45 mV), the largest trim step 1.76 mV at ff_rchigh_m40
(at most 2 mV), and out settles 3.8 ps before done at ff_rchigh_m40. The leg
skew with doubled wire loads, a reported row, reaches 2.25 ps at
ss_rclow_105. The model eye at the LMS codes lies between 128.9 mV
(ss_rclow_105) and 144.1 mV (ss_hv_m40).

Failures on the way
-------------------

Three runs failed or went unmeasured before the benches were mended on the
main line. They are listed here because each was found at a crossing.

* tx_cal at ff_rchigh_m40 (commit c293542) printed no figure. Its transient
  aborted at 8.005 ns of 9 ns with "Timestep too small" at node zqpu0, while
  the same bench ran at the locked ff_m40 and its stored deck ran to 9 ns at a
  1 ps largest step. From commit 00a3b51 the bench runs again at a shorter
  step when it stalls, and it met its row there with 0 decision errors
  (57.0 ps delay, 74 CPU s).
* tx_cal at every crossing (commit 83acc90) stopped with AttributeError,
  because the comparator merge had renamed ``comparator.MAX_STEP``. The same
  commit 00a3b51 mended it.
* replica_curves at ff_rchigh_m40 (commit c293542) was not measured although
  the bench printed curve_node_error_mv = 0.002213, because signoff took a
  value that small for one printed without its unit prefix. From commit
  00a3b51 the bench lists the figure in ``as_printed``, and the row is met
  with 0.0022 mV.

.. include:: crossed_corners_table.rst
