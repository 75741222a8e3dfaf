Design failures
===============

Each note gives what failed, its cause and the fix. They are kept so that
the same trap is not walked into twice.

Benches and kit
---------------

Kit buffers that do not start
  The extracted views of BUFx3, BUFx4 and BUFx4f gave no operating point in
  ngspice once their output had a capacitor to ground (NaN on every inner
  node, with gmin and source stepping failing), and at cold corners BUFx2
  failed too. The benches take the kit's schematic view (the CDL) of BUFx2
  and BUFx6f through a [[cell]] entry, and start every transient with uic.

Kit buffers that slow a transient
  With the extracted kit buffers a bench took about 21 Newton iterations a
  time step, some 20 times slower than without them, because of their
  small parasitic networks. The schematic view has four transistors a
  buffer and no such network.

Operating points of the driver
  A cold operating point of tx_driver (about 2,000 BSIM-CMG devices) took
  minutes of gmin stepping or failed, nodesets on every pre-driver made it
  worse, and a DC sweep stopped at each logic flip. The OSDI devices have
  inner nodes with no DC path and no voltage limiting. Every deck now sets
  ``rshunt=1e9`` (it moves no level by more than 0.1 mV) and runs a
  transient with ``uic`` from ramped supplies in place of an operating
  point.

Blank lines renamed
  A rewrite of the kit's M devices to N renamed blank lines too, which
  ngspice refused. The rewrite must match ``^[Mm]\S`` only, and signoff does
  it for the listed kit cells.

Kit cells with M instances
  The kit's SPICE names its transistors M, which ngspice's OSDI BSIM-CMG
  does not take. The benches list the kit cells they use in their
  ``cell`` key, so that signoff hands them over with N names.

PWL from a file
  ngspice-45 rejects ``PWL file=...`` with "parameter value out of range".
  The stimulus is written inline as ``PWL(t v ...)``.

Kit buffer on a cursor net
  The driver bench first drove main_p from a kit BUFx6f, which took over
  100 ps to swing the 134 units of select input then on that net. Mode states
  with a main toggle ended mid-swing and showed false leg-state errors. The
  code run drives its cursors from 50 ohm sources with 15 ps edges.

Gate kick before each edge
  txp - txn moves by up to 12 mV (tt) in the last 0.3 UI before a pad
  crossing, because the next bit's gate edges couple through the switches. A
  level read 0.875 UI into the bit caught it (swing 0.714 Vppd against
  0.702). Levels are read 0.625 UI after the crossing.

Settled-state holds
  The driver bench reads each de-emphasis level at the end of its state, and
  its holds had to follow the decoder three times. Once the select outputs of
  leg_dec were sized to their loads and every select net got 2 fF a unit of
  decoupling (the select gates carry the data edge back onto those nets), the
  select of a 16-unit leg took 350 to 650 ps at tt and 630 ps at ss_105. The
  holds now follow the highest post bit that flips (170, 210, 290, 440, 720
  and 720 ps, the ss_105 settling plus about 15%). A level that still moves
  by more than 0.1% over the last 20 ps of its state is counted in row
  code_run_settled.

A fault taken for a crash
  With the planted post_sel4 slip, code 32 settled late, because the slip
  doubles the gate load on post4_b, and the driver bench exited 1. signoff
  would then have counted the fault as a crash and not as a catch. Unsettled
  levels are now counted and named, and the figures are still printed.

Stalls at longer steps
  The driver bench's transients stalled (time step too small) 20 to 60 ps
  after an event with trap above about 3 ps. The node that ngspice names is
  only the first free node of the deck. itl4, gmin, abstol, vntol, rshunt,
  cshunt, sparse in place of KLU and taking out the 50 ohm in front of the
  buffers did not help, and reltol=2e-3 did but was not taken. The code run
  uses Gear at 5 ps (de-emphasis steps equal to trap's within 0.001 dB at
  tt, for 10% more CPU time), and the data run uses 1 ps, since 2 ps stalled
  at ff_m40 with either method.

Lane-to-output of mux4
  With the driver as its load, a mux4 output could not follow a lane change
  in the half UI left in its window at the slow corners, and at ss_105 the
  measure took the next cycle's edge (237 ps). No row read the figure, and it
  was taken out of the mux4 bench.

Tail read as a spike
  The mux4 bench's spike test first read the 53 mV tail after a fall (see
  mux4 into the select load, under Driver) as a spike. Lane 0 of the spike
  mux now falls a cycle earlier, so that the output has been low for three
  UI.

Serialiser
----------

ser2 captured the next word
  16 capture errors at tt: the d8 launch at CK2G + 20 ps raced the capture
  behind the four-stage clkbuf. A four-inverter one-fin delay on each d
  input of ser2 fixed the hold.

Unbalanced rank-1 margins
  The first CK2G placement missed ser2's 45 ps delay, giving 94 ps of
  setup against 135 ps of hold at tt. CK2G is placed at 3 UI - 20 ps after
  CK4G[0], which balances 112 to 122 ps at tt.

Slow flip-flop fall
  retime_ff's clock-to-q fall was 23.7 ps at ss_105 with an undersized
  slave transmission gate and master inverter. At 4 and 3 fins it is 20.8
  ps.

Slow mux output
  The first mux4 (a 10-fin output inverter) had 60 ps clock-to-output and a
  37 ps slew at tt into 20 fF, because the last stage had a fan-out of
  about 18. Sizing by path effort (14p/12n then 52p/44n) gives 41 ps and
  9 ps.

Window skew in the NAND4
  With a plain four-high stack the four windows' delays differed by up to
  4.4 ps at tt, since each window sat at another depth. Two parallel stacks
  in opposite order bring it to 1.4 ps.

clkbuf duty
  The duty cycle moved about 4 ps with the first stage's p:n (3:3, 3:4). At
  5:4 it stays within 0.35 ps over the corners.

Driver
------

Select load on the main cursor
  The first unit slice chose its cursor through transmission gates, so main_p
  carried 134 units of predrv input, about 80 of them through an on gate,
  against 7 units on pre_n and 47 on post_n, all from identical mux4 output
  stages. At tt the pre legs' gates switched 18 to 20 ps and the post legs'
  9 to 14 ps before the main leg's, a leg skew of 19.5 ps at codes (6, 47)
  and 22.1 ps at (4, 28). Each cursor net now has its own two-stage buffer
  (curbuf) sized to the legs on it, and the select is a pair of tri-state
  inverters, so that each net sees one fixed gate a unit whatever the code.

mux4 into the select load
  Without the cursor buffers, mux4 drove the predrv selects itself and gave
  44 to 49 ps from clock to output with a 27 to 29 ps slew at tt, and a
  53 mV tail half a UI after a fall (mux4 bench at commit f295cdd). Its
  output stage is sized for 35 to 40 fF. With curbuf in front the mux4 bench
  gave 32.6 to 34.8 ps and a 3.2 ps slew at tt (commit fc71eef).

Turn-off slower than turn-on
  With the last taper stage at 2 and 2 fins in both halves, the main leg's
  pull-up gate led its pull-down gate by 1.3 ps on the falling edge and
  lagged it by 2.3 ps on the rising one (tt, codes 0 and 0). A switch turns
  off more slowly, because its gate starts with the channel on and has more
  Miller charge to move. Sizing each half's last stage for its turn-off edge
  brought the two gates to 0.46 ps apart on average. The sheet now drives
  turn-on through a stack of 4 fins (5 for the p stack) and turn-off through
  one device of 3 fins. The first stages were tuned later over the corners
  (see Pull-up against pull-down gate over the corners).

Pull-up against pull-down gate over the corners
  With the pull-down first stage's p stack at 5 fins, tuned at tt and
  ff_m40, the leg skew was 1.00 ps at tt but 2.82 ps at ss_105 (leg_skew
  bench at commit 9aeafc2: ss_m40 1.61, ff_m40 1.07, ff_105 1.03 ps). The
  gp path runs a NAND and a NAND (stacked n), the gn path a NOR and a NOR
  (stacked p), so the two move apart as the n and p devices do, and at
  ss_105 gn fell 1.9 ps before gp. Six attempts followed, each run at the
  five corners with the leg_skew bench at codes (0, 0), (6, 47) and (4, 28).

  - An AOI21 and an OAI21 carrying the enables in the first stage, with a
    plain inverter after each, put the same devices on both paths. The
    main leg's two gates then tracked within 1 ps at every corner, but a
    half disabled in the first stage no longer swings, so x_b lost its
    Miller load and the other half of a trim or level leg switched 1.5 to
    2 ps early (ss_105 3.10 ps, ss_m40 2.45 ps). Dropped.
  - The same with x_b at the rail end of each stack gave 6.0 to 12.2 ps,
    because a disabled half then holds the stack's inner node. Dropped.
  - The NAND and NOR sheet with the pull-down first stage's p stack at 4
    fins: tt 1.14, ss_m40 1.28, ss_105 1.66, ff_m40 2.02, ff_105 1.31 ps.
    The gates now track over the corners, but gn fell about 0.8 ps late
    everywhere, and at ff_m40 the pre legs added 0.9 ps.
  - Adding gn's turn-off at 4 fins moved its fall as wanted but loaded hd,
    so its rise came 0.7 ps later (ss_105 2.56 ps). Dropped.
  - Main's cursor buffer with its first n stage at 46 fins in place of 50,
    to hold main's rising edge back onto the pre legs', moved it twice as
    far at ss_105 as at ff_m40 (ss_105 2.04 ps). Dropped.
  - Two dummy p fins on gp a unit, source and drain on vdd, hold gp's edges
    back onto gn's with a load that tracks the switch's own gate over the
    corners. The leg skew is tt 1.09, ss_m40 1.02, ss_105 1.27, ff_m40 1.81
    and ff_105 1.12 ps, and with doubled wire loads at codes (6, 47) 1.50,
    2.06, 3.67, 1.78 and 1.39 ps (leg_skew bench, one run a corner, on the
    sheet that was committed). This is the sheet. The pre legs' 0.9 ps at
    ff_m40 is what is left, and it comes from the cursor buffers.

De-emphasis sweep chosen by corner name
  The driver bench swept the post codes only at corners named tt, ss_m40 and
  ss_105. At the crossed corners of slow process (ss_hv_m40 and ss_rclow_105)
  its four de-emphasis rows therefore printed no figure, and signoff called
  them not measured. The bench now sweeps wherever SIGNOFF_PROCESS is tt or
  ss, which leaves the five locked corners as they were.

Code decoder
------------

Comparisons in ngspice control blocks
  ngspice's ``let`` read ``>`` as an output redirection, so the bench's
  count of compared outputs stayed at 0. Control expressions use ``gt``
  and ``ge``.

Operating points at cold corners
  The decoder's operating points failed at ff_m40 and ss_m40 after gmin,
  source and transient stepping, on the OSDI devices' inner nodes. The
  deck sets ``rshunt=1e9``.

Subcircuits with more than 100 ports
  ngspice-45 silently mis-connects an instance of a subcircuit with more
  than 100 ports. At 101 ports the subcircuit's supply node became the
  literal ``{vdd}`` and every gate sat at 0 V, with no warning (bisected on a
  one-inverter cell with dummy ports, with and without parameters). The first
  leg_dec, with both sides' outputs, had 129 ports. leg_dec is now one
  instance for each side (65 ports), and the level decode is its own cell,
  level_dec (30 ports).

Decoder bench stalls
  A transient of the decoders at a largest step of 4 to 10 ps stopped with
  "timestep too small" at the first slot where post5 falls, and no option
  changed that (Gear, KLU, reltol, gmin, rshunt, abstol, vntol, slower input
  edges). An operating point for each code needed gmin stepping, and a DC
  sweep of the codes failed at every point, so the first bench ran at 2 ps.
  Once the enable outputs grew it stalled even at 2 ps, because the bench's
  load inverters had floating outputs with only drain nodes and rshunt. With
  pure gate loads (source and drain on the rail) a 4 ps step runs at every
  corner.

alter inside a foreach
  In an ngspice control block, ``alter @vname$b[pwl] = [...]`` silently does
  nothing inside a foreach, because ``$b[pwl]`` reads as an indexed variable.
  ``alter vname$b pwl = [ ... ]`` works, for up to about 800 numbers ("too
  many args" at 1000).

Weak force and enable outputs
  The force outputs at 2 fins missed their rail in 32 of 128 slots at tt,
  since each drives 134 fins of predrv gate. After a first rise to 6 fins,
  zq_en_pd6 (2 fins into 64) and frc_pu_b (8 fins into 268) still missed at
  ss_m40 and ss_105. Trim enables are now max(2, weight / 2) fins and the
  forces 16 fins, which gave 0 errors at ss_105 (worst 7.7 mV).

Decoder deck without the select decoupling
  The leg_dec deck loaded the select outputs with their predrv gates but not
  with the 2 fF a unit that tx_driver puts on every select net, so it passed
  a 250 ps slot that the product's selects cannot meet. With the decoupling
  added, 384 outputs were wrong at ss_105 and 336 at ss_m40, because
  post_sel4_b needs up to 954 ps at ss_105. The logic holds a calibration
  code at least 30 ns before the comparator reads it, and pre and post
  change only while the taps are trained, so the decoder stays as it is.
  The deck now carries the decoupling and a 1.25 ns slot.

Model
-----

Near-end pad counted twice
  The driver bench's rise time already holds the near-end pad, so taking it
  as the source edge counted the pad twice. The model takes the pad's time
  constant out, and refuses a rise time below the pad's own.

Short pulse window
  A 40 UI pulse window loses the channel's long skin-effect tail (cursor sum
  0.307 V against 0.332 V at DC). The DC test uses 300 UI. The eye moves by
  0.1 mV, so the default stays at 40 UI.

Skew known answer
  The first skew test was off by a factor of 2, since an isolated bit loses
  both ends of a shortened UI. The test expects 4 dW/R A, which the model
  matches.

LMS against the best code
  On an example driver, LMS zero-forcing codes (pre 6, post 28) gave a 113 mV
  eye where a sweep of every code found 126 mV (pre 2, post 32). The cause was
  an LMS that correlated the error with the raw neighbouring symbols. LMS now
  minimises the error over the whole pulse, and the model bench prints the
  best of every code pair beside it.

Mean-square error at the pulse peak
  The mean-square optimum taken at the unequalised pulse peak chose pre 5
  and post 29 at tt (116 mV, no better than the old 5/27), because the error
  is much lower 8 to 10 ps before the peak. LMS now runs at each phase from
  -15 to +15 ps and keeps the phase of least error.

Phase-skew windows
  The first phase-skew cost closed slot k on CK4G[k+1] rising, where the mux
  closes it on CK4G[k-1] falling, and formed no gaps or overlaps. It
  overstated the loss by 6 to 11 mV at most mixed skew corners. Window j is
  now CK4G[j] AND CK4G[j-1], each phase with its own error.

Lost sample at window edges
  62.5e-12 / 0.5e-12 is 125.00000000000001 in floating point, so
  ``np.interp`` with ``left=0`` dropped the first sample of the step response
  at every window edge (1e-6 of the level). Edge positions are rounded to
  1e-9 of a step.

IBIS-AMI model
--------------

Pull-up table read with the wrong sign
  pyibis-ami's ``ground_referenced`` turns a pull-up table into pin voltages
  and flips its current too, so the first chain solved the loaded levels
  from a pull-up that sank current and found no shared current range. The
  chain now re-references the pull-up rows itself and keeps IBIS's current
  into the pin.

Library rewritten while loaded
  The IBIS writer copied the AMI library over a copy that the same process
  had already loaded, which rewrote the mapped file, and the next load
  crashed with a segmentation fault (a test that wrote one folder twice).
  The writer now copies to a ``.part`` file and renames it over the target.

Band of the AMI chain
  The chain first evaluated the link up to 100 GHz, which the test buffer's
  edge allowed, but the ss_105 data run's edge (7.8 ps rise) still passed
  3e-5 of its DC value there, and the chain refused it. The band was then
  set to 250 GHz, where that edge through the link is below 1e-6 of it.
  In the CI run of commit be21a2f the ff_m40 edge (7.5 ps rise, with more
  content above 200 GHz than the slow corners' edges) still passed 1.01e-6
  of it at 250 GHz, so the chain refused it and the ff_m40 lane bench
  ended without its figures. A fixed band is a guess about the edge, so
  the band is now the Nyquist frequency of the V-t tables' time step (500
  GHz at their 1 ps), above which the tables carry nothing, and the check
  covers the top fifth of the band, since the link's gain there is not
  monotonic. The ff_m40 edge falls to 2e-8 of its DC value from 400 GHz
  up, and the AMI eyes of the other corners' tables of that run did not
  change (computed again from their run folders). A test sends an edge of
  1 ps sigma, which a 250 GHz band refused.

Short impulse response
  With a 64 UI impulse response the chain's eye on the test buffer was 6%
  off a sum of the link model's 40 UI pulse, and within 0.2% of a 100 UI
  one, because the lane's bits start from idle and the channel's tail
  after the idle-to-data step lasts longer than 40 UI. The impulse
  response is now 128 UI long.

Channel
-------

FFT reference overflow
  The FFT reference overflowed in the ladder's ABCD at terahertz bins and
  returned NaN. The transfer is cut at 150 GHz, where the channel is below
  -60 dB.

Ladder too coarse
  The first ladder (7 ps cells, loss networks in every cell, half shunts
  not merged) gave 4.7% pulse error with 4406 elements. With 3.6 ps LC
  cells, loss networks every third cell and merged shunts it gives 1.45%
  with 2679 elements.

Skin-effect fit
  Three skin rungs fitted in absolute error left the resistance between
  -47% and +23% of the square-root law. Four rungs a decade apart, fitted
  in relative error, stay within 4.5%.

Slow skin rung
  A DC-settling test read 2% low at 12 ns because the 20 MHz skin rung
  takes tens of nanoseconds to settle. The test reads at 140 ns.

Fits held to their targets
  Held to their targets, the earlier fits missed (skin resistance -9.1% near
  10 MHz, loss tangent -12 to +14%). Five skin rungs and four Debye poles at
  minimax-placed corners stay within 1.8% and 2.7%. The dielectric is fitted
  on -Im h - tan_delta Re h, because fitting -Im h alone misses by the fall of
  Re h.

Loss after the new fits
  The corrected fits raised the loss at 8 GHz from 15.15 to 15.67 dB, above
  the 15.3 dB limit. The trace skin resistance went from 0.736 to
  0.705 ohm/mm, which gives 15.152 dB (channel bench at tt, commit 57530fe).

Ladder size with the new fits
  Five rungs and four poles in the old layout needed 3157 elements, over the
  test's budget of 3000. Putting R beside the middle cell's L saved a
  capacitor but made the ladder 0.13 dB low at 8 GHz and 1.1 dB at 20 GHz.
  The ladder now has R after the first cell and one dielectric lump after the
  second, in 54 and 72 cells of 3.9 ps. That is 2951 elements, within
  0.06 dB of the line model up to 8 GHz, with a pulse error of 1.90%
  against the 3% limit.

Measurements
------------

Test tolerance
  ``pytest.approx`` keeps an absolute tolerance of 1e-12 even with only
  ``rel`` given, so wrong picosecond and femtojoule figures passed. The
  tests compare with ``rel`` and ``abs=0``.

Eye centre
  The first flat top of the inner opening was taken as the best phase, so
  a notch put the sampling point in the narrower opening. The centre of the
  longest flat top is used, with tests in both orders.

Logic
-----

Strobe a cycle late
  A draft of tx_ctrl registered cmp_clk once more after the search engine,
  so the pin's strobe came a cycle late and the 16-cycle decision window saw
  only 15 edges after it. cmp_clk now comes straight from the search
  engine's flop, and the cases decision_after_15_cycles and
  decision_after_16_cycles sit either side of that edge.

Comparator handshake
  A first scratch bench of the logic timed out every step, because its
  comparator model cleared cmp_done 0.1 ns after the strobe fell, before a
  clk edge could see it. cmp_done and cmp_out are synchronised apart, so
  cmp_done must stay high for at least one clk cycle and cmp_out must be
  settled when it rises.

Icarus limits
  Icarus 13 does not support ``inside``, and it printed "sorry: constant
  selects in always_*" for some blocks. The range checks are plain compares,
  and those blocks are continuous assignments and functions.

Offset runs against a different part
  The comparator offset cases first compared downstream steps whose inputs
  differed (a pull-up of 19 with the offset and 18 without moves the
  pull-down by about 1.3 codes). The offset-free rerun now applies the
  offset run's zq codes through OVERRIDE and reads its own codes as the
  rounded mean of its A and B registers.

Expected codes at the wrong pull-up
  The bench first took the model's expected pull-down at the model's own
  rounded pull-up code. At ff_m40 the logic applied 18 (crossing 18.83), so
  the pull-down looked 1.6 codes off. Expected codes are taken at the codes
  that the logic applied.

A crossing on a code
  Held to the model's crossing within one code, a case failed by 0.01 code
  where a crossing sat on a code and the 0.2 mV comparator noise flipped the
  decision there (driver_offset_ff_m40, offset-free run, -6 against -4.99).
  The tolerance against the model is now one code plus three sigma of the
  noise in codes (about 1.6 codes for zq at tt, up to 2.9 for the level at
  ss_105). The one-code rule between offset and offset-free runs is
  unchanged.

Open zq pin in the model
  The model's crossing search failed on the flat rail node of an open zq pin,
  and rounding failed on infinite crossings. The crossing now takes its
  direction as given and returns minus or plus infinity for a crossing past
  either end.

A read-latency test that could not fail
  register_read_latency built its address list with a new ``Random(3)`` for
  every element, so the address never changed and a combinational reg_rdata
  passed. A mutation of the RTL showed it. The list is now drawn from one
  generator, each address differing from the one before.

Lane
----

Cost of the lane
  A whole-lane transient costs far more than the plan's estimate of a CPU
  second a bit. The lane holds about 3,100 BSIM-CMG devices, and ngspice
  spends about 13 us a device a Newton iteration in the OSDI model, so the
  first 300 ps at tt took 1,856 iterations and 92 CPU s at a largest step of
  0.5 ps (18.5 CPU s a bit over a short trial run). A largest step of 1 ps
  (51 CPU s for the same 300 ps) gave 10 to 12 CPU s a bit over the 197 bits
  of a full run. The lane now runs with KLU, writes only the vectors it needs
  to a raw file, simulates 177 bits in place of 197, and takes a largest
  step of 1.75 ps, which moved the tt eye by 0.33% and no switch phase by
  more than 0.21 ps against 1 ps (see the Lane step study). That gave 5.0 to 5.5 CPU s a bit at tt on
  the first driver (make lane at commit 82fb729). The unit-slice driver then
  took the static inverters out of the predrivers, and their complements
  come from leg_dec once for each code bit. On that driver the lanes cost
  3.29 to 3.62 CPU s a bit (CI on a clean clone of commit 3107193, nothing else
  running) and 3.72 to 3.98 in a later CI run at commit 751ff6d, within the
  goal of 4 but with little room. With more runs than cores the same tt
  lane took 4.22 (step study) to 4.6 (an earlier CI run at commit 04c49d5
  with two step-study lanes beside it), so the CPU time of a run depends on
  the machine's load.

Stand-ins of the lane profile
  The lane profile had never run to its end. Its first group run stopped
  at parsing, because the recorded waveforms went into behavioural sources
  as pwl(time, t, v t, v ...) with no comma between two pairs. As PWL
  voltage sources they parsed, but every recorded point became a
  breakpoint, and the run without ser2 had reached 1.0 of 2.5 ns in the
  time the whole trial lane took for all of it. As behavioural voltage
  sources with commas, the run without curbuf stopped at 155 ps with a time
  step too small (the first CK4G1 edge). The stand-ins are now behavioural
  currents into 1 ohm, which set no breakpoints and add no branch current
  to the matrix, and the run without curbuf goes through.

Behavioural sources run on past their last point
  The first trial of the lane with its clocks and d8 from behavioural
  sources (lane_bench.py --smooth-sources) gave 5 bit errors in 31 bits and
  a closed eye. ngspice's pwl() in a B-source carries its last segment's
  slope on past its last point, so every d8 input kept ramping after its
  last edge (to 79 V at the end of the run) and each clock after its last
  falling edge. Every such source now ends with a point 1 s after its last
  corner at the same value, and the sources then follow the pulse and PWL
  sources that they replace within 0.1 mV.

Cursor skew at the switches
  The first lane put the switch gates of the selected pre and post legs up
  to 13 ps away from the main leg's (tt 13.2 ps, ss_105 10.1 ps, ff_m40
  2.8 ps, lane runs of commit b522baa), against the plan's 2 ps. At tt both
  the pre and the post leg were about 12 ps late, although the pre and post
  mux outputs carried less load than main. The cause was in the
  pre-drivers. Every predrv net carried a fixed 0.15 fF wire load while the
  devices scaled down to one fin, so a small leg's own nets were slow (a
  1-unit leg's gate 12.7 ps behind main's at tt). Every leg is now one unit
  slice scaled by its weight in every device and every wire load. That
  brought out the select load on main_p (see Select load on the main cursor,
  under Driver), which the cursor buffers (curbuf) and the tri-state select
  took away. The leg_skew row limits every switching gate to 2 ps from the
  main leg's, and the leg_skew bench gives 1.02 to 1.81 ps over the five
  corners (see Pull-up against pull-down gate over the corners).
  The lane's own spread of main, pre and post switch gates on this driver
  is 0.06 to 0.72 ps over the corners (CI on a clean clone of commit 3107193).

Progress of a long transient
  ngspice-45 prints its "Reference value" progress only in pure batch mode
  with ``-r``, and once norefvalue is set it is never cleared, so ``unset
  norefvalue`` in a control block gives nothing. The lane bench writes the
  transient to a raw file with ``run lane.raw`` and reads the simulated time
  from the file's last whole point.

Eye folded on a start-up phase
  On the unit-slice driver the slow lanes reported an eye width of 0.60
  UI while their eye plots showed about 0.89 (ss_m40 and ss_105, CI run at
  commit 04c49d5). The sampling phase was searched over 64 UI from the
  start of the decision window, whose first 15 UI come before the first
  bits reach the far end, and that window's eye was nearly shut (18.6 mV
  at ss_m40), so its best phase was 22 ps off the centre. The decisions
  were still right, but the eye of the compared bits was folded with its
  crossing inside the UI and cut there. The phase is now searched 16 UI
  later, over data (lane_bench.sampling_phase), and the compared bits
  refold their eye on their own best phase before it is measured
  (lane_bench.centred_eye). On the same waveforms the refold alone gives
  ss_m40 0.887 UI and ss_105 0.885 UI, and a search window starting 16 UI
  later has a 124.9 mV eye at ss_m40.

A step too long
  In the step study the 3 ps step aborted at 1.06 ns (singular matrix at
  n.xlane.xser.xlp1.nnt2#t, then time step too small at ck0_in). ngspice
  still printed lane_done after the abort, so the bench checks the log for
  the abort and the raw file's end time against the stop time. The 2 ps step
  ran but moved the main and post switch phases by 0.32 and 0.30 ps, which
  the 0.3 ps bound refuses, so the lane runs at 1.75 ps. On the unit-slice
  driver the 2 ps step moved every switch phase by 0.36 to 0.37 ps and the
  eye width by 1.37% against the 1 ps run (tt lanes at commits 268e231 and
  04c49d5, 127 bits each), so it is refused again.

A preamble too short to show a late word
  With a 6-word preamble, a lane that sent every word one slot late still
  gave 0 errors in lane_single. Bit 7 of each of the first six PRBS7 words
  (seed all ones) is 0, so a late word looks exactly like one more UI of
  latency. Seven words or more show every rotation of a word or nibble, and
  the preamble is 8 words.

Wrapped clock-to-switch delays
  The first lane runs took each gate's delay from the latest CK4G edge, so a
  delay longer than a UI wrapped and gave a false skew of 55 ps at ss_105.
  A CK4G phase rises every UI, so the delay is told only modulo the UI, and
  the spread is now taken on that circle.

Start-up counted as a glitch
  The glitch count at ss_105 found one runt on a post leg's gate at 45 ps,
  while the supply was still ramping. Glitches are now counted over the
  compared bits only.

FFE-off eye closed by the idle start
  The first FFE-off lane at ss_m40 gave a far-end eye of -28.0 mV over 127
  bits where the model gives -9.6 mV. Its worst bit was the third compared
  one, a lone one 18 mV on the wrong side against 6 mV in the model, and the
  first 16 compared bits scattered about the model twice as widely as the
  rest (6.6 against 3.6 mV rms). Run from a long idle of zeros, the model
  gives -24.5 mV over the same bits, so with the FFE off the channel's tail
  after the idle start still reaches the compared bits after two lead-in
  words. At three words the model's eye from idle equals its steady-state
  eye, and lane_ffe_off now sends three. The ss_m40 lane then gave -19.3 mV,
  and the same lone one (now the 122nd compared bit) came out 9.4 mV on the
  wrong side against 6.1 mV in the model. A shorter window was tried as well
  and dropped. Over 79 bits the model's steady-state FFE-off eye runs from
  -9.0 to +21.7 mV depending on where the window starts, because a short
  window can miss the pattern that closes the eye. With the taps on, the
  same idle start costs the model 2.9 mV of its 130.4 mV eye at ss_m40 after
  two lead-in words, on the safe side.

Doubled wire loads beyond mux4 and predrv
  The leg_skew bench's doubled-wire run (row leg_skew_wire2x) set the
  driver's wdrv to 0.3 fF, and wdrv reached the six cursor buffers as well
  as the predrv cells, so the curbuf nets were doubled too. Its 1.39 to
  3.67 ps over the corners (commit 2e85ffc) therefore doubled more than the
  specification asks. tx_driver now takes the predrv load as its own
  parameter (wpre) and keeps wdrv for the cursor buffers, both 0.15 fF by
  default, and the leg-skew deck doubles mux4 and wpre alone. No bench that
  leaves the two at their defaults changes.

Leg skew with doubled wire loads
  With the mux4 and predrv wire loads doubled and nothing else, the leg
  skew at codes (6, 47) is 2.60 ps at ss_m40 and 4.22 ps at ss_105, against
  the plan's 2 ps. The other corners stay below it (1.85 ps at tt, 1.94 at
  ff_m40 and 1.58 at ff_105, leg_skew bench at commit b9472b5). At the
  lane's own codes it is 2.62 ps at ss_m40 and 4.13 ps at ss_105
  (lane_wire2x). The worst gates belong to the 2- and 4-unit pre legs
  (gp_pre1_n at ss_m40, gn_pre2_p at ss_105), and in the doubled ss_105
  lane the pre leg's switch delay grows 2 ps less than main's. The cause is
  not traced yet. The doubled lanes still carry their 127 bits without an
  error, with the eye within 0.5 mV of the reference (README), so the skew
  stays open.

Leg skew read before the selects had settled
  The leg-skew transient ramped the supplies and codes from zero over 50 ps
  and read the gates from 550 ps on. leg_dec's select nets carry 2 fF of
  decoupling a unit of their leg (32 fF on post_sel4 and post_sel5), and
  at ss_105 they were still 28 mV from their rails at 500 ps and needed
  about 1.5 ns to come within 0.2 mV. The (0, 0) figure at ss_105 read
  1.09 ps where the settled driver gives 0.40 ps (leg_skew bench at commit
  3a584be against commit d4a1efc, transistors). Each code set now starts
  from the DC point of its codes with the clocks held, found by source
  stepping, or by a 2 ns transient operating point where that fails (as
  at ss_m40). We take one warm-up period and one measured period at the
  1 ps step, and the bench fails a run in which any leg_dec or level_dec
  output is more than 1 mV from its rail when the clocks start. A 3 ns
  transient settle with two warm-up periods moved no figure by more than
  0.0004 ps at ss_105 and ff_m40. The bench went from 139 to 93 CPU s at
  ss_105.

Leg skew with threshold mismatch
  We had put the random part of the leg skew at about 0.4 ps. With every
  device of the six cursor muxes and of tx_driver given its own threshold
  draw (25 mV over the square root of its fins), the leg skew at ff_m40 is
  2.01 to 4.48 ps over seeds 11 to 20, against 1.86 ps without mismatch,
  so every seed exceeds the 2 ps row (doc/leg_skew_seeds.rst, runs at
  commit d4a1efc, transistors). The worst gates are the pre legs and the
  small post legs at codes (6, 47). Most of it comes from the muxes. Each
  mux4 has a select stack of its own for every lane, so the pre and post
  cursors' edges move against main's by a different amount in every UI.
  For seed 15 at (6, 47), the muxes' draws alone give 3.64 ps and the
  driver's alone 2.60 ps, against 4.48 ps with both (runs by hand of the
  seeded deck with one part's draws left out). This is not fixed yet.
  With mismatch, source stepping fails on most code sets, and the 2 ns
  transient operating point settles them instead.

Zero-volt supply probes in the driver
  The lane's energy by block was first measured through zero-volt sources
  on each block's supply pin inside the levels. The lanes did not move, but
  the driver bench's output-impedance deck (a DC operating point of two
  drivers) and a mismatch DC point no longer converged: gmin and source
  stepping failed and the run went on for 15 minutes where it had taken
  8 s. 1 mohm sense resistors converged in the loaded deck but not in the
  forced one, and their currents, a difference of two node voltages
  converged to a few uV, gave a split 92% off the supply. The levels now
  keep every supply pin on vdd, and the lane bench runs a copy in which
  each block takes a rail and a zero-volt source of its own; a lane starts
  with uic and solves no operating point.

Calibration replicas
--------------------

Code steps in a DC sweep
  The first replica node run swept the code in a DC analysis, each code bit
  a B source of floor() terms of the swept value. Dynamic gmin stepping
  failed at the first codes, because every step throws the gates of the
  OSDI devices by the whole supply with no voltage limiting. 128 replicas in
  one operating point, each with its own code, worked but took 105 s at tt.
  The nodes now come from a transient in which the code goes through its
  128 states.

Small legs with the unit switch
  The first zq_replica built its legs under one unit like the driver's
  fractional legs, with the unit switch and the rest of the weight in the
  resistor. At 1/8 scale four trim legs (0.0625 to 0.5 units) are built that
  way, and at ss_105, where the slow switch is a smaller share of a leg with a
  large resistor, together they conducted more than the 1-unit leg. zq fell at
  the code steps 15 to 16, 31 to 32 and so on, six violations (replica bench,
  ss_105, commit 057fa1a), and replica A was 0.47% off the driver at vdd/2.
  The driver keeps the unit switch for its predrv's load, which a static
  replica does not have, so the replica's switch now scales with the weight
  to whole fins. Row replica_monotonic catches the old legs (one run by
  hand with them put back, ss_105).

Ringing and stalls in the code run
  At a 50 ps largest step the trapezoidal integration rang on the replica
  nodes by up to 2.4 mV long after an edge, and the pull-down run stopped
  with time step too small at 10 ps and more (tt, node one, the static code
  level). The run takes 5 ps, and 2 ps when 5 ps stalls.

Carry glitch and the 4-unit leg
  With the code counting in binary, the step from 63 to 64 swings pdn by
  50 mV through the codes in between, and the 4-unit leg of bit 6, whose
  32 gate fins hang on a 1-fin NAND, still moved by 0.36 mV at the end of a
  200 ps state. The codes go by in Gray order, one bit at a time, and a
  state is held 150 ps, or 300, 500 and 800 ps when it flips bit 4, 5 or 6.
  Every state now settles within 11 uV at tt.

Ammeter against the pad current
  The driver side's current was first read from the ammeter between the
  swept node and txp with the ammeter's own sign, which is the opposite of
  the current into the pad, and the impedance fit refused the curve as
  rising. The bench takes the negative.

One operating point for each sweep
  Three short DC sweeps of tx_driver around the low level, vdd/2 and the
  high level took 49 s at tt against 31 s for one sweep over the whole
  range, because each dc command starts from its own operating point of
  about 3800 devices. One sweep from just below the low level to just above
  the high level takes 18 s.

tx_cal stalls at ff_rchigh_m40
  At the crossed corner of fast transistors at 0.735 V and -40 °C with the
  resistors and capacitors 15% high, the tx_cal transient stopped at 8.005 ns
  of 9 ns with time step too small at node zqpu0 (zq_pu bit 0 behind its
  source resistor), after singular matrix warnings at xcal.xrep.gb4 at the
  start. The same bench runs at ff_m40, and the stored deck runs to 9 ns
  when its largest step is 1 ps in place of 2 ps, so the stall is
  numerical. The bench now runs again at a shorter step when it stalls, and
  at ff_rchigh_m40 it meets its row.

tx_cal bench after the comparator merge
  At commit 83acc90 the tx_cal bench stopped at every corner with
  AttributeError, because it read comparator.MAX_STEP, which the comparator
  merge had replaced with the list MAX_STEPS (2, 1 and 0.5 ps).
  tests/test_tx_cal_bench.py failed on the same error. The bench now takes
  that list through the same retry as the comparator runs.

Comparator
----------

Memory in the hold latch
  The first strongarm hung its hold latch and done gate on outp and outn
  directly. After a decision the latch's state loaded the two sides unequally,
  and at tt the next decision followed the last one for inputs of 2 mV either
  way. Two inverters now buffer each side, the latch and the done gate sit
  behind them, and decisions at 0.2 mV either side alternate correctly.

Trim step grown by the kick
  With a trim DAC against a fixed VDD / 2 reference, code 63 gave a
  threshold beyond 62.5 mV where the DAC moved by 50.5 mV, because a
  single-ended swing is not the input pair's differential one. Two opposite
  DACs still left the code-0 threshold between 52.5 and 86.5 mV for a
  difference of about 52 mV. The inputs take a kick of about 50 mV for some 20 ps
  through the mux's gates when clk rises, while a trim gate held by its DAC
  and 20 fF barely moved, so the trim pair outweighed the input pair. The
  trim gates now reach their pair through copies of the mux's select and swap
  gates, and the step is within 1.5% of the DAC's own at every corner.

done before out
  With three inverters behind the done gate, out settled 4.7 ps after done
  rose for a decision of 1, which takes one gate more than a 0. There are now
  five, and out settles 4 to 11 ps before done over the corners.

Stalls in the comparator runs
  Steps longer than about 2 ps stalled ngspice (time step too small) on the
  latch's regeneration and in the first 100 ps after the supply ramp, with
  trap or gear, with reltol, trtol, itl4 and gmin changed, and with KLU or
  sparse. A dummy source with a breakpoint every 10 ps around each clk edge
  got further but still stalled on a falling edge, and one every 2 ps forced
  steps of 0.5 ps. The runs take 2 ps steps throughout, and at ff_m40 even
  that stalled on a reset edge, so a run that stalls is run again at 1 ps
  and then 0.5 ps. An operating point
  of the hold latch failed even with nodesets on every node, so each run
  starts from ramped supplies. At ff_m40 every strobe run then stalled at
  2 ps and every DAC run at 10 ps, so each was simulated twice (about 18 of
  the lane preparation's 76 comparator CPU s). Once a step has stalled at a
  corner, the later runs of the same kind in that bench start at the step
  that ran.

Trim nodes and vmid at the start
  A run that started from zero charged vmid's 1 pF through 5 kohm (5 ns)
  and the trim nodes through 10 kohm, and the first strobes saw wrong inputs.
  The inputs and trim nodes are now preset with .ic. A trim change 0.95 ns
  before a strobe still left about 0.5 mV on the trim nodes, which put a
  false bound on the code-0 threshold, so a prior strobe now comes before
  every change of trim code.

Calibration
-----------

An open reference pin on the replica curves
  With the replica model built from zq_replica's own curves, the logic
  bench's reference_removed case failed at tt (curves of commit 52729d2 and
  a stand-in comparator). With pin zq open, node zq sits where replica A's
  current reaches zero, within microvolts of the rail, and inverting that
  flat end of the curves gave nodes that wandered by more than the
  crossing's 1 uV tolerance from code to code, so the expected code could
  not be found. Once the node was taken at the rail, every code gave the
  same node and the case divided by a zero step. The model now puts node
  zq at the top of the grid when the pin is open, and the testbench gives
  a node that no code moves no tolerance, since its search clips anyway.

Replica A steps back at its carries at ss_105
  On the curves of zq_replica at commit 52729d2, node zq of replica A falls
  by 0.24 mV, about a quarter of a code, at every 16-code carry (codes 15
  to 16, 31 to 32 and so on) at ss_105, and the crossing refused them as not
  monotonic. The four lowest trim legs of a replica are fractional (1/16 to
  1/2 of a unit), each a unit switch with the rest of its weight in the
  resistor, which balances them against the unit leg at tt only. When the
  switches are slow and hot, the resistor-heavy fractional legs lose less
  than the unit leg, and together they outweigh it. The other four corners
  keep every step of both nodes at least 0.39 of the mean step. The model's
  crossings now take a step back of less than half the mean step as flat and
  use the first crossing. The cell itself was mended at commit 3ee2989
  (below a unit the replica's switch now shrinks with the weight, see
  Calibration replicas), and the replica bench finds no step back at any
  corner since.

Mismatch
--------

A DC sweep through the level codes
  The first mismatch deck walked the driver's states in one DC sweep, each
  code and lane source following a control voltage, so that every point
  would start from the one before. Newton from the neighbouring solution
  failed at every level code change (40, then 300 iterations), because one
  flipped decoder bit swings a chain of gates from rail to rail and the OSDI
  devices have no voltage limiting. Each failure fell back to source
  stepping and then to a transient operating point, about 240 iterations a
  point, and a sweep through 63 codes took 300 s. Finer steps of the
  control voltage stopped at the first half-way input. The bench now keeps
  one ngspice session a seed and solves each point it needs from nothing
  with source stepping alone (``noopiter gminsteps=0``), about 190
  iterations and 4 to 5 s at tt, and keeps every point so that the
  straight and swapped searches share the codes they both visit.

Source stepping against followers of the control voltage
  In that sweep the code sources were behavioural sources of the control
  voltage. Source stepping ramps the independent sources, the control
  voltage among them, so the decoders saw their codes move and their inputs
  stand above a ramping supply, and the first point failed. Scaling the
  followers by the supply node and reading the control voltage against it
  made the first point converge, but did not help the later ones.

A point that source stepping could not solve
  The first tt run stopped at seed 18, after seven seeds. Source stepping
  alone found no operating point for the data mode at static high and
  level 0, and ngspice's last fallback, a transient operating point, ran
  for minutes before it failed (timestep too small), which ended the bench.
  A point now gets 60 s in the session. One that fails or runs longer is
  solved again in a deck of its own with ngspice's whole chain (Newton, gmin
  stepping, source stepping), which found that point in about 10 s, and
  the session is restarted. The run printed its table of seeds only at the
  end, so the seven seeds' comparator figures were lost with it, and each
  seed's row is now printed as the seed finishes. At ss_m40 source stepping
  alone failed on 7 of the 15 points of seed 11, five of them only after
  ngspice's transient operating point had run for 60 s or more, and the
  seed took 651 s. There the whole chain in a deck of its own (about 9 s a
  point) beats the session.

A level search that starts inside the comparator's memory
  At ss_m40 seed 12 the first strobe of a level search (level 0, where the
  pads and the comparator's residue nearly cancel) decided as its prior
  strobe did, whichever way the prior went, and ``decide()`` refused it,
  which ended the bench. The first strobe of each search is the only one
  that goes through ``decide()``'s forced prior. The logic never strobes
  from a forced prior: its first strobe of a search follows the last strobe
  of the step before. The bench now chains the previous inputs across the
  searches of a seed as well, so that only the seed's very first strobe
  uses the forced prior.

A bench far over its time
  A seed costs about 257 CPU s at tt: 13 DC points of the driver (about
  60 s) and 30 comparator decisions of about 6 s each, for the trim, the
  level searches and the comparator offset before and after its trim. Ten
  seeds take about 43 minutes a corner against the 6 minutes aimed at. A
  decision is a 5 ns transient of two strobes, one that decided the other
  way and the one that counts.

DC points that no fallback solves
  The ten-seed runs at tt and ss_m40 (commit cf6a622) each stopped on a
  driver DC point with mismatch. At tt seed 18 a point that source stepping
  could not solve in the session was run alone with ngspice's whole chain of
  fallbacks, which ran for 13 CPU minutes with no answer and no time limit,
  and the run was stopped by hand. At ss_m40 seed 15 a point failed alone as
  well, the transient operating point ending with timestep too small. The
  bench needs a time limit on the lone run and a way to reach a static point
  that cannot stall, for example a short transient from ramped supplies as
  the driver bench uses; until then it fails such a seed, and the two rows
  stay open.

Last trial of the previous search on the code port
  The bring-up trace at ss_105 showed each searched port holding the final
  trial of the search before it for one clk cycle when a search started
  (zq_pu 29 after the comparator trim, cmp_trim 0 after reset), because the
  ports register the engine's trial on the same edge that the engine loads
  its first one. No strobe saw it, since every search settles 64 cycles
  first, but the legs followed it. tx_ctrl now drives the first trial on
  the launch edge, and the ``search_first_trial`` test fails on the old
  RTL with the codes above.

A time-out that no comparator reaches
  No case of the logic bench reached the 4096-cycle step time-out, because
  a comparator that answers within 16 cycles finishes a step in about 1,810
  cycles and one that never answers ends the step through the 16-cycle
  window first. The ``step_timeout`` test now sets the step counter four
  cycles short of its end in the middle of the pull-up step and checks that
  the step ends with its TIMEOUT bit and the reset code while the next step
  calibrates. With the expiry taken out of the RTL the test fails.

A stored run counted twice in reused_cpu_s
  The first typical lane run on the stored runs (build/store) read the
  driver's branch curves twice, once for the calibration model and once for
  the driver characterisation, and its reused_cpu_s added the 30.1 CPU s of
  that one entry twice. reused_cpu_s now counts an entry once, and not at
  all when the same process built it.

A transient operating point taken for a solution
  When Newton, gmin stepping and source stepping all fail, ngspice runs a
  transient operating point by default, and reports whatever that run
  reached as the solution when it does not stall. From the data state of
  tt seed 11, a transient operating point of 200 ps gave 0.17336 V on txp
  against 0.17500 V from source stepping, and ngspice printed it like any
  other operating point. The old session looked only for errors, so such a
  point would have passed. Every DC point now fails a method whose log
  holds the transient operating point's note, and that run is kept to 50
  steps so that it cannot stall.

Newton from a neighbouring code with a nodeset
  A ``.nodeset`` of every node from the solution at level 0 did not help
  Newton at level 1 or -16 (mid-level mode, tt seed 11): Newton failed,
  and dynamic gmin stepping took 7 s and 69 s (at -16 true gmin stepping
  failed as well and source stepping found the point). A nodeset from the
  same state of another seed converges in about 0.5 s, because the
  digital nodes are the same, so the bench keeps the solutions of a corner
  by state and uses them for the later seeds.

The first strobe of the loop
  In the first study of the strobe loop (tt seed 11, trim 39, vmid on both
  inputs) the first strobe, 0.65 ns after the start, decided 1 and the next
  two 0. The trim nodes start from the ideal levels of ``.ic`` and had not
  settled. The first strobe now waits 1.5 ns, as for a change of sixteen
  trim codes.

Strobe timing moves the comparator's threshold
  At tt seed 11, trim code 39, the loop's bisection put the threshold at
  0.83 mV with 0.15 ns of reset between strobes and at 0.48 mV with 1 ns,
  and the earlier 5 ns runs of their own, each with a prior strobe, at
  1.63 mV (within 0.125 mV). At code 32 the loop found 12.75 mV against
  13.5 mV. The searches keep their rules, and the level trim's straight and
  swapped searches cancel the comparator's residue, but the comparator's
  reported offsets and its trim code can differ by about one trim step
  from the runs before the loop. The loop uses 0.2 ns of reset, and the
  logic's 1 ns was not run for ten seeds.

Source stepping that fails slowly at ss_m40
  With the strobe loop in place, the first seed at ss_m40 (commit ff99b3c)
  spent 298 CPU s on 15 DC points. Source stepping alone failed on 5 of
  its first 9 states, each failure after 25 to 40 s, and the whole chain
  (Newton, gmin stepping, source stepping) then solved each in 9 to 12 s.
  At tt it failed on one point in ten seeds. The bench now counts the
  failures of source stepping at a corner, and once they reach a third of
  its tries (at least two) it runs the whole chain first. That run was
  stopped in seed 12 and started again on the new commit.

A warning of gmin stepping taken for a failed point
  The ff_m40 run of commit 62cb19a stopped in its first seed at the
  mid-level state of level 0: source stepping alone failed, and the whole
  chain was refused on its warning that dynamic gmin stepping had failed.
  ngspice only warns when one method of the chain fails and goes on to the
  next (true gmin stepping, then source stepping), which had solved such
  points at tt, so the bench read a warning on the way as the point's
  failure. A point now fails on an error, an aborted analysis, a time step
  too small, or the transient operating point's note, which ngspice prints
  only when every other method has failed.

A DC point that no method solves at ff_m40
  On commit e2eb7d6 the ff_m40 run stopped in seed 11 at the mid-level
  state of level 0 (main low), the first strobe of the level searches.
  Source stepping alone failed, and so did the whole chain (dynamic gmin
  stepping, true gmin stepping, source stepping), each ending in the
  transient operating point that the bench refuses. The data-mode states
  of the same seed were solved, one of them only by gmin stepping. The
  bench fails such a point as it should. The log warns of a singular
  matrix at post-leg gate nodes that in the mid-level mode only the shunt
  conductance holds. The bench now ends its chain with a settling run, a
  2 ns transient operating point from nothing (2 ps steps, 52 CPU s; 1 ns
  at 4 ps ended with a time step too small), whose node voltages start a
  Newton run that must converge on its own. Newton converged in 0.6 s to
  within 0.3 uV of the settled pads, and the ff_m40 run of commit b066da4
  finished its ten seeds with three settling runs in seed 11.

Logic flow
----------

Hold buffers on every input
  The first trial of the flow gave the register inputs and rst_n a hold
  budget of 0. After the clock tree the registers see CK500 about 70 ps
  late at the fast corner, so the flow inserted 382 hold buffers, most of
  them in chains on the inputs (ten on rst_n alone), and detailed routing
  took 560 CPU s. The inputs now have a hold budget of 100 ps, since the
  host's registers hang on a tree like ours, and rst_n is timed from CK500
  falling, where its synchroniser releases it. The next trial inserted 30
  hold buffers.

Detailed routing over its share of the budget
  The flow's share of CI is about 400 CPU s a run. Trial runs before
  commit 93077cd took 736 CPU s with 2,639 cells (tie cells included), and
  523 CPU s with the hold budgets fixed and the core at 35% (2,292 cells,
  2 threads). Detailed routing is most of it, and its first two passes
  took 120 to 150 CPU s each in every trial. One tie cell for the whole
  block in place of one beside each flip-flop made the run longer (644 CPU
  s), and routing on M2 to M5 alone did not help either (136 CPU s for the
  first pass, against 123). Every flip-flop of the logic has an
  asynchronous reset and maps to DFFASRHQNx1 with its unused pin tied
  high, so 341 of the cells are tie cells. On one thread the run of commit
  0aa8881 took 481 CPU s where commit 93077cd took 546 on two, with equal
  figures, so the bench now runs the flow on one thread. The router's
  first pass still leaves about 500 violations over most of the die
  whether the core is at 25% or 50%, and pin access was computed twice,
  for global routing and again in the detailed router (34 CPU s each).
  Two sites of padding beside each cell bring pin access to 9 CPU s, and
  the detailed router now reuses global routing's access points with the
  stage metrics off. The bench took 385 CPU s and its layout fault 396 in
  runs by hand at commit edba988, with the same figures.

Cost of the benches
-------------------

A leg_dec deck that stops above a 4 ps step
  At 8 and 10 ps the leg_dec transient stopped after a mode change with
  "Timestep too small" at tt, ff_m40 and ff_105 (and at 8 ps at ss_m40),
  while 4 ps from the same point converges. The step stayed at 4 ps, and
  leg_dec and level_dec are checked in two decks, so that the leg_dec row
  (and the post_sel4 fault aimed at it) simulates leg_dec alone. When the
  select decoupling made the leg_dec slot five times longer, a 20 ps step
  also stopped at ff_m40 on xdec.mode0_b, and Gear, trtol, xmu, reltol,
  rshunt and cshunt did not help. The default chgtol (10 fC) is more than
  any decoder node holds, so the truncation error never limited the step
  on those nodes. With chgtol at 0.1 fC the deck runs at a 20 ps step at
  every corner, also with the lighter force loads of the leaner predriver.
  That is a workaround more than a cure. With those loads 50 ps stopped at
  ff_m40, 200 ps stops there with the present loads, and 0.3 fC stops at
  20 ps.

A driver code run that stalls above 7.5 ps
  The driver bench's code run stalls (timestep too small, on a cursor
  input) at a largest step of 10 ps, at tt 90 to 630 ps into the run with
  Gear, the trapezoidal rule or backward Euler. Started from an operating
  point in place of the ramped supplies it gets through the start-up, but
  then stalls 60 ps after the first code change. The cause is not found.
  Gear at 7.5 ps runs the whole tt, ss_m40 and ss_105 runs with the
  de-emphasis sweep (the driver bench at tt and ss_105, the code run alone
  at ss_m40), with a third fewer time points than at 5 ps, and no
  de-emphasis figure moved by more than 1e-4 dB. It stalled at ff_m40 in
  the start-up and at ff_105 after 1 ns, so only a run with the sweep,
  which the fast corners skip, tries 7.5 ps first, and every run falls back
  to 5 ps. The data run moved to 2 ps (1 ps and 0.5 ps as fallbacks), which
  moves rise_ps by 1.5%, so the rise run that the lane and model use keeps
  1 ps.

A code run that stalled near its end at ff_m40
  Without the de-emphasis sweep the code run at ff_m40 stalls at 5 ps 20 ps
  after the level change to +8, at 4.1 of its 4.25 ns, and only the run at
  3 ps that follows gets through, so the stalled attempt cost 38 CPU s.
  Without the sweep the mid-level states now come first, and the attempt
  stalls at 0.75 ns (7 CPU s). ff_105 runs the new order at 5 ps, and its
  mid-level moves agree with the old order within 0.2 uV. The data run
  stalls at 2 ps at ff_m40 as well and runs again at 1 ps, about 20 CPU s
  lost, which is left as it is.

Two leg-skew runs in the lane's preparation
  The lane's preparation ran the leg-skew transient twice, at codes (4, 28)
  for the model's cursor delays and at the lane's own codes for its skew
  figure, each about 43 CPU s at tt. The delays now come from the run at
  the lane's codes, and LMS runs again at those delays until its codes
  hold. They held after one run at tt, ss_105 and ff_m40, with the codes
  of the CI run (2 / 32, 2 / 40 and 1 / 25). The tt model eye moved from
  133.79 to 133.67 mV, because the delays are now those of the lane's own
  codes and level.

Peak states longer than they need
  The peak states of the code run held 80 ps, although every leg agrees
  with main there and no peak state after the first moved by 0.05% of its
  level at tt or ss_105. They now hold 40 ps, which cuts 1.9 ns from the
  19.5 ns run.

Comparator trials with a short evaluate phase
  Threshold trials with a 0.3 ns evaluate phase moved trim_low and
  trim_high by 57 uV at ss_105, because the trim nodes (about 0.25 ns)
  had too little time to recover from the rising edge's kick before the
  next trial. The trials keep 0.6 ns, which leaves a 17 uV shift.

A leaner predriver that did not converge in forced mode
  A predriver with its force and enable merged into one complex gate per
  switch, and a select-free predrv_main for the 26 fixed-cursor legs,
  cut the lane from 3,125 to 2,915 devices and the tt lane from about 3.5
  to 2.95 CPU s a simulated bit (0 errors, 127.6 mV), with leg skew 1.33
  ps at ff_m40. A single inverter in place of the tri-state select first
  ran 5.7 ps ahead of the muxed legs, so predrv_main keeps the selected
  stack with its select tied on and a 2-fin gate dummy on x_b. The driver
  bench's forced-mode impedance deck then failed its operating point at
  tt (timestep too small on node pre0), so this predriver is not in the
  slice yet and the 25-device predriver stays.

The leaner predriver in the clean-clone CI run
  The leaner predriver came back with its forced-mode deck started from
  the loaded operating point, and with predrv_main holding x_b low outside
  the data mode, because a disabled trim gate was otherwise pulled 0.21 V
  off its rail through the 12 fins of x. It met every row that was run by
  hand at tt and ss_105. The CI run of commit 7160c9e then ran it at every
  corner and found two disabled gates off their rail at ss_m40 and three at
  ff_m40 (mode_off_legs), one state of the driver's code run still moving
  at ss_105 (code_run_settled, with the 40 ps peak holds). It also took
  more energy, not less (0.4246 against 0.418 pJ/bit in a hand run of the
  tt lane, the predrivers 0.126 against 0.120). It was taken out again,
  and the 25-device predriver stays until the disabled gates hold at the
  cold corners.

Trim waits without the step cap
  Running the middle of each comparator trim wait without the 2 ps step
  cap cut the mismatch bench's decisions by about a quarter, but moved the
  last trim decision of three seeds by one code at tt and ff_m40. In the
  CI run of commit 7160c9e the level searches of seed 15 at ss_m40 and of
  seed 20 at ff_105 ended 15 codes apart against the 12-code rule. These
  seeds already sit near that rule, because the comparator trim truncates
  and leaves up to a whole step. The change stays out until the trim rounds.

LMS that swings between two codes
  At ss_m40 the cursor delays measured at codes (2, 37) made LMS choose
  (3, 36), and those measured at (3, 36) chose (2, 37) again, so the lane
  bench stopped after three leg-skew runs. The preparation now keeps the
  code pair of such a cycle with the better model eye, each judged at its
  own measured delays. Its first version judged the codes on the driver
  characterisation itself, whose delays are unset, and failed in the CI
  run of commit a146eaf. A test now calls the judge on such a driver.
