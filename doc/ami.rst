IBIS-AMI model
==============

The IBIS-AMI model of the transmitter is three files for each corner: an IBIS
file of the driver (``tx16_<corner>.ibs``), the AMI parameter file
``ami/tx16_ffe.ami`` and the shared library built from ``ami/tx16_ffe.cpp``.
The IBIS part is the analog driver with its FFE legs all following main, and
the AMI part applies the FFE as three baud-spaced taps. The driver bench and
the lane bench each write the set into their own run folder from their own
transistor runs, and the lane bench then runs the model on the lane's channel
and bits through pyibis-ami 10.1.0 and compares its eye with the transistor
lane's.

The IBIS file
-------------

``txmodel/ibis.py`` writes an IBIS 5.1 file with one ``[Component]`` whose
pins txp and txn use one ``[Model]`` of type Output, paired by ``[Diff Pin]``.
The file holds a single corner, so every typ column holds the corner's own
figure and the min and max columns are NA.

============================ ======================================================
keyword                      contents
============================ ======================================================
``[Voltage Range]``          the corner's vdd (0.665 V at the slow corners)
``[Temperature Range]``      the header's ``.temp``
``C_comp``                   150 fF, the pad alone
``[Pulldown]``, ``[Pullup]`` side p's branch curves at the zq codes, combined by KCL
``[Ramp]``                   20 to 80% of the V-t tables, into the same fixture
``[Rising Waveform]``        txp at the first one of the driver's data run
``[Falling Waveform]``       txn at the same data change
``[Algorithmic Model]``      ``Executable Linux_gcc_64 tx16_ffe.so tx16_ffe.ami``
============================ ======================================================

The I-V tables come from the branch sweep (``txmodel/driver.py``), so they
cover 0 V to vdd, the range the sweep holds. IBIS counts current into the
pin, so a side's current into the pad changes sign, and a pull-up row's
voltage is vdd less the pin's. Each table holds its whole side in that state,
including the leakage of the legs that are off, which is why the file has no
clamp tables. We take every second point of the 141-point grid, which keeps a
table within IBIS 5.1's 100 rows.

The V-t tables are 6 UI of the pads on a 1 ps grid, from 1 UI before the first
one's differential crossing. The data run loads the pads with 100 ohm between
them and 150 fF on each, so the fixture is ``R_fixture`` = 50 ohm from each pad
to ``V_fixture``, the common mode of the loaded levels, and the 150 fF is the
model's ``C_comp``. txp rises and txn falls at the same edge, so the two tables
share one time axis. The falling table is txn's edge rather than txp's later
one because the lane's data run stops 3 UI after the zeros are sent, too early
for txp to settle.

The two benches write the file at different codes. The driver bench uses its
own sweep codes, which its data run uses, and the lane bench uses tx_ctrl's
codes from its bring-up, which the rise run of its driver characterisation
uses. ``driver.characterise`` keeps that run's pad waveforms in its result
(``edge``), so the lane runs nothing more for the IBIS file.

The AMI model
-------------

``tx16_ffe`` has the reserved parameters ``Init_Returns_Impulse`` and
``GetWave_Exists``, both True, and three Model_Specific taps as fractions of
the driver's conductance.

============ ======== ==============================================
parameter    range    meaning
============ ======== ==============================================
``tap_pre``  -0.5, 0  pre-cursor weight
``tap_main`` 0, 1     main cursor weight, 1 + ``tap_pre`` + ``tap_post``
``tap_post`` -0.5, 0  post-cursor weight
============ ======== ==============================================

The filter is causal, so its output is a UI late: output sample n is
``tap_pre`` x[n] + ``tap_main`` x[n - N] + ``tap_post`` x[n - 2N] for N samples
a UI. ``AMI_Init`` applies it to every row of the impulse matrix and returns
the result. ``AMI_GetWave`` applies it to the stimulus and keeps the last 2 UI
of input between calls, so a waveform cut into blocks gives the same output as
in one piece. ``AMI_Init`` refuses a bit time that is not a whole number of
sample intervals and a parameter string without all three taps, and says why
in its message. ``make ami`` builds ``build/ami/tx16_ffe.so`` from source with
``g++ -O2 -fPIC -shared``, and ``make check``, ``make test``, ``make signoff``
and ``make lane`` depend on it. The IBIS writer copies the library and the
parameter file next to the .ibs.

The chain
---------

``txmodel/ami.py`` runs the model as an IBIS-AMI simulator would, with the
lane's channel and bits.

1. pyibis-ami's IBIS parser reads the .ibs. The loaded levels into 100 ohm and
   the impedances at those levels come from its ``[Pullup]`` and
   ``[Pulldown]`` tables, with txp high and txn low. pyibis-ami 10.1.0 skips
   ``[Rising Waveform]`` and ``[Falling Waveform]``, so our own reader takes
   their fixture and typ column, with pyibis-ami's number syntax.
2. The source edge is the differential V-t step, txp less txn, scaled to go
   from 0 to 1. In the fixture there is one pole between the Thevenin source
   and the pads, tau = (Rs || 100 ohm) x 75 fF with Rs = z_high + z_low, and we
   take it out with a factor 1 + j w tau.
3. The analog channel is the source resistance, C_comp on each near pad, the
   channel of ``txmodel.channel`` (the one the lane's ladder is written from),
   150 fF on each far pad and 100 ohm, in differential ABCD terms. It is
   evaluated up to the Nyquist frequency of the V-t tables' time step (500
   GHz for their 1 ps), above which the tables carry nothing, and the chain
   refuses an edge that still passes more than 1e-6 of its DC value through
   the link anywhere in the top fifth of that band. Its impulse response is
   128 UI long on a 0.5 ps grid, scaled so that a stimulus step of 1 V (-0.5
   to +0.5) swings the source between minus and plus its open-circuit level.
4. pyibis-ami's ``AMIModel`` loads the library, and ``AMI_Init`` gets the
   impulse response with the taps of the lane's LMS codes
   (``model.tap_weights``).
5. ``AMI_GetWave`` runs in blocks of 32 bits on the lane's PRBS7 bits (+-0.5 V)
   with 40 UI of idle zeros before and after, and its output convolved with
   the impulse response is the far-end waveform.
6. The eye is ``measure.eye`` over the lane's 127 compared bits, its fold
   centred as the lane centres its own. The first compared bit is placed by
   the peak of the pulse that ``AMI_Init`` returned.

The same stimulus through ``AMI_Init``'s impulse response gives
``ami_init_eye_height_mv``, which agrees with the GetWave eye to within 0.1%.
On a test buffer whose V-t tables are the link model's own Gaussian edge, the
chain's pulse equals ``model.pulse_response`` to 0.1% of its peak.

The lane bench prints ``ami_eye_height_mv``, ``ami_eye_error_pct`` (``|AMI - lane| / lane x 100``) and ``ami_cpu_s`` after the model eye, at every corner where the
FFE is on. The driver bench prints ``ibis_z_high_ohm`` and ``ibis_z_low_ohm``,
the impedances of its file read back through pyibis-ami, ``ibis_z_error_pct``
against its own KCL impedances at the same codes, and ``ibis_vt_level_error_mv``,
the largest distance of a V-t table's first or last point from the level that
the I-V tables give.

Results
-------

The lane figures below come from the lane bench in the CI run on a clean
clone of commit 276b5fd (README). The lane eye is the transistor lane's, the
model eye the link model's estimate, and the AMI eye the chain's, which is a
model figure too.

====================================== ========= ========= ========= ========= =========
figure                                 tt        ss_m40    ss_105    ff_m40    ff_105
====================================== ========= ========= ========= ========= =========
zq codes pu / pd                       57 / 61   87 / 90   106 / 100 19 / 26   27 / 32
FFE codes pre / post                   2 / 32    2 / 37    2 / 40    1 / 25    1 / 27
transistor lane eye height (mV)        127.84    123.05    122.39    138.17    136.29
link model eye height (mV)             133.77    130.40    130.33    145.30    143.17
AMI eye height (mV)                    127.84    124.07    123.71    137.86    136.49
AMI eye against the lane (%)           0.00      0.83      1.08      0.22      0.15
CPU s of the AMI hook                  0.1       0.2       0.1       0.2       0.1
====================================== ========= ========= ========= ========= =========

At tt the AMI eye and the lane's agree to the 0.01 mV printed; the two come
from independent runs (the chain from the .ibs and the taps alone).

The AMI eye lies closer to the transistors than the link model's, which folds
four periods of PRBS7 with the groups' switching delays where the chain folds
the lane's own 127 bits. We have not split the 6 mV between the two any
further.

The driver benches of the same CI run read their own files back as follows
at the slow corners. The hook writes and reads the file in about 0.14 CPU s.

====================================== =========== ===========
figure                                 ss_m40      ss_105
====================================== =========== ===========
zq codes pu / pd, driver's own sweep   84 / 88     103 / 98
``ibis_z_high_ohm``                    50.0669     49.9704
``ibis_z_low_ohm``                     49.9042     49.9910
``ibis_z_error_pct``                   0.0017      0.00025
``ibis_vt_level_error_mv``             0.0063      0.0134
====================================== =========== ===========

What the chain leaves out
-------------------------

The lane's near pads are 150 fF times cfactor (1.15 at the slow corners), where
the IBIS file, like the link model, has 150 fF. The AMI taps are ideal weights
a UI apart, so the pre and post groups' own switching delays, which the link
model takes from a leg-skew run, are not in it. The V-t tables are of the
FFE-off driver, so an FFE leg's own edge is taken to be that of main. The I-V
tables stop at the rails, and the file has no package.
