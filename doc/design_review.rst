Design review
=============

The plan was reviewed before any circuit was drawn, by reading and arithmetic
alone. It was reviewed again after the first transistor lane, and the changes
that came out of that were reviewed once more. Each case below is a concrete
failure that a review worked through, with the fix that was built and the test
or run that covers it. A case marked *open* is not covered yet, mostly because
its part is not built, and its rule is kept here until that part lands. Parts
that are not built stand on the open-items list (signoff/pending).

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
     - Covered in the logic. The cocotb cases ``cmp_offset_ff_m40_+5mV`` to
       ``cmp_offset_ss_m40_-37.5mV`` (offsets of 5, 12.5 and 37.5 mV of either
       sign at ff_m40, tt and ss_m40, 18 cases) must land every code within
       one code of an offset-free rerun of the same part (logic bench, rows
       logic_failures and logic_tests). The comparator there is now built
       from the transistor comparator bench of each corner (offset, trim
       step, decision time), with the case's offset in place of the
       measured one. The transistor StrongARM (16 slvt fins, a second
       16-fin pair on two resistor DACs) reaches -48.9 to +47.4 mV of trim
       at the slow corners in steps of 1.53 to 1.73 mV over the corners
       (comparator bench, rows cmp_trim_*, doc/comparator.rst). The
       mismatch bench runs in CI at every corner with ten seeds (11 to 20):
       each seed's comparator, with a draw for every device, is trimmed by
       the logic's search on its own transistor decisions, and no trim set
       its failure flag. The trim codes reach 11 to 13 codes from
       mid-range, and what the trim leaves pushes the straight and swapped
       level searches 3.5 to 6 level codes either side of their mean (CI
       on a clean clone of commit 2e85ffc, rows offset_trimmed and
       offset_seeds, doc/mismatch.rst). Rows mismatch_trim_failures and
       mismatch_level_failures (0 seeds at most) gate the failure flags
       themselves, because the mean of a failed level step can still land
       close to zero and pass offset_trimmed. A comparator whose offset
       left the trim range, or a residue that pushed the two level
       searches more than 12 codes apart, fails them.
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
       zq_pu_margin and zq_pd_margin). The loop runs in the cocotb cases
       healthy_tt, healthy_ss_m40, healthy_ss_105, healthy_ff_m40 and
       healthy_ff_105 on each corner's calibration model, with that
       corner's reference. The replica bench prints the code margins of
       the replica search at every corner (rows replica_zq_pu_margin and
       replica_zq_pd_margin, at least 19 codes at ff_m40). The easy
       pairings are not run.
   * - R3
     - high
     - A level trim borrowed from one side's pull-up code wrapped or
       saturated at FF, where that code is small.
     - Separate signed level legs of 0.125 units, decoded by level_dec and
       clamped at plus and minus 31 with a flag in tx_ctrl.
     - Covered in the logic. ``level_beyond_clamp_+`` and ``level_beyond_clamp_-``
       (20 mV of driver offset) must end at -31 and +31 with the level
       failed and level clamped bits set, and the eight driver_offset cases
       (3 mV of driver offset and 5 mV of comparator offset, both signs, at
       ff_m40 and ss_m40) must stay within one code of an offset-free rerun.
       The mismatch bench runs the level trim with the logic's rules on the
       transistor comparator's decisions and the driver with mismatch, ten
       seeds at every corner in CI: the worst offset after the trim is
       0.28 to 0.48 mV over the corners against 10 mV, and no level trim set
       its failure flag (CI on a clean clone of commit 2e85ffc, rows
       offset_trimmed and offset_seeds). At ss_105 seed 15 the two level
       searches ended exactly 12 codes apart, the most that the step
       allows (doc/mismatch.rst).
   * - R4
     - medium
     - The impedance budget left out the pull-down chain and truncation, so
       the pull-down error reached 10.5%.
     - Pull-up and pull-down budgeted apart (7.2% for the pull-down after
       A4), impedance specified with the FFE off, and the straight and
       swapped codes averaged as (A + B + 1) / 2.
     - Each search in tx_ctrl keeps the highest code on the low side of its
       crossing, so with no offset the applied code could be a whole code
       low (ff_m40 pull-up 18 for a crossing at 18.83, logic bench at commit
       0446492, model comparator). zq_replica now makes replica A and the
       pull-down replica a quarter unit weak (half a trim LSB), so the floor
       lands on the nearest code. On transistors the searches keep codes
       within half a code of the driver's own crossing at every corner
       except the ss_105 pull-down (0.56 code), and the search on the exact
       replica B keeps 18 at ff_m40 where the shifted one keeps 19 (replica
       bench, cells of commit 3ee2989, doc/calibration.rst). tx_ctrl's
       bring-up now runs on the corner model built from the replica's
       curves and the comparator bench, and the driver bench measures the
       impedance at the codes it finds, FFE off: 49.3 to 50.4 ohm at the
       high level and 49.4 to 50.3 ohm at the low level over the five
       corners (rows zout_high and zout_low, CI on a clean clone of commit
       46d2afc, doc/calibration_model.rst),
       with the pull-up error stack within 1.5% and the pull-down within
       1.5% against 5.8% and 7.2%.
   * - R5
     - medium
     - A failed step kept the reset codes, which meet 50 ohm at no extreme
       corner.
     - A failed step applies its clamped mean code and sets its status bit.
       Reset codes stay only when the comparator never decides.
     - Covered in the logic. reference_removed (zq pin open), weak_pull_up
       and strong_pull_up (clipped searches) check the failed bits and the
       clamped code applied. comparator_never_decides,
       decision_after_16_cycles and decision_after_20_cycles check that
       every step times out with the reset codes kept and data enabled.
       comparator_stuck_high and comparator_stuck_low check that a
       comparator that always gives the same answer fails every step with
       no time-out, its straight and swapped searches at opposite ends and
       their mean applied. That mean equals the reset code, so there the
       failed bits and the clear TIMEOUT tell the rule apart, not the code.
       ``step_timeout`` sets the step counter close to its 4096-cycle end
       in the pull-up step and checks that the step ends with its TIMEOUT
       bit and the reset code while the next step calibrates. The driver
       bench prints the impedance that these cases leave, FFE off, from
       its branch curves at every corner: at the clipped ends, code 0
       gives 57.9 to 91.4 ohm and code 127 gives 28.9 to 45.2 ohm at the
       high level, and the reset code 64 gives 38.5 to 60.4 ohm, so no
       single code lands inside 45 to 55 ohm at both ff_m40 and ss_105
       (stretch rows zout_untrimmed_*, zout_top_* and zout_reset_*, CI on
       a clean clone of commit 2e85ffc).
   * - R6
     - medium
     - Three of four CK2G placements sent each nibble out of order, and a
       single retime rank had about 31 ps of margin.
     - Rank 1 takes all four ser2 outputs on CK4G[1], with the ser2 changes
       placed 3 UI after CK4G[0], which leaves 2 UI each side.
     - The single-one lane that the lane bench runs at tt (d8 = 0x01
       repeated after a PRBS7 preamble, rows single_one_errors and
       single_one_bits), and the retime
       bench at every corner with CK2G duty of 49% and 51% (rows
       retime_margin and retime_capture).
   * - R7
     - medium
     - The lane's window left out the latency and the channel delay, and
       its CPU cost was a guess.
     - The window covers lead-in, latency, channel delay and 127 bits, and
       the lane prints its cost.
     - The lane bench prints time_steps, bits_simulated and cpu_s_per_bit
       (row cpu_per_bit). The channel bench prints its pulse error. The cost
       itself is L13.
   * - R8
     - medium
     - The main mux drove almost three times the select load of the post
       mux, so the main cursor arrived 10 to 20 ps late.
     - Each cursor net has its own buffer (curbuf) sized to its legs, and
       the predrv select loads each net with a fixed gate whatever the code
       (L1, L2).
     - The lane bench prints the clock-to-switch delay (modulo one UI) of a
       main, a post and a pre leg and their spread (row switch_skew,
       reported). The first lane showed 2.8 to 13 ps. On the unit-slice
       driver it shows tt 0.13, ss_m40 0.26, ss_105 0.72, ff_m40 0.06 and ff_105 0.06 ps (transistors,
       whole lane, CI on a clean clone of commit 3107193). The 2 ps limit is held on every leg by the
       leg_skew and leg_skew_chosen rows. The doubled-wire-load lane
       (lane_wire2x, mux4 and predrv loads doubled) moves the three switch
       gates by 9.8 to 11.1 ps at tt and 14.5 to 18.2 ps at the slow
       corners, and their spread to 1.42, 1.93 and 2.58 ps at tt, ss_m40
       and ss_105, with 0 errors and the eye within 0.5 mV of its
       reference (CI on a clean clone of commit 276b5fd, rows
       wire2x_*_switch_shift and wire2x_switch_skew_shift, reported).
   * - R9
     - low
     - The post mux's lane changed as its window closed, which left a few ps
       of hold at ff_m40.
     - Post-cursor copies P(j), clocked one phase after lane j.
     - The P(j) flops are in tx_serialiser. The lane bench counts glitches
       at a post leg's switch gate at every corner (row
       post_gate_glitches). The doubled-wire-load lanes print 0 glitches
       at tt, ss_m40 and ss_105 (CI on a clean clone of commit 276b5fd);
       no row gates that figure of lane_wire2x.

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
     - Built. leg_dec and level_dec decode mode[1:0], and the driver bench
       checks it (rows midlevel_move_pos, midlevel_move_neg, mode_off_legs
       and mode_leg_states). Open: the mismatch bench.
     - In mid-level mode the level legs of the half that the code's sign
       selects are forced on whatever main is. Codes of both signs must move
       txp - txn, which the two midlevel rows check from level 0 to +8 and
       to -8.
   * - 2
     - With 1.5 mV comparator trim steps and sign-only decisions, a healthy
       comparator keeps up to 1.5 mV of offset, so the straight and swapped
       level searches can land 6 codes apart and the 4-code rule fails good
       parts.
     - Built in tx_ctrl (ZQ_AGREE 6, LEVEL_AGREE 12). The healthy and
       cmp_offset cases fail on a failed bit set for a good part, so a rule
       that is too tight is caught. No case makes the two searches disagree
       by more than the limit.
     - Each step's allowed difference is twice the comparator trim step
       plus quantisation: 12 codes for the level trim and 6 for the
       impedance steps.
   * - 3
     - The encoding of post and level at the tx_lane ports was undefined,
       and a one-bit-per-leg driver against a binary logic made code 32
       weaker than 31 and read -1 as -31.
     - Fixed.
     - post is binary and clamped to 47, pre is binary and clamped to 6,
       level is two's complement and clamped to plus and minus 31. The
       static decoders leg_dec and level_dec turn them into legs, and the
       driver and lane benches drive the port codes.

Review of the first lane
------------------------

The first transistor lane (five corners, PRBS7 error-free, eye 106 to 124 mV,
0.35 pJ/bit at tt) was reviewed by reading its netlists, decks, model and
tests, with small ngspice runs of one or two cells and a run of the model
against PyBERT's numeric functions on the same channel.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 27 28

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - L1
     - high
     - Every predrv net carried 0.15 fF however small its leg, so a 1-unit
       leg's gate switched 12.7 ps after the main leg's at tt and 41 ps at
       ss_m40 with doubled wire loads. This was the lane's 13 ps cursor
       skew, and the small trim legs made the edge depend on the zq code.
     - Every leg is one unit slice (predrv and sst_leg) scaled by its weight
       in every device and wire load through the cell's parameter w.
     - leg_skew bench, row leg_skew (2 ps max) over every leg and both
       halves at codes (0, 0) and (6, 47), with the cursors from mux4
       output stages, gives tt 1.09, ss_m40 1.02, ss_105 1.21, ff_m40 1.81 and ff_105 1.12 ps. The lane
       bench measures the same figure at each corner's own codes (row
       leg_skew_chosen, 2 ps max) and gives
       tt 1.11, ss_m40 0.97, ss_105 1.18, ff_m40 1.62 and ff_105 1.19 ps (transistors, CI on a clean clone of commit 3107193).
       tests/test_cellgen.py test_every_local_net_has_a_wire_load.
   * - L2
     - high
     - The dummy loads on the pre and post mux outputs matched one code
       only, and main_p's load ran from 376 to 564 gate fins as the codes
       changed.
     - Each cursor net has its own curbuf sized to the legs on it (main 134,
       post 47, pre 7 units), and the predrv select is a pair of tri-state
       inverters, so each net sees a fixed load at every code.
     - The same leg_skew row at codes (0, 0) and (6, 47), and row
       leg_skew_chosen at each corner's own codes.
   * - L3
     - high
     - The force input of predrv overrode its enable, so a forced mode
       turned on every trim leg whatever its code bit.
     - The forces act in the predrv's first stage and the enables in its
       switch drivers, so a mode override acts only on an enabled half.
     - Driver bench in each of the four modes with main at both values
       (rows mode_off_legs, mode_off_legs_checked with 224 gates, and
       mode_leg_states). leg_dec bench row leg_dec_errors over every mode.
       The calibration modes drive the replicas of zq_replica, whose
       current in modes 00 and 01 is under 0.4 uA with every code bit set
       (row replica_idle_current), and the tx_cal bench strobes the
       comparator through the whole calibration level in modes 10 and 11
       (row tx_cal_decisions).
   * - L4
     - medium
     - Within a leg the pull-up gate led the pull-down gate by 4 to 8 ps.
     - The two halves' switch drivers are sized apart, turn-on through a
       stack of 4 fins (5 for the p stack) and turn-off through one device
       of 3 fins. The pull-down first stage's p stack at 4 fins and two
       dummy fins on gp keep the two gates together from ss_105 to ff_m40
       (six attempts in doc/failures.rst).
     - Part of the leg_skew figure, which holds every gate against both
       gates of main (tests/test_leg_skew.py
       test_largest_offset_counts_the_mismatch_inside_main).
   * - L5
     - medium
     - The benches loaded blocks unlike the lane (the mux4 bench drove
       20 fF, the driver bench drove its cursors from kit buffers, and the
       skew probe read one gate).
     - The mux4 bench drives main_p and main_n of a tx_driver. The driver
       bench's data run and the leg_skew bench take their cursors from mux4
       output stages, and the leg_skew bench reads every switching gate.
     - mux4 bench rows mux4_glitch_dip and mux4_glitch_spike.
       tests/test_driver.py test_data_deck_drives_the_cursors_through_six_muxes.
   * - L6
     - high
     - Every de-emphasis row ran at post code 0 with a Python copy of
       leg_dec, so a decoder slip that drops the saturation of post_sel4
       passed every row.
     - The driver bench steps the post port code from 0 to 47 through leg_dec
       and the predrv selects. leg_dec has its own bench at every corner.
     - Driver bench rows deemph_range, deemph_step and deemph_monotonic.
       leg_dec bench row leg_dec_errors. Fault
       tests/faults/post_sel4_no_saturation.patch must fail
       deemph_monotonic (-5.90 dB at tt on a patched copy of commit
       4492d13, +0.19 dB clean), and signoff's fault check confirms it
       (CI on a clean clone of commit 3107193).
   * - L7
     - medium
     - deemph_zero compared one measurement with itself and could not fail.
     - deemph_min_db compares the first bit after a transition with the
       seventh, each read 0.625 UI after its pad crossing.
     - Driver bench row deemph_zero. tests/test_driver.py
       test_an_overshoot_on_either_run_gives_its_first_bit_level and
       test_a_first_bit_twice_the_settled_level_gives_six_db.
   * - L8
     - high
     - lane_single searched the latency again after the preamble and dropped
       the preamble's errors, so a lane one slot late passed.
     - The latency is fixed on an 8-word PRBS7 preamble, whose errors count,
       and is not searched again.
     - tests/test_lane_bench.py
       test_single_one_a_slot_late_in_its_word_gives_errors and
       test_single_part_shifted_against_its_preamble_gives_errors. lane_single
       at tt gives 0 errors in
       120 bits (CI on a clean clone of commit 3107193).
   * - L9
     - medium
     - The model left out the cursor delays at the switches, which move its
       eye by 7 to 9%, so its agreement with the lane rested on an opposing
       error.
     - characterise takes each cursor group's delay from a leg_skew run at
       codes (4, 28), the model places each tap at its delay, and the lane
       bench takes the delays from its own leg-skew run at the codes it
       applies and passes them to its model eye.
     - tests/test_model.py test_each_tap_is_placed_at_its_own_delay and
       test_lms_follows_the_post_delay. Lane row model_eye gives
       tt 5.35, ss_m40 5.98, ss_105 6.49, ff_m40 5.20 and ff_105 5.30% between the model's eye and the
       lane's (CI on a clean clone of commit 3107193).
   * - L10
     - medium
     - The phase-skew cost closed each slot on the wrong clock edge and formed
       no gaps or overlaps, which overstated the loss by 6 to 11 mV.
     - Window j is CK4G[j] AND CK4G[j-1], each phase with its own error.
       A gap drives 0 and an overlap the mean of its two bits.
     - tests/test_model.py test_one_late_phase_opens_a_gap_and_an_overlap,
       test_late_phase_gap_and_overlap_in_the_waveform and
       test_skew_loss_of_one_late_phase.
   * - L11
     - high
     - LMS correlated the error with the raw neighbouring symbols and let
       pre reach 7 units, so at tt its codes 5/27 gave 116.7 mV where 0/32
       gives 131.5 mV.
     - LMS minimises the mean-square error over the whole pulse, with pre
       bounded at 6 units, and keeps the sampling phase of least error
       between -15 and +15 ps. The exhaustive best of every code pair is
       printed beside it.
     - tests/test_model.py test_lms_with_one_post_cursor_is_not_zero_forcing,
       test_lms_sees_the_whole_pulse, test_lms_clamps_a_pre_cursor_at_code_6
       and test_best_codes_beat_every_other_pair. The model bench prints
       eye_height_mv and best_eye_height_mv, which give
       tt 136.96, ss_m40 130.97, ss_105 130.90, ff_m40 146.24 and ff_105 144.33 mV for LMS against
       tt 141.29, ss_m40 134.27, ss_105 134.25, ff_m40 147.68 and ff_105 147.36 mV for the best pair (model,
       CI on a clean clone of commit 3107193).
   * - L12
     - medium
     - Doubling the noise of the bathtub estimate passed every test, four
       asserts could not fail, and the lane and model bench code had no
       test.
     - Known-answer tests for the estimate, the dead asserts replaced, and
       tests of both benches.
     - tests/test_model.py test_bathtub_rate_of_a_clean_cursor and
       test_bathtub_width_from_noise, tests/test_model_bench.py and
       tests/test_lane_bench.py. The last bound that could not fail
       (tests/test_prbs.py test_prbs7_period_and_balance) now checks that
       no shorter period exists.
   * - L13
     - high
     - The lane cost 11 CPU s a simulated bit, so the 11 lanes of the plan
       would take about 100 minutes.
     - KLU, the transient written to a raw file with a short save list, 177
       bits simulated instead of 197, a largest step of 1.75 ps from the step
       study, and the static inverters moved out of predrv into leg_dec.
     - Lane row cpu_per_bit (reported). The tt lane gave 5.0 to 5.5 CPU s
       a bit at 1.75 ps on the first driver (make lane at commit 82fb729
       and the step study at 1286f71). On the unit-slice driver the lanes
       cost tt 3.50, ss_m40 3.44, ss_105 3.29, ff_m40 3.62 and ff_105 3.54 CPU s a bit (CI on a clean clone of commit 3107193, eight runs at
       a time on 8 cores with nothing else running), within the 4 CPU s
       goal, and 3.72 to 3.98 in a later CI run at commit 751ff6d. The
       same tt lane took 4.22 in the step study and 4.4 to 4.8 in an
       earlier CI run, both with more runs than cores, so the figure grows
       with the machine's load and has little room under 4. A 2 ps step moved the switch phases
       by 0.37 ps and 3 ps did not converge. CI as a whole stays over its
       budget (A2). Before its transient a lane spends 288 CPU s at ss_m40,
       86% of it in three driver transients that feed its figures, and the
       data run among them now stops once the rise is read (29% fewer
       iterations, same rise). The calibration level in tx_lane adds 9% to
       the devices and 11% to the CPU time a bit (tt trial by hand).
   * - L14
     - low
     - A NaN in the driver bench's table gave swing_vppd = nan and exit code 0.
     - Tables with a NaN or inf are refused, and a non-finite figure makes
       the bench exit 1.
     - tests/test_driver.py test_table_reader_refuses_nan_and_garbled_tables,
       test_bench_report_refuses_a_nan_figure and
       test_bench_exits_non_zero_on_a_nan_level.
   * - L15
     - low
     - The channel check compared the ladder with an FFT of the same line
       values, and the fitted skin resistance and loss tangent were held to
       nothing.
     - Five skin rungs and four Debye poles, each fit held to its target.
     - tests/test_channel.py test_skin_resistance_fit_meets_its_target (2%)
       and test_loss_tangent_fit_meets_its_target (4%).

Review of the changed plan
--------------------------

The changes after the first lane (unit slices, mode overrides, the agreement
rule, LMS over the whole pulse, the simulation budget) were reviewed from the
specification and the plan alone, by reading and arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 27 28

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - A1
     - medium
     - A 0.125-unit level leg with an eighth of the unit switch gate ran its
       predrv at a fan-out of 1.2 to 1.7, so its gate switched 3 to 6 ps
       early at tt.
     - Every fractional leg (0.5-unit trim, 0.125 to 0.5-unit level) keeps
       the unit predrv and the unit switch and takes its weight in the
       resistor, so each of its nets carries a unit's load.
     - leg_skew bench with zq bit 0 and level 1 set, so that the 0.5-unit
       trim legs and the 0.125-unit level leg count. Row leg_skew_wire2x,
       with the mux4 and predrv wire loads doubled at codes (6, 47), only
       reports. It gives tt 1.85, ss_m40 2.60, ss_105 4.22, ff_m40 1.94
       and ff_105 1.58 ps, and the doubled-wire-load lane's own codes give
       1.87, 2.62 and 4.13 ps at tt, ss_m40 and ss_105 (CI on a clean clone
       of commit 276b5fd), so the doubled wire breaks the 2 ps at the slow
       corners. Open: the cause is not traced (doc/failures.rst).
   * - A2
     - medium
     - With the 2 ps step alone a lane costs 5.5 CPU s a bit, so eleven
       single-threaded lanes take 31 minutes on 8 cores before the block
       benches and the model.
     - At most 4 CPU s a bit, with the static devices removed as well. If
       that falls short, the FFE-off lanes run fewer bits and say so.
     - The lanes met 4 CPU s a bit (L13) until the calibration level
       joined them. CI on a clean clone of commit 3107193 (8 cores, six
       lanes) took 29.9 minutes and 11,062 CPU s, and of commit 751ff6d
       31.1 minutes and 11,521 CPU s. With the calibration cells, the
       calibration model in the driver, logic and lane benches, the two
       FFE-off lanes and the replica fault, CI on a clean clone of commit
       46d2afc took 89.0 minutes and 28,283 CPU s, beside three long runs outside
       it, with the lanes at 6.3 to 6.9 CPU s a bit. Each transistor run of
       the calibration model and each driver characterisation is now made
       once a corner and read by every bench that needs it, and the
       mismatch bench joined CI at every corner (3,435 CPU s). CI on a clean
       clone of commit 2e85ffc took 62.7 minutes and 23,227 CPU s with
       nothing else running, the lanes at 5.1 to 5.7 CPU s a bit with eight
       runs on the 8 cores. Both budgets are open (ci_cost). The FFE-off lanes (bench lane_ffe_off, ss_m40 and ss_105)
       take their codes from the first bring-up and skip the driver
       characterisation, LMS and the second bring-up. They keep all 127
       compared bits, because over a shorter window the FFE-off eye depends
       on which patterns it holds, and send three lead-in words (185 bits
       simulated).
   * - A3
     - low
     - A leg written as one instance with m = 32 gets one mismatch draw at
       the sigma of its unit fins, 5.7 times the spread of 32 slices.
     - The mismatch sigma uses the device's whole fin count, m or weight
       included.
     - The mismatch bench walks the netlist hierarchy and draws every
       flattened device with the fins that its instance evaluates, so the
       32-unit trim leg's 256-fin switch draws 1.56 mV where a 1-fin device
       draws 25 mV; tests/test_mismatch.py checks the spread for 1 and 4
       fins within 5% and that two instances of one cell draw apart. The
       bench prints the largest leg's sigma (1.5625 mV) at every corner in
       CI (commit 2e85ffc).
   * - A4
     - low
     - The pull-down impedance stack added to exactly 10.0%, because it
       counted the pull-up's replica-scale term.
     - The stack is 7.2%.
     - Driver bench zout_low at every corner, 49.4 to 50.3 ohm, with the
       pull-down error stack (replica scale and bias point, replica to
       replica, the pull-up's reference, residue and quantisation, its own
       residue, quantisation and level trim) within 1.5% against 7.2%
       (doc/calibration_model.rst). The planted fault
       replica_b_main_weight (replica B sized for 10 units) drops zout_low
       to 41.3 ohm at ff_m40.

Review of the calibrated slice
------------------------------

The slice with its calibration cells, mismatch bench and logic was reviewed
by reading its netlists, decks, RTL, model and tests, by short runs of single
cells at tt and by a clean-clone CI run. The changes to the plan that came out
of it were reviewed once more from the specification and the plan alone (U1
to U5). Rows marked *open* describe work that is not built yet; their fix is
the plan's.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 27 28

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - T1
     - high
     - Benches read transistor runs that another bench or an earlier corner
       made, through a keyed store under build/store, so a fault run or a
       rerun of one bench depends on the store's keys being complete.
     - Each bench makes the runs it needs in its own run folder, and runs
       that several rows need are made once inside one bench.
     - txmodel/store.py, txmodel/shared.py and build/store are gone, and
       no file reads or writes a store. Each bench makes its branch curves,
       replica curves, comparator figures and driver characterisation in
       its own run folder (``calibration.measure`` takes the folder), and the
       lane passes its calibration model's branch curves to the IBIS-AMI run
       so that they are measured once. Project tests, and the CI run named
       in the README.
   * - T2
     - high
     - CI on a clean clone takes about 60 minutes and 22,000 CPU s on 8
       cores, over three hours on 2 cores, past CI's two-hour limit.
     - Faults aimed at short benches (T11), the flow's pin access made
       once, shorter driver and comparator characterisation runs, one
       leg-skew run in a lane's preparation, trim waits of the mismatch
       bench without the 2 ps step cap, and the logic bench measuring only
       what its model reads. The lane's profile by device group
       (doc/lane_profile.rst, ``make lane-profile``) puts about 41% of its
       cost in the predrivers, 20% in the decoders and 12% in tx_cal, the
       last two static in a lane but evaluated at every Newton iteration.
       Clocks and data from behavioural sources that set no breakpoints,
       looser tolerances checked against a 1 ps run (doc/lane_levers.rst)
       and one lead-in word (169 UI for 127 bits) cut the lane. A leaner
       predriver (2,941 devices against 3,125) failed mode_off_legs at the
       cold corners in CI and is not in the slice (doc/failures.rst).
     - *Open* (ci_cost in signoff/pending). The CI run of dbefc3a took
       37.9 minutes and 14,787 CPU s, and its lane transients 2.43 to 2.80
       CPU s a simulated bit against 2 (README, CPU s by bench).
   * - T3
     - medium
     - The comparator trim keeps the code below its crossing and leaves up
       to a whole step (-1.48 mV at ss_m40), which starts the straight and
       swapped level searches about 9 codes apart against the 12-code rule.
     - Half a step of offset in the trim DAC, of the sign that undoes the
       search's truncation.
     - *Open.* Comparator bench residue row, mismatch bench gap between
       the level searches.
   * - T4
     - medium
     - The level trim is never shown correcting an offset on transistors,
       because threshold mismatch leaves the driver 0.05 to 0.08 mV.
     - Mismatch bench cases with a driver offset planted in the bench's
       own deck, both signs, that the trim must bring under 0.5 mV.
     - *Open.* Planted-offset rows of the mismatch bench.
   * - T5
     - low
     - Kickback on pdn leaves +1.39 mV after the swap average, which the
       calibration model does not see (about 1.5 pull-down codes).
     - Decoupling on zq, pdn and the VDD/2 divider, and the residue of each
       select in the calibration model.
     - *Open.* tx_cal or comparator bench residue on each select.
   * - T6
     - medium
     - The Icarus reset test masks 7 of the 14 outputs during reset, so a
       copy of the RTL without the asynchronous reset of mode, cmp_sel and
       cmp_swap still reports 0 unknown outputs.
     - Every output checked on every clock edge during and after reset.
     - *Open.* Reset test, and that slip as a patch on a copy that must
       fail it.
   * - T7
     - low
     - An override written during a step changes the search already
       running (ZQ_PU_OVR = 10 with OVERRIDE = 1 written 150 cycles into
       the pull-down step gave PD_A 48 and PD_B 1).
     - Overrides held from a step's launch, or a write while busy restarts
       the bring-up.
     - *Open.* cocotb case writing an override in the middle of each step.
   * - T8
     - medium
     - Every leaf cell is a grid of devices joined by net labels alone, and
       eight are written by xschem/cellgen.py.
     - Leaf cells drawn with their wires, the larger logic cells from a
       few drawn gate cells, no generator.
     - *Open.* Device lists of the netlists compared before and after.
   * - T9
     - low
     - The six nets from the mux4 outputs to the curbufs carry no wire
       load.
     - 0.15 fF on each of the six nets in tx_driver, scaled with the
       corner's capacitors like the other local nets.
     - Deck review of spice/tx_driver.sp, and the leg_skew and mux4
       benches at every corner in the CI run.
   * - T10
     - low
     - Leg skew is never simulated with mismatch, and ff_m40 sits at 1.81
       ps against 2 ps.
     - Leg skew at ff_m40 over ten mismatch seeds, reported. The leg_skew
       bench takes a seed (``--seed``) that gives every device of the
       cursor muxes and of tx_driver its own threshold draw, and ``make
       leg-skew-seeds`` runs seeds 11 to 20 and writes
       doc/leg_skew_seeds.rst.
     - *Open* (leg_skew_mismatch in signoff/pending). The runs at commit
       d4a1efc give 2.01 to 4.48 ps (seed 15) against 1.86 ps without
       mismatch, so every seed exceeds 2 ps, mostly through the cursor
       muxes.
   * - T11
     - low
     - Two of the three circuit faults reran the driver bench,
       post_sel4_no_saturation at three corners (782 CPU s) and
       replica_b_main_weight at five (1,005 CPU s).
     - leg_dec and level_dec are checked in two decks, so the post_sel4
       slip fails leg_dec_errors on the leg_dec deck alone (64 wrong
       outputs at every corner). The tx_cal bench strobes either side of
       the driver's own crossings, so the replica B slip fails
       tx_cal_decisions at tt (pdn at zq_pd 63 is 25.6 mV above vdd/2,
       where it should be 3.1 mV below). Each patch's first lines name the
       figure that it moves.
     - signoff sim of the leg_dec and tx_cal benches on patched copies
       (about 230 CPU s over five corners since the leg_dec deck carries
       the select decoupling, and 24 CPU s), and the faults check of the
       CI run named in the README.
   * - T12
     - low
     - tests/test_output_impedance.py skips when ngspice is missing, and
       the logic bench's comparator holds cmp_done for two cycles where the
       StrongARM drops it after one.
     - The test fails without ngspice, and the logic bench's comparator
       holds done as the transistors do, with a case at the shortest hold.
     - *Open.* The project's tests.
   * - U1
     - high
     - At the plan's targets eleven lanes and the other benches need
       11,000 to 13,000 CPU s, and a doubled-wire lane that shares nothing
       must rerun its single-wire reference.
     - One preparation for the lanes of a corner in one bench, and a
       budget by bench that adds to 9,000 CPU s.
     - The lane bench runs the single-one lane at tt beside its PRBS7 lane
       from one preparation (``--single-at tt``), and the doubled-wire-load
       lane runs its single-wire reference beside it from one preparation.
       The specification's rows name three lane benches (lane, lane_ffe_off
       and lane_wire2x), and signoff runs each bench at each corner on its
       own, so the FFE-off and doubled-wire lanes keep their own
       preparations: 14 transients from 10 preparations in CI. CPU s by
       bench against the budget in the README, and ci_cost in
       signoff/pending where it is missed.
   * - U2
     - medium
     - 1% more resistance in the 10-unit main pull-up is under one level
       step, so a level trim that does nothing would pass.
     - Plant about 1.5 units of conductance (about 12 level codes) and hold
       the offset before trim at 1 mV or more.
     - *Open.* Mismatch bench planted cases before and after trim.
   * - U3
     - medium
     - A leg-skew row read from the lane's own switch gates would let the
       lane's step decide a 2 ps row. The fine-step transient itself read
       the (0, 0) figure before leg_dec's select nets had settled (ss_105:
       1.09 ps read, 0.40 ps settled).
     - The gating leg-skew figure stays in a fine-step transient at 1 ps.
       Each code set starts from the DC point of its codes with the clocks
       held (a 2 ns transient operating point where source stepping
       fails), and every leg_dec and level_dec output must be within 1 mV
       of its rail when the clocks start. One warm-up period and one
       measured period follow.
     - Rows leg_skew and leg_skew_chosen, both from this transient; the
       doubled-wire-load lane's leg-skew shift comes from the same
       transient. leg_skew bench at commit d4a1efc at every corner (tt
       1.104, ss_m40 1.041, ss_105 1.132, ff_m40 1.855 and ff_105 1.110
       ps, 93 to 171 CPU s), and the same runs with a 3 ns transient
       settle and two warm-up periods at ff_m40 and ss_105, which move no
       figure by more than 0.0004 ps.
   * - U4
     - low
     - A search that keeps the nearer code can't be built, because the
       comparator gives a sign and a noiseless transient no dither.
     - Only the half-step DAC offset.
     - *Open.* Comparator bench residue row.
   * - U5
     - low
     - Decoupling on every node that cmp_mux selects would load the pads
       beyond their 150 fF.
     - Decoupling on zq, pdn and the VDD/2 divider only.
     - *Open.* Deck review.
