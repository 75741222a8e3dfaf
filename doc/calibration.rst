Impedance calibration
=====================

The driver's impedance is trimmed by two 7-bit codes, zq_pu for the pull-up
trim legs and zq_pd for the pull-down trim legs, and tx_ctrl finds both at
bring-up with one StrongARM comparator. The analog side of that loop is
tx_cal (``spice/tx_cal.sp``). It holds the impedance replicas (zq_replica),
a VDD/2 reference, the comparator's input mux (cmp_mux) and the comparator
(strongarm). On the bench, pin zq carries the 400 ohm 1% reference resistor
to ground. The codes are held between bring-ups, so they must be found again
after the temperature or the supply moves (datasheet, Registers).

The pull-up step runs in mode 10. Replica A, an eighth of one side's pull-up,
works against the reference at pin zq, and the comparator sees zq against
VDD/2. When A has the reference's resistance, zq sits at VDD/2 and the
driver's pull-up is 400 / 8 = 50 ohm. The pull-down step runs in mode 11.
Replica B, a second copy of the pull-up that holds the zq_pu code just found,
works against the pull-down replica at node pdn, so the pull-down is matched
to the pull-up and not to the reference again.

Replicas
--------

zq_replica is a leaf cell drawn by ``xschem/cellgen.py``. Each replica is
built from the driver's unit slice at 1/8 scale: a pull-up unit is 8 pmos
fins and ru, a pull-down unit 7 nmos fins and rd, and the cell's parameters
ru, rd, rswp and rswn default to tx_driver's values (a test holds them
equal). The 64 FFE units become 8 units, and the trim legs 0.5 to 32 become
0.0625 to 4 units.

.. list-table::
   :header-rows: 1

   * - replica
     - between
     - legs (units)
     - conducts in mode
   * - A
     - vdd and zq
     - 7 and 31/32, trim 0.0625 to 4 at zq_pu
     - 10
   * - B
     - vdd and pdn
     - 8, trim 0.0625 to 4 at zq_pu
     - 11
   * - pull-down
     - pdn and vss
     - 7 and 31/32, trim 0.0625 to 4 at zq_pd
     - 11

A leg under one unit scales its switch with the weight, rounded to whole
fins and at least one, and its resistor makes up the unit's total with the
switch at its nominal resistance. For example the 0.125-unit pull-up leg is
one fin and 8 ru, exactly an eighth of the driver's 1-unit leg, and the
0.0625-unit leg is one fin with the resistor that copies the driver's
0.5-unit leg. This is not what the driver does. Its fractional legs keep the
unit switch so that their predrv sees a unit's load, which a static replica
does not need. We first built the replica the driver's way, and at ss_105 the
four legs under a unit then conducted more than the 1-unit leg, because a
slow switch is a smaller share of a leg with a large resistor. The zq node
fell at six code steps (15 to 16, 31 to 32 and so on).

The gates are static CMOS of one fin, driven by the code bits and the mode.
Nothing conducts in modes 00 and 01, and the cell then draws 0.14 to 0.38 uA
over the corners with every code bit set.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - zqpu0 to zqpu6, zqpd0 to zqpd6
     - in
     - trim codes, static during a decision
   * - mode0, mode1
     - in
     - 10 turns A on, 11 turns B and the pull-down on
   * - zq
     - inout
     - replica A's node and the reference resistor
   * - pdn
     - inout
     - node of B against the pull-down replica
   * - vdd, vss
     - supply
     -

Parameters are wire (0.15f) and ru, rd, rswp, rswn.

The half-LSB shift
------------------

code_search keeps the highest code whose node is still on the near side of
VDD/2, which is the floor of the crossing. The straight and swapped searches
give the same floor when the comparator has no offset, and their rounded
mean keeps it. An exact replica therefore applies a code up to one whole code
below the driver's nearest code. At ff_m40 the driver's own pull-up crossing
is 18.85, and a search on the exact replica B keeps 18.

To fix this, replica A and the pull-down replica are a quarter unit weaker at
the driver's scale (1/32 unit in the replica), which is half of the 0.5-unit
trim LSB. Their crossings move up by half a code, and the floor of the
shifted crossing is the nearest code of the unshifted one. Each FFE block is
7 units and a 31/32-unit leg in place of 8 units. B stays exact because it
stands in for the pull-up at the code that is applied.

.. image:: img/zq_rounding.png

The figure shows the code that each search keeps less the driver's own
fractional crossing of the same condition, large-signal at VDD/2 (pull-up
against 400 ohm times rref_factor over 8, pull-down against the driver's own
pull-up at the applied zq_pu). Every point is from the schematic through the
replica bench (runs below). The pull-up and pull-down searches land within
half a code of the driver's crossing at every corner except the ss_105
pull-down, which keeps 100 for a crossing at 100.56, 0.06 code past the
half. Its shift there came out at 0.39 code rather than 0.5, probably because
the pull-down legs under a unit cannot take exactly 7/8 of a fin per eighth
of a unit. The crosses are the same search on B, which falls a whole code low
at ff_m40.

The shift removes the truncation only. The reference is paired with each
extreme the hard way (396 ohm at SS, 404 ohm at FF), and the replicas match
the driver large-signal at VDD/2, where the impedance rows judge it
small-signal at the data level. At ss_m40 the driver's 50 ohm crossing at
the high level is 84.32 against 87.12 at the replica's condition, and these
terms are the reference and bias point rows of the impedance budget.

tx_cal
------

tx_cal holds zq_replica, the divider, cmp_mux and strongarm. The divider is
two 10 kohm resistors, which draw 35 uA, with 1 pF on vmid against the
comparator's kickback. Its 5 ns time constant is settled long before
bring-up starts. cmp_sel 01 passes zq (mode 10) or pdn (mode 11) against
vmid, 10 passes txp against txn, and cmp_swap exchanges the comparator's
inputs.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - zqpu0 to zqpu6, zqpd0 to zqpd6, mode0, mode1
     - in
     - trim codes and mode, to zq_replica (mode0 also to cmp_mux)
   * - txp, txn
     - in
     - pads, for the level trim
   * - zq
     - inout
     - reference resistor to ground
   * - cmp_clk, cmp_sel0, cmp_sel1, cmp_swap, cmp_trim0 to cmp_trim5
     - in
     - comparator strobe, input select, polarity and offset trim
   * - cmp_out, cmp_done
     - out
     - decision and its valid flag
   * - vdd, vss
     - supply
     -

The parameter wcal (0.15f) sets the wire loads of the cells and of tx_cal's
own nets.

The tx_cal bench (``benches/tx_cal_bench.py``) strobes tx_cal at tt with
cmp_sel 01 and trim 32, four times in one run: in mode 10 at zq_pu 53 and 60
(zq 3.77 mV below and 2.98 mV above VDD/2 by the curves), then in mode 11
with zq_pu 56 at zq_pd 56 and 63 (pdn 3.65 mV above and 3.07 mV below). All
four decisions are right, and done rises within 75 ps of the strobe
(``signoff sim signoff/tx16.toml tx_cal --corner tt`` at commit f87004f,
schematic). zq in the
deck matches the curves within 0.01 mV. vmid is still 1.2 mV low at the first
strobe, because the bench starts from ramped supplies and the decoupling
recovers with its 5 ns time constant.

Replica bench
-------------

The replica bench (``benches/replica_bench.py``, product code in
``txmodel/replica.py``) runs at every corner in about a minute of CPU:

- ``curves()`` sweeps one node from 0 to VDD in one DC run, with one replica
  in mode 10 and one in mode 11, every code bit set, and both node pins on
  the swept node. With the node held by a source every leg sees the same
  voltage whatever the others do, so each code's current is the sum of its
  legs' on curves and the other legs' off curves, read from the resistors.
  The result holds volts and up_a, up_b and down for every code (in A,
  positive in use) and is saved as curves.npz in the run folder.
- The code run is a transient of one replica with the reference on zq, in
  which the code goes through its 128 states in Gray order: zq at every
  zq_pu, then pdn at every zq_pd with B at the code that the pull-up search
  keeps. The crossings and the codes come from these nodes.
- An operating point of the cell in modes 00 and 01 gives the supply current.
- One DC sweep of tx_driver in modes 10 and 11, pre = post = 0 and level 0,
  gives side p's pull-up and pull-down at every code, from just below the low
  level to just above the high level. The replica's small-signal impedance
  over 8 is compared with the driver side's at VDD/2 and at the data level
  (3/4 and 1/4 of VDD, the levels of 50 ohm into 100 ohm differential).

The calibration model reads the curves. It solves node A against
400 times rref_factor and pdn from B at zq_pu against the pull-down at
zq_pd (``Curves.node_a`` and ``Curves.node_pdn``).

Results
-------

Each column is one run of ``signoff sim signoff/tx16.toml replica --corner
CORNER`` on the cells of commit 3ee2989 (schematic, transistors). The pull-up
errors are those of replica B, which is an exact eighth. The pull-down
replica carries its quarter-unit shift, which is 0.2 to 0.3% of the
impedance at these codes. ``make zq-rounding`` repeats the five runs and
draws the figure again.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_m40
     - ss_105
     - ff_m40
     - ff_105
   * - replica A crossing of vdd/2, zq_pu
     - 56.88
     - 87.61
     - 106.66
     - 19.37
     - 27.54
   * - zq_pu code that the search keeps
     - 56
     - 87
     - 106
     - 19
     - 27
   * - the same search on replica B, no shift
     - 56
     - 87
     - 106
     - 18
     - 27
   * - driver's own zq_pu crossing at vdd/2
     - 56.39
     - 87.12
     - 106.25
     - 18.85
     - 27.05
   * - pdn crossing of vdd/2, zq_pd
     - 59.78
     - 90.57
     - 100.95
     - 26.09
     - 31.83
   * - zq_pd code that the search keeps
     - 59
     - 90
     - 100
     - 26
     - 31
   * - driver's own zq_pd crossing at vdd/2
     - 59.30
     - 90.11
     - 100.56
     - 25.56
     - 31.36
   * - driver's 50 ohm crossing at the high level, zq_pu
     - 55.98
     - 84.32
     - 102.97
     - 20.12
     - 28.35
   * - driver's 50 ohm crossing at the low level, zq_pd
     - 59.41
     - 87.60
     - 97.97
     - 26.79
     - 32.79
   * - replica B against the pull-up, vdd/2 (%)
     - 0.000
     - 0.001
     - 0.002
     - 0.000
     - 0.002
   * - replica B against the pull-up, high level (%)
     - 0.000
     - 0.000
     - 0.002
     - 0.000
     - 0.002
   * - pull-down replica against the pull-down, vdd/2 (%)
     - 0.212
     - 0.166
     - 0.159
     - 0.316
     - 0.238
   * - pull-down replica against the pull-down, low level (%)
     - 0.259
     - 0.219
     - 0.195
     - 0.352
     - 0.296
   * - monotonicity violations
     - 0
     - 0
     - 0
     - 0
     - 0
   * - zq_pu and zq_pd margin (codes)
     - 56 and 59
     - 40 and 37
     - 21 and 27
     - 19 and 26
     - 27 and 31
   * - supply current in modes 00 and 01 (uA)
     - 0.16
     - 0.14
     - 0.26
     - 0.16
     - 0.38
   * - curves against the code run (mV)
     - 0.011
     - 0.013
     - 0.033
     - 0.004
     - 0.011
   * - CPU time (s)
     - 52
     - 45
     - 63
     - 55
     - 68

Every row that the project holds on these figures is met at every corner:
no monotonicity violation, each replica within 3% of the driver (the
largest is 0.35%), margins of at least 10 codes, under 1 uA in modes 00 and
01, and curves within 0.1 mV of the code run.
