Calibration model and impedance after calibration
=================================================

tx_ctrl calibrates the driver against a model of its analog side, one model
for each corner (``txmodel/calibration.py``). The model is made of three
block runs at that corner:

.. list-table::
   :header-rows: 1

   * - part
     - run
     - what the model takes from it
   * - driver
     - ``driver.measure_branches``, two transient sweeps of tx_driver
     - the I-V curve of every branch of both sides, for the mid-level pads
   * - zq_replica
     - ``replica.curves``, one DC sweep of the cell
     - the current of replica A, replica B and the pull-down replica against
       node voltage, for every code 0 to 127
   * - comparator
     - ``comparator.characterise``
     - input-referred offset at trim 32, trim step, and the time from the
       clk's rising edge to done at 1 mV

The logic bench takes all three at every corner and closes tx_ctrl's loops
around them in cocotb. The driver bench and the lane bench take the same
model at their own corner and run tx_ctrl's bring-up on it in Icarus
(``bringup.run_bringup``), and they take the codes that the logic applies.
Each of these benches makes the three runs itself, in its own run folder,
so a bench's figures come from exactly what it simulated.

Replica nodes
-------------

The replica currents are positive in normal use: the pull-ups deliver current
into their node and the pull-down draws it. The two nodes that the comparator
reads against VDD/2 are solved on those curves:

- node zq, replica A at zq_pu against the reference: I_A(zq_pu, V) = V / (400 rref_factor)
- node pdn, replica B at zq_pu against the pull-down replica at zq_pd:
  I_B(zq_pu, V) = I_down(zq_pd, V)

Replica A and the pull-down replica are drawn a quarter unit weak, which is
half a trim LSB at the replica's scale. A search keeps the highest code below
its crossing, so the weak replica puts that code on the nearest one rather
than up to a whole code low. Replica B is exact because it holds the pull-up
code that the pull-down is matched to.

The mid-level pads (level trim) still come from the driver's branch curves,
solved across the load (100 ohm in the driver and lane benches, with the
channel's DC resistance added in the logic bench).

A search's expected code is the first crossing of its node with VDD / 2. At
ss_105 replica A steps back by about a quarter of a code at every 16-code
carry (doc/failures.rst), so a step back of less than half the mean step is
taken as flat there.

Comparator
----------

``comparator.characterise`` finds the comparator's thresholds from
transistor decisions through cmp_mux, with both inputs at VDD / 2 through the
pads' path. The model takes:

.. list-table::
   :header-rows: 1

   * - model setting
     - value
   * - offset
     - ``offset_v``, at trim 32 (out = 1 when v_pos - v_neg + offset_v > 0)
   * - swapped offset
     - ``offset_swapped_v`` less ``offset_v``, added when cmp_swap is set
   * - trim step
     - ``trim_step_v``; the residue after trim is the offset + (cmp_trim - 32) step
   * - decision time
     - ``decision_s`` in cycles of the 500 MHz clk (100 ps is 0.05 cycles)
   * - noise
     - 0.2 mV rms, a stand-in with a fixed seed (1 in the bring-up, 7 in the
       logic bench's cases)

ngspice's transient is noiseless, so no run gives the comparator's noise, and
every bench that prints the comparator says that this figure is a stand-in.
The logic bench's offset cases (design review R1) replace the measured offset
with 0, ±5, ±12.5 and ±37.5 mV and keep the rest of the measured comparator.
The swap-and-average cancels the offset that both paths share, and half the
difference of the two paths is left in the mean code.

Impedance after calibration
---------------------------

The driver bench takes the model of its corner from the shared runs and
runs tx_ctrl's bring-up on it. At the codes found (zq_pu, zq_pd, level) and with
the FFE off (pre = post = 0) it then measures the transistors
(``txmodel/output_impedance.py``):

1. An operating point of two tx_driver instances, one in each data state,
   each into its own 100 ohm differential load, gives the levels of both pads.
2. A DC sweep forces every pad by a source at -4, 0 and +4 mV around its own
   level, and the side's own current is read from that source.
3. The impedance is -dV/dI from a least-squares line through the three points.

Each side gives a pull-up impedance at its high level and a pull-down
impedance at its low level. ``zout_high_ohm`` and ``zout_low_ohm`` are the side
farther from 50 ohm, and the bench prints both sides as well.

Error stack
-----------

The bench splits the error of each side into the causes that the impedance
budget lists. It follows the loop step by step on the corner model, keeping
each step's fractional code, and takes each cause as the change of the
driver's own impedance (from its branch curves, at the level it takes into
100 ohm) between two neighbouring steps. The causes therefore add up to the
model's total error at the applied codes, which is printed beside the error
measured on transistors.

A search aims at its crossing less half a code, because of the floor and the
weak replicas. For the pull-up the steps are:

.. list-table::
   :header-rows: 1

   * - cause
     - step that it ends at
     - budget (%)
   * - replica scale and bias point
     - crossing of node zq with exactly 400 ohm at pin zq
     - 3.0
   * - reference
     - the same with 400 rref_factor
     - 1.0
   * - comparator residue
     - mean of the straight and swapped crossings with the residue after trim
     - 0.2
   * - quantisation
     - the applied zq_pu
     - 0.4
   * - level trim
     - the applied level code
     - 1.2

The pull-down starts from its own replica against an ideal 400 ohm pull-up,
then replaces that pull-up by replica B at each of the pull-up's steps in
turn, and ends with its own residue, quantisation and level trim:

.. list-table::
   :header-rows: 1

   * - cause
     - step that it ends at
     - budget (%)
   * - replica scale and bias point
     - crossing of node pdn against 400 ohm to VDD
     - 3.0
   * - replica to replica
     - replica B at the pull-up's replica step
     - 0.8
   * - pull-up reference
     - replica B at the pull-up's reference step
     - 1.0
   * - pull-up comparator residue
     - replica B at the pull-up's residue step
     - 0.2
   * - pull-up quantisation
     - replica B at the applied zq_pu
     - 0.4
   * - comparator residue
     - mean of the straight and swapped crossings with the residue
     - 0.2
   * - quantisation
     - the applied zq_pd
     - 0.4
   * - level trim
     - the applied level code
     - 1.2

As an example, the tests build a driver of ideal resistors whose side makes
50 ohm with 94 pull-up units at code 60. With an exact replica A (no quarter
unit taken off) the search aims half a code low, and the stack shows +0.27%
under replica scale and bias point, which quantisation takes back because the
crossing sits on a whole code. A step whose crossing lies past an end of the
code range is taken at that end, and the bench names it.

Results
-------

The driver bench was run alone at every corner with ``signoff sim
signoff/tx16.toml driver --corner CORNER``. Every figure is from the
schematic netlists in ngspice, and the codes come from tx_ctrl in Icarus on
the corner model built in the same run. The tt and ss_105 runs had the
comparator cells of commit bb5449a and the others those of commit 7556e5a,
whose characterisation in the logic bench gave the same tt and ss_105
figures.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_m40
     - ss_105
     - ff_m40
     - ff_105
   * - zout_high_ohm (worst side)
     - 49.72 (p)
     - 49.30 (n)
     - 49.28 (n)
     - 50.39 (p)
     - 50.44 (p)
   * - zout_low_ohm (worst side)
     - 49.57 (p)
     - 49.38 (p)
     - 49.26 (p)
     - 50.25 (n)
     - 50.24 (p)
   * - high, side p / side n (ohm)
     - 49.72 / 49.72
     - 49.36 / 49.30
     - 49.34 / 49.28
     - 50.39 / 50.31
     - 50.44 / 50.44
   * - low, side p / side n (ohm)
     - 49.57 / 49.57
     - 49.38 / 49.44
     - 49.26 / 49.31
     - 50.17 / 50.25
     - 50.24 / 50.24
   * - codes zq_pu / zq_pd / level / cmp_trim
     - 57 / 61 / 0 / 31
     - 87 / 90 / -1 / 31
     - 106 / 101 / -1 / 31
     - 19 / 26 / -1 / 31
     - 27 / 32 / 0 / 31
   * - driver's own nearest codes zq_pu / zq_pd
     - 56 / 59
     - 84 / 88
     - 103 / 98
     - 20 / 27
     - 28 / 33
   * - model error high, side p / n (%)
     - -0.57 / -0.57
     - -1.29 / -1.41
     - -1.34 / -1.45
     - +0.77 / +0.60
     - +0.86 / +0.86
   * - measured error high, side p / n (%)
     - -0.56 / -0.56
     - -1.28 / -1.39
     - -1.32 / -1.44
     - +0.78 / +0.62
     - +0.88 / +0.88
   * - model error low, side p / n (%)
     - -0.85 / -0.85
     - -1.23 / -1.11
     - -1.46 / -1.36
     - +0.34 / +0.51
     - +0.49 / +0.49
   * - measured error low, side p / n (%)
     - -0.86 / -0.86
     - -1.24 / -1.13
     - -1.48 / -1.37
     - +0.34 / +0.50
     - +0.49 / +0.49
   * - bench CPU (s)
     - 504
     - 593
     - 515
     - 628
     - 286

The model's totals agree with the transistors within 0.03 points at every
corner. The largest single cause is the reference (-0.94 to -1.01% at SS and
+1.01 to +1.05% at FF, where the corners pair the 1% resistor the hard way),
then the quantisation (at most 0.39%) and the replica scale and bias point
(-0.12 to -0.30%). Every cause stays within its budget except the reference
at the fast corners and at ss_m40, which reaches 1.01 to 1.05% against 1.0%,
because a code moves the replica's current and the driver's impedance by
slightly different fractions. The totals stay within a third of their
budgets. The driver's own nearest codes are those of its sweep of branch
curves (rows zq_pu_margin and zq_pd_margin), which the bring-up does not use.

The logic bench (``signoff sim signoff/tx16.toml logic``) built the model of
every corner and ran its 55 tests with no failure, the R1 offset cases within
one code of their offset-free runs among them. The corner models took 1,010
of its 1,094 CPU seconds, most of it in the five comparator
characterisations. In CI on a clean clone of commit 2e85ffc it ran 57 tests,
``search_first_trial`` and ``step_timeout`` among them, with no failure, and
read every corner's model from the runs that the other benches had made
(80 CPU s of its own). The comparator that they gave:

.. list-table::
   :header-rows: 1

   * - corner
     - offset straight / swapped (mV)
     - trim step (mV)
     - decision (ps)
   * - tt
     - +0.06 / -0.06
     - 1.619
     - 77
   * - ss_m40
     - +0.05 / -0.05
     - 1.528
     - 108
   * - ss_105
     - +0.05 / -0.05
     - 1.528
     - 112
   * - ff_m40
     - +0.08 / -0.08
     - 1.734
     - 53
   * - ff_105
     - +0.07 / -0.07
     - 1.715
     - 59

The typical lane (``signoff sim signoff/tx16.toml lane --corner tt``,
transistors, 127 PRBS7 bits compared) took zq_pu 57, zq_pd 61 and level 0
from both of its bring-ups on this model, the same codes as the driver bench,
and carried its bits with no error (eye 127.84 mV and 0.892 UI).

Runs of the model
-----------------

Every bench that needs the model makes its three runs in its own run folder
(``calibration.measure`` with the bench's folder), and nothing is kept
between benches or corners. A rerun of one bench, a planted fault or a
corner therefore sees exactly what it simulated, and each bench's printed
CPU time is its own. The driver bench and the lane benches pass in the branch
curves that they have already measured, so each run is made once inside a
bench. The comparator runs make only the figures that the model reads: the
DAC at codes 0, 32 and 63, which guess the threshold searches, and a timing
run of two strobes, which give the decision time both ways. The logic bench
makes the model of all five corners in its own folder.

Planted fault
-------------

``tests/faults/replica_b_main_weight.patch`` sizes the FFE block of replica B
for the main leg's 10 units in place of 8, a slip of one group to another
weight. B then holds 16 driver units more than replica A at every code, and
the pull-down search matches the pull-down replica to it. Run alone at ff_m40
on a patched copy, the driver bench found zq_pd 59 where the unpatched cell
gives 26, and zout_low fell to 41.34 ohm (-17.3%, the limit is 45 ohm), with
the stack putting -17.8% under replica to replica. zout_high stayed at 50.42
ohm. Earlier runs of the same path outside signoff, with the comparator
replaced by a stand-in, gave 41.3 to 44.2 ohm at the other four corners
(44.2 ohm at ss_105, where zq_pd clips at 127).

The fault check now plants it against the tx_cal bench, which runs at tt
alone. The bench strobes tx_cal on either side of the driver's own crossings
rather than the replicas'. On a patched copy the strobe at zq_pd 63, above
the driver's pull-down crossing at 59.30, saw pdn 25.6 mV above vdd/2 (3.1 mV
below on the clean cell) and decided high, so tx_cal_decision_errors went
from 0 to 1. The replica bench at tt gives replica_up_error_pct -14.8%
against 0.0% on the same copy.
