Where the lane's time goes
--------------------------

A lane transient costs about steps times Newton iterations times devices. In
the short trial window of the levers below (lane_bench.py --codes 2,32,57,61
--words 4 --single-at none: 31 PRBS7 bits compared, 81 UI simulated, tt,
transistors, largest step 1.75 ps, pulse clocks and ngspice's default
tolerances), ngspice took 3,672 time steps and 14,969 Newton iterations (4.1 a
step) and rejected 46 steps. Loading the matrix, which is where every
BSIM-CMG device is evaluated, took 90% of the transient's time, and factoring
and solving took 6% (rusage everything). The deck holds 3,185 devices (60 of
them in the bench's kit buffers), and each one is evaluated at every
iteration whether it switches or not.

At the 1.75 ps cap, 81 UI need 2,903 steps. Most of the other 770 came from
the bench's own sources. ngspice takes every corner of a pulse or PWL source
as a breakpoint, cuts the next step to a tenth and then grows it back over
several steps. The four CK4G sources put two such corners into every UI, and
816 of the accepted steps (22%) were shorter than 1 ps, most of them within
6 ps of a CK4G source corner.

The profile above splits the cost by group, with the new defaults below. The
predrivers (1,100 of the 3,185 devices) carry about 40% of the lane, and the
decoders and tx_cal, which hold static codes during data, carry about a third
between them (20% and 12%). The legs carry about a tenth. The other rows are
within the spread of the runs. Retime and mux4 came out near zero although
they hold 16% and 7.5% of the devices. Their stand-ins follow outputs that
switch every UI, and we have not found whether the stand-ins' own cost or the
spread hides their saving. An earlier profile with pulse clocks and default
tolerances (trial at commit 3a584be) could not use its leg row, because the
run without the legs needed twice the iterations. With the new defaults that
run needs as many iterations as the whole lane.

Lead-in
-------

A PRBS7 lane simulated 177 UI for its 127 compared bits:

=====================================================  ====
part of the run                                        UI
=====================================================  ====
power-up to the first rising edge of CK2G              4.3
lead-in words (two before this study)                  16
compared bits                                          127
run-out after the last compared bit (FLIGHT_UI)        30
=====================================================  ====

The run-out covers 8 UI before the far-end decisions start, 15 UI of
pipeline latency and channel delay at tt, 2.5 UI of sampling phase and eye
window and 4.5 UI for the slow corners, so only the lead-in is free to go.
The lead-in keeps the compared bits away from the idle start. Until the
lane's power-up state reaches the far end, the far end sits at 0 V
differential, and the channel's tail from that idle start reaches into the
first compared bits.

benches/lead_in_study.py builds that start in the model: an idle of 0 V,
9 UI of power-up bits, the lead-in words and the 127 compared bits. It
compares the eye of the compared bits with that of the same bits after PRBS7
data (steady state). The model's pulse is taken over 240 UI, because its
usual 40 UI would cut the channel's tail short of the compared bits. The
table below is the model with the driver characterised by the lane bench at
tt (commit 66a266e, transistors) at its LMS codes, pre 2 and post 32.

=============  ===============  ==============  ==========  =================  ==============
lead-in words  steady eye (mV)  from idle (mV)  change (%)  steady width (UI)  from idle (UI)
=============  ===============  ==============  ==========  =================  ==============
1              133.14           132.27          -0.66       0.856              0.853
2              133.14           132.27          -0.66       0.858              0.856
3              133.14           132.27          -0.66       0.858              0.856
=============  ===============  ==============  ==========  =================  ==============

At these codes the idle start costs the eye 0.66% with any lead-in, because
the worst bit lies further into the window, and one word narrows the eye by
0.003 UI more than two. We also ran the model at the LMS codes of the other
corners in the CI run (pre and post 2 and 37, 2 and 40, 1 and 25, 1 and 27),
still with the tt driver. One and two words gave the same eye height at every
pair, and at the slow corners' codes the same width as well. At the fast
corners' codes one word narrowed the eye by 0.01 UI (1.3 to 1.5%) more than
two, on the safe side, and only three words reached steady state there. The
eye width's limit applies at the slow corners.

The lanes now send one lead-in word (169 UI for 127 bits), which takes 8 UI
off every PRBS7 lane but leaves the CPU s a simulated bit as it was. The
FFE-off lane keeps its three words.

Simulator levers
----------------

Each lever ran on the short trial window above at 1.75 ps and was held
against the same window at 1 ps with pulse sources and default tolerances
(eye 135.15 mV and 0.914 UI, switch phases 33.64, 33.59 and 33.69 ps,
5,694 steps). A lever holds when the eye moves by less than 1% and every
switch phase by less than 0.3 ps, the bounds of the step study above. We did
not run a full 127-bit lane for each lever because a 1 ps reference lane
costs about 1,100 CPU s. The runs were made one or two at a time on a shared
machine from uncommitted changes on commit 3a584be, fb93a15 and 05a1375, and
the bench they ran is the one committed in 66a266e. Steps and iterations are
ngspice's own counts and repeat exactly. The CPU seconds vary by about a
tenth from run to run (table by benches/step_study.py with --levers).

============================================================  ==============  =============  ================  =====  ==========  ========  ===========  ==============  =========  ======
lever                                                         eye height (%)  eye width (%)  worst phase (ps)  steps  iterations  rejected  CPU s a bit  iterations (%)  CPU s (%)  bounds
============================================================  ==============  =============  ================  =====  ==========  ========  ===========  ==============  =========  ======
none                                                          0.42            0.00           0.26              3672   14969       46        3.240        +0.0            +0.0       held
abstol=1e-9                                                   0.42            0.00           0.26              3651   14096       40        3.007        -5.8            -7.2       held
vntol=1e-5                                                    0.41            0.00           0.26              3657   14389       42        2.992        -3.9            -7.7       held
reltol=2e-3                                                   0.41            0.00           0.27              3604   13970       9         3.007        -6.7            -7.2       held
abstol=1e-9, vntol=1e-5, reltol=2e-3                          0.42            0.00           0.27              3601   13550       8         3.168        -9.5            -2.2       held
method=gear                                                   2.51            0.77           0.97              3767   14709       95        3.482        -1.7            +7.5       broken
B-source clocks and d8                                        0.55            0.00           0.19              2972   12207       34        2.943        -18.5           -9.2       held
abstol=1e-9, vntol=1e-5, reltol=2e-3, B-source clocks and d8  0.60            0.00           0.20              2925   11504       5         2.756        -23.1           -14.9      held
============================================================  ==============  =============  ================  =====  ==========  ========  ===========  ==============  =========  ======

The three tolerances each cut the iterations by 4 to 7% and together by
9.5%, and moved the eye by 0.01 mV at most. Gear integration took more
steps and moved the eye by 2.5% and the switch phases by almost 1 ps, so it
is not taken. Driving the clocks and d8 from behavioural sources, which
follow the same corners but set no breakpoints, removed nearly all of the
short steps. The switch phases then came 0.19 ps from the 1 ps run, closer
than the 0.26 ps of the pulse sources at the same step. Our first try at
these sources failed with 5 bit errors and is listed in doc/failures.rst.

The lane bench now runs with abstol=1e-9, vntol=1e-5 and reltol=2e-3, with
its clocks and d8 from behavioural sources and with one lead-in word. In the
trial window that took 20% fewer steps and 23% fewer iterations than before.

Lane at tt with the new defaults
--------------------------------

The typical lane then ran once through signoff (signoff sim
signoff/tx16.toml lane --corner tt, commit 66a266e, transistors, 127 PRBS7
bits compared and 169 simulated, the single-one lane beside it). Every row of
the bench was met:

========================  ================  ==========================
figure                    this run          CI run of commit 276b5fd
========================  ================  ==========================
bit errors                0 in 127          0 in 127
eye height (mV)           127.89            127.8
eye width (UI)            0.892             0.892
IBIS-AMI eye against it   0.04 %            0.00 %
single-one errors         0 in 120
leg skew, own codes (ps)  1.091
switch skew (ps)          0.14
bits simulated            169               177
time steps                6,068
Newton iterations         23,906
ngspice CPU (s)           469.9
CPU s a simulated bit     2.776             2.85 to 3.13 over the lanes
========================  ================  ==========================

The lane took 35.9 steps a UI, against 44.8 in the step study's lane at the
same step (7,921 steps for 177 UI), and 3.9 iterations a step. Its CPU
seconds were measured with the single-one lane and other benches running on
the same 8 cores, where the CI figures had nothing else running, so the 2.776
is not a like-for-like comparison. By its steps and iterations the lane is
about a fifth cheaper than before, which still leaves it above the target of
2 CPU s a simulated bit. The decoders and tx_cal hold static codes during
data but carry about a third of the lane's cost in the profile, because
every device is evaluated at every iteration.
