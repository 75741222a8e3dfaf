Design review
=============

The plan was reviewed before any circuit was drawn, by reading and arithmetic
alone. Each case below is a concrete failure that the review worked through,
with the fix that the plan now carries and the run that shows it. A case
marked *not yet covered* belongs to a part that is not built, and its rule is
kept here until that part lands. The same cases stand on the open-items list
(signoff/pending).

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 27 25

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R1
     - high
     - An 8-fin StrongARM pair has 12.5 mV of offset sigma, and one
       calibration code moves its input by about 1 mV, so the straight and
       swapped searches land 18 to 29 codes apart and most parts fail the
       4-code agreement check.
     - 16-fin inputs and a 6-bit comparator offset trim (1.5 mV steps,
       at least 45 mV each way), trimmed first in bring-up with both inputs
       on VDD/2.
     - Not yet covered: comparator mismatch bench and the cocotb bench with
       comparator offsets of 0, 5, 12.5 and 37.5 mV.
   * - R2
     - high
     - At SS the pull-up code ran off the top of its range, and at FF a
       search clipped at 0, because the base impedance and the reference
       pairing left no room.
     - At least 56 ohm from the FFE units at the strongest corner, 7-bit trim
       banks, codes at least 10 from both ends, and the reference paired the
       hard way (SS low, FF high).
     - Driver bench at every corner prints the untrimmed impedance, the codes
       found by its own sweep and their distance from the ends (rows
       zq_pu_margin and zq_pd_margin). The loop's view of it waits for the
       calibration logic.
   * - R3
     - high
     - A level trim borrowed from one side's pull-up code wrapped or
       saturated at FF, where that code is small.
     - Separate signed level legs of 0.125 units, clamped at plus and minus
       31 with a flag in the logic.
     - The level legs and their decoder (leg_dec) are in the driver. The
       tx_ctrl clamp test and the mismatch bench are not yet covered.
   * - R4
     - medium
     - The impedance budget left out the pull-down chain and truncation, so
       the pull-down error reached 10.5%.
     - Round to nearest, budget pull-up and pull-down apart, impedance
       specified with the FFE off.
     - Not yet covered: needs the codes that the logic finds. The driver
       bench already measures both levels.
   * - R5
     - medium
     - A failed step kept the reset codes, which meet 50 ohm at no extreme
       corner.
     - A failed step applies its clamped mean code and sets its status bit.
       Reset codes stay only when the comparator never decides.
     - Not yet covered: tx_ctrl bench with the reference removed, a stuck
       comparator and a clipped search.
   * - R6
     - medium
     - Three of four CK2G placements sent each nibble out of order, and a
       single retime rank had about 31 ps of margin.
     - Rank 1 takes all four ser2 outputs on CK4G[1], with the ser2 changes
       placed 3 UI after CK4G[0], which leaves 2 UI each side.
     - Lane bench lane_single at tt (d8 = 0x01 repeated after a PRBS7
       preamble, rows single_one_errors and single_one_bits), and the retime
       bench at every corner with CK2G duty of 49% and 51% (rows
       retime_margin and retime_capture).
   * - R7
     - medium
     - The lane's window left out the latency and the channel delay, and
       its CPU cost was a guess.
     - The window covers lead-in, latency, channel delay and 127 bits, and
       the lane prints its cost.
     - The lane bench prints time_steps, bits_simulated and cpu_s_per_bit
       (row cpu_per_bit). The channel bench prints its pulse error.
   * - R8
     - medium
     - The main mux drove almost three times the select load of the post
       mux, so the main cursor arrived 10 to 20 ps late.
     - The three muxes of a polarity are identical and see equal loads,
       with dummy loads on the pre and post outputs.
     - The lane bench prints the clock-to-switch delay (modulo one UI) of a
       main, a post and a pre leg and their spread (row switch_skew). The
       spread is 2.8 to 13 ps over the corners, above the 2 ps target, and
       stays open. The doubled-wire-load lane is not built yet.
   * - R9
     - low
     - The post mux's lane changed as its window closed, which left a few ps
       of hold at ff_m40.
     - Post-cursor copies P(j), clocked one phase after lane j.
     - The P(j) flops are in tx_serialiser. The lane bench counts glitches
       at a post leg's switch gate at every corner (row
       post_gate_glitches). The run with doubled wire loads is not built
       yet.

Second review
-------------

A second reading of the plan and the specification found the cases below.
Each was checked against what is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - case
     - failing case
     - status
     - rule or fix
   * - 1
     - In mid-level mode the level legs follow main, which is static then,
       so only one half of each level leg conducts and half of the codes do
       nothing. The trim then runs to its end and shifts the impedance by
       about 6%.
     - Not built yet (mode decode and mismatch bench).
     - In mid-level mode the level legs of the half that the code's sign
       selects are forced on whatever main is. The pre-driver already has
       the force inputs (frc_pu, frc_pd) that this needs. The mismatch bench
       must show that codes of both signs move txp - txn.
   * - 2
     - With 1.5 mV comparator trim steps and sign-only decisions, a healthy
       comparator keeps up to 1.5 mV of offset, so the straight and swapped
       level searches can land 6 codes apart and the 4-code rule fails good
       parts.
     - Not built yet (calibration logic).
     - Each step's allowed difference is twice the comparator trim step
       plus quantisation: about 12 codes for the level trim and 6 for the
       impedance steps.
   * - 3
     - The encoding of post and level at the tx_lane ports was undefined,
       and a one-bit-per-leg driver against a binary logic made code 32
       weaker than 31 and read -1 as -31.
     - Fixed.
     - post is binary and clamped to 47, pre is binary and clamped to 6,
       level is two's complement and clamped to plus and minus 31. The
       static decoder leg_dec turns them into legs, and the driver and lane
       benches drive the port codes.
