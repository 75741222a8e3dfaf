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

The benches are retime, mux4, leg_dec, driver, leg_skew and model. The
channel bench is left out because no corner changes the channel, the logic
bench because it simulates no transistor corner, and the lanes because they
are whole-lane runs, not block benches.

Reading the table
-----------------

signoff prints a verdict for every row of a bench at the corner it is asked
for, and the table quotes it in brackets (for example "met on the
schematic"). It does so for rows whose locked corners leave the crossing out
as well, such as swing at the fast process, so the column of locked corners
says where the row binds. A figure marked "(table)" had no verdict from
signoff at that corner, and it stands beside the locked row's limit for the
reader to compare. That comparison is the table's, not signoff's. "not
measured" means the bench printed no figure for the row.

signoff sim exits 1 whenever a row of the bench was not measured. The driver
bench does so at every corner, locked ones included, because zout_high and
zout_low wait for the transistor comparator and replica. At the fast crossings
it also skips the de-emphasis sweep, whose rows bind at typical and slow
process only. A run whose log holds the bench's figures is counted as run,
whatever the exit code.

Results
-------

.. include:: crossed_corners_table.rst
