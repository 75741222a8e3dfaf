Leg decoders
============

Two static decoders turn the driver's port codes into the select, enable and
force inputs of its predrivers. leg_dec decodes the pre and post codes, the
impedance trim codes and the mode for one side, and tx_driver holds one
instance for txp and one for txn, so that the two sides never share a select
or enable wire. level_dec decodes the signed level code and the mode for both
sides, each output from its own gate. Neither has a clock, because the codes
change only between bursts or between calibration steps.

The decoders are plain static CMOS (leg_dec 178 devices, level_dec 212). Their
sheets are drawn by ``xschem/cellgen.py`` together with predrv, curbuf and
sst_leg, so a change goes into the script and the sheets are drawn again.

How a predrv uses them
----------------------

Every leg is a predrv and an sst_leg of one unit, scaled by the leg's weight.
Its pull-up half conducts when ``en_pu`` is high and the data (or
``frc_pu``) is high. Its pull-down half conducts when ``en_pd_b`` is low and
the data is low (or ``frc_pd`` is high). The forces act in the predrv's first
stage and the enables in its switch drivers, so a mode override can never turn
on a half whose enable is off. ``sel`` picks the leg's alternative cursor (the
inverted pre or post cursor of the other side) in place of main.

Outputs of leg_dec
------------------

Every output drives one side's predrv inputs. A name that ends in ``_b`` is
active low. The mode is mode1 mode0, so 01 is the mid-level mode, 10 the
pull-up replica and 11 the pull-down replica.

.. list-table::
   :header-rows: 1

   * - output
     - function
     - predrv inputs
   * - pre_sel0, pre_sel0_b
     - pre0 and not (pre1 and pre2), and its complement
     - select of the 1-unit pre leg
   * - pre_sel1, pre_sel2 and complements
     - pre1, pre2
     - selects of the 2-unit and 4-unit pre legs
   * - post_sel0 to post_sel3 and complements
     - post_k or (post4 and post5)
     - selects of the 1, 2, 4 and 8-unit post legs
   * - post_sel4, post_sel4_b
     - post4 or post5
     - select of the first 16-unit post leg
   * - post_sel5, post_sel5_b
     - post5
     - select of the second 16-unit post leg
   * - ffe_en_pu
     - mode is not 11
     - pull-up enable of main, the pre legs and post legs 0 to 3
   * - ffe_en_pd_b
     - mode is 01 or 10
     - pull-down enable of the same legs
   * - big_en_pu
     - mode is 00 or 10
     - pull-up enable of the two 16-unit post legs
   * - big_en_pd_b
     - mode is 10
     - pull-down enable of the two 16-unit post legs
   * - frc_pu_b
     - mode is 00
     - pull-up force of every predrv of the side
   * - frc_pd
     - mode is not 00
     - pull-down force of every predrv of the side
   * - zq_en_pu0 to zq_en_pu6
     - zqpu_k and mode is not 11
     - pull-up enable of trim predrv k
   * - zq_en_pd0_b to zq_en_pd6_b
     - not (zqpd_k and mode is not 10)
     - pull-down enable of trim predrv k

Pre code 7 would put 7/64 of the drive into the pre-cursor, above the
specification's tenth, so pre_sel0 drops the 1-unit leg when pre1 and pre2 are
both set, and code 7 applies 6 units. A post code of 48 or more (post5 and
post4 both set) turns every post leg on, which applies 47 units. Code 40
(101000), for example, turns on post_sel3, post_sel4 and post_sel5 for 8 + 16
+ 16 = 40 units, and code 50 (110010) gives all six legs.

One trim predrv drives the pull-up trim leg and the pull-down trim leg of the
same weight, so its pull-up enable comes from zq_pu and its pull-down enable
from zq_pd.

Outputs of level_dec
--------------------

The level code t (lvl5 to lvl0) is two's complement. Each side has level legs
of 0.125, 0.25, 0.5, 1 and 2 units. A positive t enables the pull-up halves of
txp and the pull-down halves of txn with the magnitude t, and a negative t the
pull-down halves of txp and the pull-up halves of txn with min(-t, 31), so
-32 is clamped to 31.

.. list-table::
   :header-rows: 1

   * - outputs
     - asserted for bit k when
   * - lv_en_pu0_p to lv_en_pu4_p
     - t > 0, bit k of t, and mode is not 11
   * - lv_en_pd0_b_p to lv_en_pd4_b_p (active low)
     - t < 0, bit k of min(-t, 31), and mode is not 10
   * - lv_en_pu0_n to lv_en_pu4_n
     - t < 0, bit k of min(-t, 31), and mode is not 11
   * - lv_en_pd0_b_n to lv_en_pd4_b_n (active low)
     - t > 0, bit k of t, and mode is not 10

For t = 5 (000101) the 0.125 and 0.5-unit legs are on in the pull-up of txp
and the pull-down of txn, and for t = -5 (111011) in the pull-down of txp and
the pull-up of txn. The negative magnitude is the usual negation, where bit k
flips when any lower bit is set, with an OR chain for "any lower bit set" and
an AOI22 for the exclusive-or of bits 1 to 3.

Modes
-----

In the data mode (00) no force is set and every enabled half follows its
cursor. A mode other than 00 sets both forces on every predrv of the side, and
the enables then decide which halves conduct:

.. list-table::
   :header-rows: 1

   * - mode
     - halves that conduct
   * - 01 mid-level
     - main, the pre legs and post legs 0 to 3 pull up, the two 16-unit post
       legs pull down (32 units each way); trim legs pull up or down where
       their bit is set; level legs conduct in the halves that the sign of t
       selects, whatever main is
   * - 10 pull-up replica
     - every enabled pull-up half, both sides
   * - 11 pull-down replica
     - every enabled pull-down half, both sides

A trim leg whose code bit is 0 has its enable off, so it stays off in every
mode.

Sizes
-----

The force and enable outputs are sized to their loads, so that a mode or trim
code change settles within 200 ps at ss_105. The forces reach all 22
predrivers of a side (268 fins each way) and have 16 fins, the FFE enables 4
fins, the trim enables one fin for two units of their predrv (at least 2).
The select outputs have 4 fins. The select gates of a pre or post leg carry
its data edge back onto the select nets, and a select that moves slows its
leg, so tx_driver holds every select net with decoupling of 2 fF a unit of
its leg (32 fF on post_sel4 and post_sel5). The selects are slow for that
reason. post_sel4_b needs up to 954 ps at ss_105 to come within 10% of VDD,
for example after post 47 to 0, where post_sel4 falls and post_sel4_b follows
it. We accept that because the pre and post codes never change while the
lane carries data that matters (next section).

Code changes
------------

tx_ctrl registers every code that reaches the decoders, and a code changes
only during bring-up, while the host trains the taps, or when the host writes
an override. How long each code is held before anything reads the driver:

.. list-table::
   :header-rows: 1

   * - code
     - changed by
     - held before it is read
   * - zq_pu, zq_pd, level and mode
     - a new trial of a calibration search, or a new step
     - 15 clk cycles (30 ns) from the port to the next strobe, and 64
       cycles (128 ns) after a step starts
   * - pre, post
     - a write to PRE or POST, one cycle later at the ports
     - nothing in the logic waits for them
   * - zq_pu, zq_pd, level after bring-up
     - a write to OVERRIDE or to an override register
     - nothing in the logic waits for them

The search loads a trial, and the output register passes it to the port one
cycle later. From there the engine counts 15 more cycles before it raises
cmp_clk, so the slowest force or enable output (about 200 ps) settles more
than a hundred times over. A step's first trial and its mode reach the ports
on the same edge, and the first strobe comes 64 cycles later.

The selects only matter in the data mode. In modes 01, 10 and 11 the forces
act in every predrv's first stage, after the select, so the calibration steps
never see a select. In the data mode a write to PRE or POST moves the legs to
their new cursors within about 1 ns at ss_105, and whatever judges the new
taps (the far end during training) must wait at least that long. The logic
clamps pre 7 to 6 and post 48 to 63 to 47, so the saturated post codes never
reach the decoder from tx_ctrl, but the decoder handles them and the
testbench checks them.

Testbench
---------

benches/leg_dec_bench.sp holds one leg_dec, as each side has, and
benches/level_dec_bench.sp holds level_dec. Every output is loaded by the
predrv gates that it drives in tx_driver, and every select output also by its
decoupling from tx_driver (csel, 2 fF a unit). The inputs are driven through
1 kohm, and one transient in each deck applies 128 code sets, each read at
the end of its slot. The slot is 1.25 ns in the leg_dec deck and 250 ps in
the level_dec deck. The sets apply every zq_pu and zq_pd code, every
post and level code twice and every pre code 16 times, with mode s mod 4 in
set s, so each level code meets two modes. The codes are shuffled so that no
two input bits carry the same waveform, which makes a swapped pair of inputs
show as wrong outputs. The expected outputs are computed from the code values,
not from the gate equations. An output counts as wrong when it is more than
10% of VDD from its rail, and a set that was not solved counts every output as
wrong.

The two decoders were one deck until the planted post_sel4 fault was aimed at
the leg_dec row. Split, each deck costs about half, and the fault run only
simulates leg_dec.

The leg_dec slot follows the slowest select. We ran the deck with the
decoupling, 2 ns slots and a 4 ps largest step at ss_105 and ss_m40
(transistors, 128 code sets each) and took, for every output and slot, the time from the start of the
code edge until the output stays within 10% of VDD of its final level:

.. list-table::
   :header-rows: 1

   * - output
     - ss_105 (ps)
     - ss_m40 (ps)
   * - post_sel4_b
     - 954
     - 834
   * - post_sel5_b
     - 746
     - 642
   * - post_sel4
     - 642
     - 550
   * - post_sel3_b
     - 510
     - 446
   * - slowest force or enable (zq_en_pd3_b)
     - 198
     - 178

The code edge starts 20 ps into the slot, so a 1.25 ns slot leaves 1230 ps,
about 30% more than post_sel4_b needs at ss_105. The deck prints that time as
leg_dec_settle_allowed_ps. With the decoupling in place, the 250 ps slot that the
deck had before left 384 outputs wrong at ss_105 and 336 at ss_m40.

The leg_dec deck sets chgtol to 0.1 fC. The default of 10 fC is more charge
than any decoder node holds, so only the largest step limits the step on
those nodes, and above a 4 ps largest step the transient stopped after a mode
change (1e-23 s steps). With 0.1 fC it runs at a 20 ps largest step at every
corner, also with the lighter force loads of the leaner predriver (n=536 p=134
on frc_pu_b, n=134 p=1072 on frc_pd). A 50 ps step ran with the present loads
but stopped at ff_m40 with the lighter ones, and 200 ps stopped at ff_m40, so
the margin is not large and a change of the loads needs a run at every
corner. We ran ``signoff sim signoff/tx16.toml leg_dec`` on this deck and on
the former one (250 ps slots, 4 ps step, no decoupling) side by side on a
busy machine. It took 41.4 CPU s against 31.0 at ss_105 and 51.7 against
36.9 at ff_m40, so the five times longer slot costs about 35 to 40% more.
The level_dec deck keeps its 4 ps step.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - leg_dec_errors
     - wrong outputs over all sets, must be 0
   * - leg_dec_codes
     - code sets applied (128)
   * - leg_dec_outputs_checked
     - outputs read (128 sets of 38 outputs)
   * - leg_dec_worst_deviation_mv
     - largest distance of any output from its rail
   * - leg_dec_settle_allowed_ps
     - time from the start of a code edge to the read (1230)
   * - level_dec_errors, level_dec_codes, level_dec_outputs_checked, level_dec_worst_deviation_mv
     - the same for level_dec (128 sets of 20 outputs)
