Mismatch bench
==============

ASAP7 ships no mismatch models, so the mismatch bench draws the threshold
offsets itself. Every BSIM-CMG device of the driver (predrv, curbuf,
sst_leg, leg_dec, level_dec), the six cursor muxes (mux4) and the
comparator (strongarm, cmp_mux) gets a ``delvtrand`` of
``vth_sigma_1fin / sqrt(fins)`` times a standard normal draw, where
``vth_sigma_1fin`` is the corner's parameter (25 mV) and ``fins`` is the
device's whole count, ``nfin`` times ``m`` as evaluated for that instance.
A leg of w units is the unit slice scaled by w, so its devices carry w
times the unit's fins and draw with a sigma smaller by ``sqrt(w)``. The
32-unit pull-up trim leg's switch has 256 fins and a sigma of 1.56 mV.

How the draws reach ngspice
---------------------------

An ``agauss`` in each cell's device lines would draw once per instance,
but its values follow the order in which ngspice expands the deck and
cannot be read back for a test, so ``txmodel/mismatch.py`` draws in Python. It walks the
hierarchy from the bench's top level, gives every subckt instance its own
copy of the subckt (``predrv_u12`` and so on, with the instance path in a
comment above it), and appends a fixed ``delvtrand`` to each device line of
the copy. Each device's draw comes from the seed and the device's path
alone (``xd.xsw_zpu6_p.np1``), so the same seed always gives the same
draws, another seed gives others, and two instances of one cell never
share one. The comparator is instantiated once in the strobe loop, so its
cells are drawn in a copy of the cell netlist instead, with paths such as
``strongarm.nin1``. ``tests/test_mismatch.py`` checks these properties, the
1 / sqrt(fins) spread, and that ngspice gives each copy its own current.

What runs for each seed
-----------------------

The bench runs ten fixed seeds (11 to 20) at each corner. The zq codes
come first, from the driver's own branch sweep without mismatch, which the
bench reads from the driver bench's run of the same corner (the shared runs
of doc/calibration_model.rst). Then, for each seed:

1. The driver and its cursor muxes are solved at DC in the data mode with
   the FFE off, at static high and static low, into 100 ohm with 150 fF on
   each pad. The offset is half the sum of the two differential levels,
   ``(V(high) + V(low)) / 2`` with ``V = txp - txn``.
2. The comparator trim runs with the logic's rules, both inputs on vmid,
   6-bit SAR from code 32, straight.
3. The level trim runs with the logic's rules, once straight and once
   swapped, comparing txp with txn in the mid-level mode (mode 01, main
   low). At every level code that a search visits, the driver's pads are
   solved at DC with the seed's mismatch and passed to the comparator.
   The applied level is the rounded mean ``(A + B + 1) / 2`` rounded down,
   and the step fails when A and B differ by more than 12 codes or a search
   ends at the end of its range pointing outwards.
4. The offset is measured again at the applied level code, as in step 1.

The comparator's own offset is read from these searches: its trim code
less 32, and half the gap ``(A - B) / 2`` between the level searches, which
the comparator's residue after its trim pushes apart. For study runs,
``--offsets`` adds two bisections of ``txp - txn`` about VDD / 2, at code
32 (seven decisions over +-64 mV) and at the trim code (five decisions over
+-4 mV), which were part of every seed before and cost 12 of its 30
decisions.

The searches are a Python copy of ``code_search`` and ``tx_ctrl``, tested
against cases worked from the RTL. Each decision of the logic is the
majority of five strobes, but ngspice is noiseless, so one strobe stands
for the five.

Decisions in one transient
--------------------------

All comparator decisions of a seed are strobes of one ngspice transient
(``txmodel/strobe_loop.py``), which the bench steers from Python through
ngspice's pipe. The deck holds cmp_mux and strongarm with the seed's draws,
fed by DC sources through the usual source resistances. For each decision
the bench alters the sources that change, runs on with clk low until the
inputs have settled, raises clk, runs until done rises (``stop when``
conditions on time and on done), reads out, checks that out still holds
30 ps later, and lowers clk. Each strobe follows the one before it, as in
the logic, so no prior strobe is needed and a decision costs some 0.3 ns
of simulated time instead of a 5 ns run of its own.

The altered sources step, so each control net carries 20 fF behind its
1 kohm and the clock 400 fF behind its 50 ohm, which gives edges of some
20 to 50 ps. The pads settle within 0.2 ns (50 ohm and 150 fF). The trim
DAC's nodes settle with a time constant of some 0.25 ns, so a change of
trim code waits until a twentieth of a code is left, 0.75 ns for one code
and 1.44 ns for sixteen. vmid does not move in a seed.

Note that the loop resets the comparator for only 0.2 ns between strobes
of one code, where the logic leaves clk low for several of its 2 ns
cycles. The threshold moves with that time: at tt seed 11, trim 39, the
loop's bisection put it at 0.83 mV with 0.15 ns of reset and at 0.48 mV
with 1 ns. So a decision within about 0.4 mV of the threshold can go the
other way in the logic, which moves a trim or level code by one. Ten
seeds with the logic's own reset time were not run. A code of the level
trim moves the offset by about 0.2 mV in the data mode, against the 10 mV
limit.

Every wait is a count: 20 looks of 30 ps for done, then the strobe fails.
A run that stalls (timestep too small) is started again at the next
shorter largest step (2, 1 and 0.5 ps), and the strobes so far are
replayed and must decide as before. A strobe whose done does not rise,
whose out moves after done, or whose answer cannot be read fails the
bench.

DC points
---------

Each DC point of the driver is an ngspice run of its own. The first seed
of a corner solves each state from nothing with source stepping alone
(about 190 iterations, 3 to 4 s at tt), because Newton from a
neighbouring code fails at every code change (doc/failures.rst). Every
solution is kept by state (level code, mode, static main bit), and a
later seed that needs the same state starts Newton from it with a
``.nodeset`` of all 1,164 nodes. The digital nodes sit at the same rails
for every seed and the analog ones move by millivolts, so Newton converges
in well under a second. A state the straight and swapped searches share
is solved once a seed.

When Newton fails, the point falls back to source stepping alone, and
then to Newton, gmin stepping and source stepping in turn. At a corner
where source stepping has failed on a third of its tries (at least two),
the whole chain goes first, because a failed source stepping costs 25 to
40 s at ss_m40 and the chain 9 to 18 s. A point that none of them solves
fails the bench. ngspice ends each of these chains in
a transient operating point, which reports a run that had not settled as
a solution, so its run is kept to 50 steps of 4 ps and its note fails the
method.

Cost
----

A seed used to cost 255 to 482 CPU s at tt: 30 comparator decisions of 6
to 8 CPU s each, every one a 5 ns run of its own with a prior strobe at a
2 ps largest step, and 13 to 15 driver DC points of about 5 s solved from
nothing. The bench now takes three measures, measured at tt on ten seeds:

.. list-table::
   :header-rows: 1

   * - measure
     - decisions a seed (CPU s)
     - DC points a seed (CPU s)
     - ten seeds (CPU s)
   * - none (commit cf6a622, seven seeds)
     - about 200
     - 60 to 75
     - 255 to 482 a seed
   * - strobe loop, DC points from earlier seeds (commit 9385742)
     - 28.9 to 48.1, mean 36.1
     - 9.1 to 78.7, mean 26.4
     - 681
   * - and no offset bisections (commit ff99b3c)
     - 20.0 to 29.3, mean 25.2
     - 9.7 to 70.5, mean 26.4
     - 578

The strobe loop runs a decision in some 0.3 ns of simulated time, or
0.75 to 1.5 ns after a change of trim code, at about 4 ms a time point
(2.6 Newton iterations). The seven trim decisions of a seed take some
7 ns of its 12 ns, because the trim DAC must settle. A DC point that
starts from an earlier seed's solution costs about 0.9 CPU s, so a seed
whose states are all known costs 10 to 14 s. A state that no earlier seed
visited costs 3 to 5 s by source stepping, and 30 s or more when source
stepping fails and gmin stepping takes over (tt seed 15: 70 s for four
new states). The rest of a corner, about 60 s, was the driver's branch
sweep for the zq codes, which the bench now reads from the driver bench's
shared run. A largest step of 5 ps stalled the loop on vmid
after 2 ns, so the loop stays at 2 ps.

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - offset_before_mv
     - largest magnitude of the offset before the level trim over the seeds
   * - offset_after_mv
     - largest magnitude of the offset at the applied level code (limit 10 mV)
   * - comparator_trim_codes
     - largest magnitude of the comparator's trim code less 32
   * - comparator_residue_level_codes
     - largest magnitude of ``(A - B) / 2`` of the level searches
   * - comparator_offset_before_mv, comparator_offset_after_mv
     - with ``--offsets`` only, largest magnitude of the comparator's offset at code 32 and at its trim code
   * - level_failed_seeds, trim_failed_seeds
     - seeds whose level trim or comparator trim set its failure flag
   * - largest_leg_sigma_mv
     - sigma of the most fins in the 32-unit trim leg
   * - seeds, cpu_s
     - seeds run, and the CPU time of the bench with its ngspice runs
   * - cpu_dc_points_s, cpu_decisions_s
     - CPU time of the seeds' DC points and of their strobe loops
   * - dc_points, decisions
     - DC points solved and comparator decisions made over the seeds

The log also holds a table of every seed and names the worst seed.

Results
-------

CI on a clean clone of commit 2e85ffc ran the bench at every corner with
the ten seeds, on transistors (schematic netlists), eight runs at a time on
the 8 cores. Every comparator trim and level trim ended with its status
clear, and seed 15 is the worst after the trim at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - offset before (mV)
     - offset after (mV)
     - trim codes, residue (level codes)
     - cpu_s (DC points, decisions)
   * - tt
     - 0.053
     - 0.335
     - 12, 4.5
     - 476 (238, 224)
   * - ss_m40
     - 0.080
     - 0.484
     - 13, 5
     - 706 (460, 231)
   * - ss_105
     - 0.074
     - 0.352
     - 13, 6
     - 640 (397, 228)
   * - ff_m40
     - 0.050
     - 0.290
     - 11, 3.5
     - 1,233 (796, 423)
   * - ff_105
     - 0.077
     - 0.282
     - 13, 5.5
     - 380 (161, 204)

The runs below came first, one corner at a time while the bench was made
cheaper. Their offsets equal CI's at every corner, and their CPU times
differ with the machine's load and with the branch sweep, which CI reads
from the driver bench.

The runs below are ``signoff sim signoff/tx16.toml mismatch --corner
CORNER`` on transistors (schematic netlists), ten seeds (11 to 20) each,
one corner at a time, beside other engineers' runs on the same machine.

.. list-table::
   :header-rows: 1

   * - corner, commit
     - offset before (mV)
     - offset after (mV)
     - worst seed
     - trim codes, residue (level codes)
     - cpu_s (DC points, decisions)
   * - tt, 9385742
     - 0.053
     - 0.335
     - 15
     - 12, 4.5
     - 681 (264, 361)
   * - tt, ff99b3c
     - 0.053
     - 0.335
     - 15
     - 12, 4.5
     - 578 (264, 252)
   * - ss_m40, 62cb19a
     - 0.080
     - 0.484
     - 15
     - 13, 5
     - 849 (517, 268)
   * - ss_105, 62cb19a
     - 0.074
     - 0.352
     - 15
     - 13, 6
     - 737 (440, 245)
   * - ff_105, 62cb19a
     - 0.077
     - 0.282
     - 15
     - 13, 5.5
     - 443 (175, 219)
   * - ff_m40, 62cb19a and e2eb7d6
     - failed in seed 11
     - none
     - none
     - none
     - none
   * - ff_m40, b066da4
     - 0.050
     - 0.290
     - 15
     - 11, 3.5
     - 1,098 (699, 355)

The tt run of commit 9385742 still bisected the comparator's offset
(largest 19.5 mV at code 32 and 2.13 mV at the trim code, seed 12 and seed
20). Every comparator trim and level trim ended with its status clear, and
both rows offset_trimmed and offset_seeds are met at tt. The seeds of the
run of commit ff99b3c at tt give, in mV:

.. list-table::
   :header-rows: 1

   * - seed
     - offset before
     - cmp_trim
     - level A / B, applied
     - offset after
     - DC points (guessed)
     - CPU s, DC points and decisions
   * - 11
     - 0.038
     - 39
     - 1 / -2, 0
     - 0.038
     - 13 (0)
     - 63.5, 28.8
   * - 12
     - 0.036
     - 20
     - 2 / -4, -1
     - -0.061
     - 15 (11)
     - 25.3, 29.3
   * - 13
     - -0.012
     - 24
     - 4 / -3, 1
     - 0.092
     - 15 (11)
     - 31.5, 24.6
   * - 14
     - -0.053
     - 32
     - 3 / -3, 0
     - -0.053
     - 13 (13)
     - 10.8, 27.9
   * - 15
     - 0.016
     - 23
     - 0 / -7, -3
     - -0.335
     - 15 (11)
     - 70.5, 20.0
   * - 16
     - 0.022
     - 21
     - 0 / -2, -1
     - -0.095
     - 15 (15)
     - 12.6, 20.1
   * - 17
     - 0.017
     - 39
     - -2 / 3, 1
     - 0.135
     - 15 (15)
     - 14.1, 26.0
   * - 18
     - -0.029
     - 26
     - 2 / -1, 1
     - 0.089
     - 15 (15)
     - 12.2, 26.9
   * - 19
     - 0.020
     - 38
     - 0 / 2, 1
     - 0.137
     - 11 (11)
     - 9.7, 21.8
   * - 20
     - 0.003
     - 21
     - 5 / -4, 1
     - 0.120
     - 15 (15)
     - 13.9, 26.9

Seed 13's offset before the trim reads -0.012 mV here and 0.001 mV in the
run before the loop. Its DC points started from seed 11's solutions, and
ngspice stops Newton within its tolerance of about 0.1% of a node's
voltage, so the offset, a difference of two 0.35 V levels, carries some
10 uV of solver error. Seed 17's level searches met at 0 / 3 in the run of
commit 9385742 and at -2 / 3 in the run of ff99b3c. Without the
bisections the level searches follow other strobes, and a decision that
lands within a fraction of a millivolt of the threshold depends on the
strobes before it.

At ss_m40 (commit 62cb19a) the first seed took 257 CPU s in its 15 DC
points, because source stepping failed on 2 of its first 4 states, after
which the whole chain went first and took 12 to 18 s a point. The later
seeds took 9.5 to 58 s in DC points, as they met 0 to 4 new states, and 22
to 30 s in decisions. All ten seeds finished, every trim ended with its
status clear, and the worst offset after the trim is -0.484 mV (seed 15,
level searches at -3 and -7, applied -5).

At ss_105 seed 15 the straight and swapped level searches ended at 2 and
-10, exactly 12 codes apart, the most that the step allows, so the
comparator's residue after its trim (6 level codes there) leaves that seed
no margin before the level trim's failure flag. Its offset after the trim
is -0.352 mV.

The ff_m40 run of commit 62cb19a stopped in its first seed on a DC point
that the bench refused on a warning of gmin stepping (doc/failures.rst).
Run again on commit e2eb7d6, it failed at the same point for good: at the
mid-level state of level 0 (seed 11), source stepping alone, then
dynamic gmin stepping, true gmin stepping and source stepping all
failed, and the bench stopped.

A point that every stepping method misses now gets a settling run: a 2 ns
transient operating point from nothing, whose node voltages start a Newton
run that must converge without any fallback. With it the ff_m40 run of
commit b066da4 finished its ten seeds. Seed 11 needed three settling runs
and spent 550 CPU s in DC points, and the later seeds 9 to 31 s each. The
strobe loop stalled once in nine of the ten seeds at 2 ps and finished at
the next shorter step. Every trim ended with its status clear, and the
worst offset after the trim is -0.290 mV (seed 15).

Every corner meets offset_trimmed and offset_seeds, and none meets the aim
of 300 CPU s a corner: ff_105 443 s and tt 578 s, ss_105 737 s, ss_m40 849
s and ff_m40 1,098 s, each with some 60 s of branch sweep that the bench
now reads from the driver bench's run. What is left is mostly the DC
points of states that no earlier seed solved and the trim DAC's settling
in the loop.

Runs before the strobe loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the strobe loop the bench was run outside CI with ``make mismatch CORNER=tt`` and
``make mismatch CORNER=ss_m40`` on commit cf6a622 (transistors, schematic
netlists), both beside a CI run on the same machine. Neither run reached its
ten seeds, because a driver DC point with mismatch could not be solved (see
below), so the rows offset_trimmed and offset_seeds stay open. The seeds that
finished give, in mV:

.. list-table::
   :header-rows: 1

   * - corner, seed
     - offset before
     - comparator before
     - cmp_trim
     - comparator after
     - level A / B, applied
     - offset after
   * - tt, 11
     - 0.038
     - -13.50
     - 39
     - -1.63
     - 3 / -4, 0
     - 0.038
   * - tt, 12
     - 0.054
     - 19.50
     - 20
     - -0.38
     - 0 / -3, -1
     - -0.061
   * - tt, 13
     - 0.001
     - 12.50
     - 24
     - -1.38
     - 3 / -3, 0
     - 0.001
   * - tt, 14
     - -0.055
     - -0.50
     - 32
     - -0.88
     - 2 / -1, 1
     - 0.062
   * - tt, 15
     - 0.020
     - 15.50
     - 23
     - 0.38
     - -1 / -6, -3
     - -0.337
   * - tt, 16
     - 0.023
     - 16.50
     - 21
     - -0.88
     - 1 / -2, 0
     - 0.023
   * - tt, 17
     - 0.018
     - -14.50
     - 40
     - 0.12
     - -1 / 3, 1
     - 0.136
   * - ss_m40, 11
     - 0.079
     - -12.50
     - 39
     - -1.38
     - 3 / -5, -1
     - -0.019
   * - ss_m40, 12
     - 0.036
     - 18.50
     - 21
     - 0.88
     - -2 / -1, -1
     - -0.061
   * - ss_m40, 13
     - -0.002
     - 9.50
     - 26
     - -1.13
     - 3 / -2, 1
     - 0.096
   * - ss_m40, 14
     - -0.020
     - -2.50
     - 33
     - -1.13
     - 3 / -3, 0
     - -0.020

Every comparator trim and level trim ended with its status clear. The
driver's own offset is tens of microvolts, because a unit switch's draw
moves only a small share of its leg's resistance, and the level trim leaves
it within one or two level codes. The comparator's offset before its trim
(-14.5 to +19.5 mV over eleven draws) is larger than the plan's 9 mV sigma
would suggest, because the trim pair is a second 16-fin pair beside the
input pair, and the trim leaves at most 1.63 mV, about one trim step, which
the straight and swapped level searches then cancel (they land at most 7
codes apart against the 12 allowed).

The tt run stopped in seed 18, where a DC point that source stepping could
not solve was run alone with ngspice's whole chain of fallbacks and was
still running after 13 CPU minutes, when it was stopped by hand. The ss_m40
run stopped in seed 15, where a point failed alone as well (transient
operating point, timestep too small). A seed cost 255 to 482 CPU s at tt
and 546 to 957 s at ss_m40, most of it in 30 comparator transients of 6
to 8 CPU s each.
