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
  eye where a sweep of every code found 126 mV (pre 2, post 32). LMS chooses
  the codes as specified, and the gap is recorded here.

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

Lane
----

Cost of the lane
  A whole-lane transient costs far more than the plan's estimate of a CPU
  second a bit. The lane holds about 3,100 BSIM-CMG devices, and ngspice
  spends about 13 us a device a Newton iteration in the OSDI model, so the
  first 300 ps at tt took 1,856 iterations and 92 CPU s at a largest step of
  0.5 ps (18.5 CPU s a bit over a short trial run). The lane now runs at a
  largest step of 1 ps (51 CPU s for the same 300 ps), which gives 10 to 12
  CPU s a bit over the 197 bits of a full run. Fewer devices in the
  pre-drivers (their static inverters could move into leg_dec) is the next
  saving.

Cursor skew at the switches
  The lane puts the switch gates of the selected pre and post legs up to
  13 ps away from the main leg's (tt 13.2 ps, ss_105 10.1 ps, ff_m40 2.8 ps,
  lane runs of commit b522baa), against the plan's 2 ps. At tt both the pre
  and the post leg are about 12 ps late, although by the fin counts in
  tx_driver the pre and post mux outputs carry less load than main. So the
  dummy loads alone do not explain it. The pre-drivers of other leg weights,
  the N-polarity path that feeds the inverted cursors, and rise against fall
  are still to be separated. No fix yet, and the skew stays open.

Wrapped clock-to-switch delays
  The first lane runs took each gate's delay from the latest CK4G edge, so a
  delay longer than a UI wrapped and gave a false skew of 55 ps at ss_105.
  A CK4G phase rises every UI, so the delay is told only modulo the UI, and
  the spread is now taken on that circle.

Start-up counted as a glitch
  The glitch count at ss_105 found one runt on a post leg's gate at 45 ps,
  while the supply was still ramping. Glitches are now counted over the
  compared bits only.
