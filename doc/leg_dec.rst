Leg decoder
===========

leg_dec turns the static FFE and level codes into one select line for each
binary-weighted driver leg. It is plain static CMOS (200 transistors, 1 fin
inside and 2 fins on every output) and has no clock, because the codes change
only between bursts. Each output drives one or two predrv select inputs.
Every output is a separate gate, even where two ports carry the same function
(``lvp_pu`` and ``lvn_pd``, for example), so that txp and txn never share a
wire.

Pre-cursor
----------

The three pre bits select legs of 1, 2 and 4 units. Code 7 would put 7/64 of
the drive into the pre-cursor, above the specification's tenth, so the
decoder drops the 1-unit leg when pre1 and pre2 are both set. Code 7 then
applies 6 units.

.. list-table::
   :header-rows: 1

   * - output
     - function
     - leg
   * - pre_sel0
     - pre0 and not (pre1 and pre2)
     - 1 unit
   * - pre_sel1
     - pre1
     - 2 units
   * - pre_sel2
     - pre2
     - 4 units

Post-cursor
-----------

The post code is binary from 0 to 47 over legs of 1, 2, 4, 8, 16 and 16
units. Bit 4 turns on the first 16-unit leg and bit 5 the second one, so 32
applies both. A code of 48 or more (post5 and post4 both set) is clamped to
47, with every leg on. The applied units never fall as the code rises, which
keeps the post-cursor weight monotonic over the whole code range.

.. list-table::
   :header-rows: 1

   * - output
     - function
     - leg
   * - post_sel0 to post_sel3
     - post_k or (post5 and post4)
     - 1, 2, 4, 8 units
   * - post_sel4
     - post4 or post5
     - 16 units
   * - post_sel5
     - post5
     - 16 units

For example, code 40 (101000) turns on post_sel3, post_sel4 and post_sel5 for
8 + 16 + 16 = 40 units, and code 50 (110010) gives all six legs, 47 units.

Level trim
----------

The level code t (lvl5 to lvl0) is two's complement, from -32 to 31. Each
side has legs of 0.125, 0.25, 0.5, 1 and 2 units in both halves. A positive
t adds 0.125 t units to the pull-up of txp and the pull-down of txn. A
negative t adds the magnitude to the pull-down of txp and the pull-up of txn.
The magnitude of -32 does not fit in five bits, so it is clamped to 31.

.. list-table::
   :header-rows: 1

   * - outputs
     - t >= 0
     - t < 0
   * - lvp_pu0 to lvp_pu4, lvn_pd0 to lvn_pd4
     - t
     - 0
   * - lvp_pd0 to lvp_pd4, lvn_pu0 to lvn_pu4
     - 0
     - min(-t, 31)

For t = 5 (000101) the 0.125 and 0.5 unit legs are on in the pull-up of txp
and the pull-down of txn. For t = -5 (111011) the same legs are on in the
pull-down of txp and the pull-up of txn. For t = -32 (100000) all five are.

The positive legs are a NOR2 of the inverted level bit with lvl5. The
negative magnitude is the usual negation, where bit k flips when any lower
bit is set. An OR chain gives "any lower bit set" for bits 2 to 4, an AOI22
does the exclusive-or for bits 1 to 3, and a NOR2 at the end of the chain
flags the all-zero case that forces 11111. Each negative bit is then an OAI21
of its magnitude term, the all-zero flag and lvl5, followed by one inverter
for each of its two outputs. Bit 4 needs no exclusive-or,
because with lvl5 set its magnitude bit is simply not (lvl4 and any lower
bit set), which also covers -32.

Testbench
---------

benches/leg_dec_bench.sp drives the 15 inputs through 1 kohm from DC
sources, loads every output with a 2-fin inverter, and solves 64 operating
points. Post steps through every code from 0 to 63, the level code through
every value as 37 n + 11 (mod 64), and the pre code as 3 n + 5 (mod 8), so
that every pre code is applied eight times and no input bit follows a bit of
another group. The expected outputs are computed from the code values, not
from the gate equations. An output counts as wrong when it is more than 10%
of VDD from its rail, and an output whose operating point was not solved
counts as wrong.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - leg_dec_errors
     - wrong outputs over all codes, must be 0
   * - leg_dec_codes
     - operating points checked (64, each with all 29 outputs)
   * - leg_dec_worst_deviation_mv
     - largest distance of any output from its rail

Results
-------

The testbench was run outside CI, with signoff's corner settings copied into
scratch headers, at all five corners on the schematic netlist. Every corner
gives no wrong output over the 64 codes (1856 output checks), and every
output sits within 0.1 mV of its rail.

.. list-table::
   :header-rows: 1

   * - corner
     - leg_dec_errors
     - leg_dec_codes
     - leg_dec_worst_deviation_mv
   * - tt
     - 0
     - 64
     - 0.048
   * - ss_m40
     - 0
     - 64
     - 0.050
   * - ss_105
     - 0
     - 64
     - 0.080
   * - ff_m40
     - 0
     - 64
     - 0.033
   * - ff_105
     - 0
     - 64
     - 0.056

Three wiring faults were applied to copies of the netlist and run at tt to
show that the testbench sees them. Saturation taken from post3 in place of
post4 gives 32 wrong outputs, the -32 clamp removed gives 8 (all at t = -32),
and the bit 0 level legs of txp and txn cross-wired give 50. Without the
decoder in the netlist, ngspice stops on the unknown subcircuit and exits
with an error. A run takes about 2.5 minutes of one CPU.
