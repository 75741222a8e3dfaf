Link model
==========

The link model (``txmodel/model.py``) is how we choose the FFE codes and
estimate the far-end eye without running transistors. It takes the driver
figures that the driver bench measures at one corner, builds the pulse
response of driver, pads and channel, and then treats every waveform as a sum
of shifted and weighted copies of that pulse. The model bench runs it at every
corner, and the lane bench takes its LMS codes from it.

Source and edge
---------------

The driver is a Thevenin source. Its open-circuit differential level is the
loaded swing scaled back through the load, (v_high - v_low)(100 + R) / 100,
where R = z_high + z_low is the differential source resistance. The edge is a
Gaussian step. Its sigma is solved from ``rise_ps``, the 20 to 80% time at the
pad of the driver bench, after taking out the bench's own pad pole
((z_high + z_low) || 100 ohm with 75 fF), because the model puts the pads back
in itself.

Chain to the far end
--------------------

In differential terms the chain is the source resistance, 75 fF of pad
(150 fF on each line), the channel's ABCD matrix, another 75 fF and the
100 ohm load. The gain is computed up to the frequency where the edge's
spectrum has fallen below 1e-12 of its DC value, and an inverse FFT gives the
far-end response to a one-UI pulse. We keep 40 UI of it on a 0.5 ps grid,
starting 5 UI before the peak.

The channel comes from ``txmodel/channel.py``. Its skin resistance
sqrt(Rdc^2 + Rskin^2 f / 1 GHz) is fitted with five R-L rungs and its constant
loss tangent with four Debye poles. The tests hold the fitted skin resistance
within 2% of that target from 10 MHz to 40 GHz and the fitted loss tangent
within 4% of the section's value from 100 MHz to 40 GHz.

FFE taps
--------

Tap weights are ratios of conductances, taken from the legs that the driver
bench measured, so they move with the corner. A pre leg whose code bit is set
is driven by the inverted pre-cursor, a post leg likewise by the inverted
post-cursor, and every other leg follows main:

.. list-table::
   :header-rows: 1

   * - tap
     - weight
     - codes
   * - pre
     - -(selected pre legs) / g_total
     - 0 to 6 over legs of 1, 2 and 4 units (the logic applies 7 as 6)
   * - post
     - -(selected post legs) / g_total
     - 0 to 47 over legs of 1, 2, 4, 8, 16 and 16 units
   * - main
     - 1 + w_pre + w_post
     - none

g_total is the whole side's conductance, trim legs included, so the pre tap's
bound is the weight of code 6 as a fraction of all of it.

Cursor delays
-------------

The three cursor groups do not switch at the same instant. The driver bench
measures the switching time of each group's switch gates relative to main and
hands it over as ``cursor_delay_ps`` (positive is later). The model places
each tap's contribution at its own delay, so with a post group 7 ps late the
post tap's copy of the pulse simply starts 7 ps later than main's. The LMS and
the exhaustive search both see these delays, so the codes are chosen for the
driver as it switches.

The model bench takes the delays from a leg-skew run at codes (4, 28). The
lane bench needs them at the codes that it applies, and it runs the leg skew
there anyway, so LMS first runs with the three groups together, the leg-skew
run at its codes gives the delays, and LMS runs again until its codes hold.
At tt, ss_105 and ff_m40 the codes held after one run, which saves the
lane's preparation one leg-skew run (about 43 CPU s at tt).

Mux windows and phase skew
--------------------------

Each cursor mux shows lane j in window j, which is CK4G[j] AND CK4G[j-1].
With a phase error e[k] on CK4G[k], window j opens on CK4G[j] rising at
j UI + e[j] and closes on CK4G[j-1] falling at (j + 1) UI + e[j-1], since
every phase is high for 2 UI. Two neighbouring windows therefore need not
meet:

* Where no window is open (a gap), both polarities' mux outputs are low and
  the differential drive is 0.
* Where two windows overlap, each polarity is the OR of two lanes, so the
  differential drive is the mean of the two symbols (0 when they differ).

For example, with CK4G[1] 3 ps late, window 1 opens 3 ps after window 0 has
closed, and window 2 closes 3 ps after window 3 has opened. On a pulse with
a sharp peak each of these costs about 3/62.5 of the level at the top and at
the bottom of the eye. The pre, main and post muxes share the clocks, so the
FFE taps see the same windows. The skew cost (``skew_eye_loss_mv``) is the
eye height lost at the worst of the 16 corners of +-3 ps on the four phases,
at the LMS codes.

LMS
---

LMS trains on PRBS7 symbols a_k of +-1. The equalised sample of UI k is

    y_k = w_pre r_pre,k + w_main r_main,k + w_post r_post,k

where r_pre,k is the far-end sample of the pre tap's own symbol stream (symbol
k + 1 in UI k) through the pulse at the pre group's delay, and likewise for
main and post. The cost is the mean-square error E[(g y_k - a_k)^2], where g
is a receiver gain that adapts alongside the taps. Because of g the cost is
the ratio of residual ISI to the cursor, and a smaller swing earns nothing.
With w_main = 1 + w_pre + w_post the updates are

    e_k = g y_k - a_k
    w_pre  <- w_pre  - mu e_k g (r_pre,k  + r_main,k)
    w_post <- w_post - mu e_k g (r_post,k + r_main,k)
    g      <- g - mu e_k y_k g^2

so the gradient goes through the channel and every cursor of the pulse counts,
not only the first pre- and post-cursor. w_pre is held between 0 and the
weight of pre code 6, and w_post between 0 and the weight of post code 47.

The least error depends on where the far end samples. We run one LMS at each
phase from -15 to +15 ps around the unequalised pulse's peak, 1 ps apart, all
on the same 20,000 symbols with mu = 2e-3, and keep the run whose error over
its last quarter is least. Its weights averaged over that quarter go to the
nearest codes. The training plot (``doc/img/training.png``) shows the weights
of the kept run, and its title names the bench, corner, commit and driver data
that made it. It is drawn by ``make training-plot DRIVER=path/to/driver.json``,
where the driver file is the one the model bench leaves in its run folder.

Exhaustive search
-----------------

Beside LMS the model bench tries every allowed pair (pre 0 to 6, post 0 to 47,
336 pairs) and reports the pair with the highest model eye as
``best_pre_code``, ``best_post_code`` and ``best_eye_height_mv``. The two can
differ, and that is expected. LMS minimises the mean-square ISI at one
sampling phase, while the eye height is the worst case of the ISI, summed
with its signs, at the best phase of the eye. A pre tap that removes a small
pre-cursor lowers the mean-square error but also takes drive from the cursor,
and the eye may gain more by sampling a little earlier, where the pre-cursor
is smaller anyway. The codes are also rounded to whole units after LMS, and
the eye includes the edges between the sampling instants. When the search
finds a much higher eye than LMS, that is worth a look before the codes go to
the lane.

Eye and error-rate estimate
---------------------------

``model_eye`` measures the inner eye of four PRBS7 periods (508 bits) in
steady state, after one period of lead-in, so every bit passes through every
quarter-rate slot. The error-rate width (``eye_width_1e12_ui``) comes from a
bathtub over one PRBS7 period, which assumes the following at the far-end
pad:

.. list-table::
   :header-rows: 1

   * - impairment
     - assumed
   * - voltage noise
     - Gaussian, 1 mV rms
   * - random jitter
     - Gaussian, 0.3 ps rms
   * - deterministic jitter
     - none beyond the pattern's own ISI

The rate at a phase is the mean over the bits of the chance that noise and
jitter push the sample across zero. With no ISI and no jitter a bit whose
sample is h from zero fails with 0.5 erfc(h / (sigma sqrt 2)). The width is
the span of phases where that estimate stays at or below 1e-12. It is an
estimate from the model and these assumptions, not a measured rate.

.. image:: img/bathtub_ss_105.png

The bathtub above is the model at ss_105, drawn by ``make bathtub-plot`` from
the driver dict of ``signoff sim signoff/tx16.toml model --corner ss_105``
(the cells of commit c2d8b48). LMS chose pre 2 and post 39, and the estimate
stays below 1e-12 over 0.805 UI, the same figure that the model bench printed
as ``eye_width_1e12_ui`` in that run. Any other model bench run can be drawn
the same way with ``DRIVER=`` pointing at its ``driver.json``.

What the model leaves out
-------------------------

* The driver is linear. Its levels and impedance are taken at the loaded
  levels, so compression near the rails and the difference between pull-up
  and pull-down impedance during an edge are not modelled.
* All three cursor groups share one edge shape. Only their delays differ.
* The common mode, the supply and its noise, and crosstalk are not modelled.
* Clock phase errors are static corners. Jitter on CK4G, duty-cycle error on
  the clocks and mismatch of the mux windows are not modelled beyond them.
* The level trim and the static differential offset are left out.
* The pulse is cut 35 UI after its peak. The slow skin-effect tail beyond that
  is lost, which is why the pulse's cursors add up to several percent less
  than its DC level.
