Supply ripple bench (supply)
============================

The supply bench measures how far a sine on VDD moves the four output edges at
3.0 GHz. The regulator, the ring, the four output buffers with their samplers
and the eight divider buffers (one live, seven dummies) run on transistors at the
corner's lock point, which the band search and the sweep of the chosen band in
``sahel/blocks.py`` find as the loop would. The loop itself is not simulated.
The ring's share of the edge shift is taken through the error transfer
1/(1+G) of the calibrated loop model at the ripple's frequency, and the buffers'
own share passes unshaped, because the loop never sees the buffers' delay.

The specification's row is ``supply.jitter_pp_ps``: at most 5 ps peak-to-peak
for a 5 mV, 100 MHz sine on the supply, at tt, ss and ff. You run the bench at
one corner with::

   make supply CORNER=tt

which calls ``signoff sim signoff/sahel.toml supply --corner tt``.

Supply network
--------------

The sine is applied at the board source, and it reaches the IP's VDD pin through
a supply network. The macro has no decoupling of its own on VDD (its only large
capacitor is the regulator's 200 pF on ``vreg``), so the decoupling below is an
assumption of the bench about the floorplan around the macro.

============== ======================== ===========================================
Element        Value                    Stands for
============== ======================== ===========================================
``Lpkg``       0.2 nH                   Package plane and bump
``Rgrid``      0.5 Ohm times res_scale  Chip grid from the bump to the macro
``Cdec``       2 nF times cap_scale     Decoupling placed beside the macro
============== ======================== ===========================================

The network resonates near 250 MHz with a Q of about 0.6, so it neither
amplifies nor strongly filters 100 MHz. At tt, 4.75 mV of the 5 mV reaches the
pin (``ripple_pin_mv``, with ``ripple_pin_ac_mv`` from an AC analysis of the
same network), and every result is referred to 5 mV at the pin.

Method
------

Two transient runs of the same deck start from the regulator's own operating
point at the ring's current, with ``vctrl`` held at the lock point through
1 kOhm. One carries the sine and one does not. Both take the same ``vctrl``
nudge, or the run without the sine is repeated at the other's nudge. The runs
last 24.5 ns at a 2 ps step. The fit starts at 4 ns and spans two whole periods
of 100 MHz.

Each edge of the run with the sine is paired with its edge in the run without it,
and the shift between them is fitted with a quadratic trend and a sine and cosine
at 100 MHz. The run without the sine carries the same start-up tail and the same
numerical drift, so they cancel in the shift. The ring's edges are the rising
crossings of ``n0`` against ``n4``. The phases' edges are the rising crossings of
``clk0`` to ``clk270`` at half the corner's VDD, a fixed level, because the
sampler's switch turns on against a signal that is referred to ground. The pin's
ripple and ``vreg`` are fitted in the same way, and every phasor is divided by
the pin's phasor and multiplied by 5 mV.

For each phase, with the ring's phasor R, the phase's phasor P and the loop's
error transfer E at 100 MHz, the peak-to-peak jitter is 2 |E R + (P - R)|.
``jitter_pp_ps`` is the worst phase. ``jitter_pp_open_ps`` is the same without
the loop (2 |P|).

Small-signal route
------------------

At 1 and 10 MHz a transient of whole periods would take far longer than CI
allows, so those figures come from small-signal quantities that short runs give:

- The regulator's transfer H from the pin to ``vreg`` at 1, 10 and 100 MHz, from
  an AC analysis with the ring as a Norton load (its current and slope resistance
  from the runs below).
- The ring's frequency sensitivity to its rail, from runs at the lock point from
  a rail source 10 mV apart. With the bias tap held at its level (its 220 ns time
  constant holds it over the run) this gives the fast sensitivity, and with the
  tap started at the moved rail's level the settled one. The floor current
  follows the rail through the pole of ``Rbias_top``, ``Rbias_bot`` and ``Cbias``
  (730 kHz at tt), which blends the two.
- The ring's frequency sensitivity to VDD at a fixed rail.
- Each buffer's delay sensitivity to VDD. The settled value comes from two runs
  10 mV apart, and the fast value and the self-bias pole from a 10 mV VDD step,
  fitted as an exponential against the run held at the higher VDD.

Every run lasts 4.0 ns (7.0 ns for the base run, which carries the step, and
the run held at the higher VDD) and is measured from 1.5 to 4.0 ns, so the buffers' slow start-up tail cancels between runs. The
ring's frequency deviation per volt at the pin is its rail sensitivity times H
plus its VDD sensitivity, and its edge shift is that deviation divided by
j 2 pi f times the ring frequency, with the sign of an early edge. The buffers'
shift is the delay sensitivity at f. The result is then taken through the loop
as above.

The route is printed at 100 MHz beside the transient, so you can see how far it
can be trusted. At tt it reads 1.081 ps against 1.031 ps, with the ring at
0.209 against 0.182 ps and the buffers at 0.983 against 0.903 ps open loop. It
reads 7% high at ss (1.350 against 1.267 ps) and 2% low at ff (0.772 against
0.786 ps).

Bands 0 and 7
-------------

The band lines of the ring are driven from ``vreg``, so the ring's sensitivity to
its rail depends on the band. The bench runs the sensitivity runs in band 0 and
band 7 at the middle of the window (0.325 V) as well, and gives their 100 MHz
figures by the small-signal route, with the lock point's error transfer. To keep
the bench within 6 CPU-minutes, these bands have no VDD step and no bias run.
Their buffers' settled sensitivity is measured, and the ratio of the fast to the
settled sensitivity and the self-bias pole are taken from the lock point. In an
earlier run that measured the step in every band (tt), the fast sensitivity
read -0.111 to -0.120 ps/mV in band 0 and -0.128 to -0.144 ps/mV in band 7,
against -0.116 to -0.130 ps/mV at the lock point, with poles of 115 to
128 MHz throughout. The
gain calibration keeps I_cp K_vco / N within 12% of its target in every band,
and the error transfer is near 1 at 100 MHz. Without a bias run, the floor
current's path counts as held. At 100 MHz that path passes about
1/137 of its settled share, 0.02 MHz/mV at the lock point at tt, which is small
against the fast sensitivities of these two bands.

Figures
-------

========================== ===================================================
Figure                     Meaning
========================== ===================================================
``jitter_pp_ps``           Worst phase at 100 MHz through the loop (the row)
``jitter_pp_open_ps``      The same without the loop
``ring_pp_ps``             Ring's share through the loop
``ring_pp_open_ps``        Ring's share open loop
``buffer_pp_ps``           Largest buffer share (phase less ring)
``ripple_pin_mv``          Ripple at the pin for 5 mV at the source (transient)
``vreg_ripple_uv``         Ripple on ``vreg`` per 5 mV at the pin (transient)
``regulator_gain_db``      ``vreg`` over the pin at 100 MHz, transient
``regulator_gain_ac_db``   The same from the AC analysis
``jitter_pp_small_ps``     ``jitter_pp_ps`` by the small-signal route
``jitter_pp_1mhz_ps``      Worst phase at 1 MHz, small-signal route
``jitter_pp_10mhz_ps``     Worst phase at 10 MHz, small-signal route
``jitter_pp_band0_ps``     Band 0 at 0.325 V, 100 MHz, small-signal route
``jitter_pp_band7_ps``     Band 7 at 0.325 V, 100 MHz, small-signal route
``cpu_s``                  CPU time of the bench and every simulation it ran
========================== ===================================================

Results
-------

All figures come from the ``supply`` runs of the clean-clone CI of commit
9e34d70 (``signoff run``, schematic with junction areas, ngspice 45).

=============================== ============ ============ ============
Figure                          tt           ss           ff
=============================== ============ ============ ============
Lock band and ``vctrl``         3, 0.312 V   2, 0.319 V   4, 0.312 V
``ripple_pin_mv``               4.749        4.110        5.190
``regulator_gain_db``           -39.74       -36.66       -40.34
``regulator_gain_ac_db``        -39.83       -36.81       -40.37
Error transfer at 100 MHz       1.033        1.030        1.038
``ring_pp_open_ps``             0.342        0.303        0.332
``ring_pp_ps``                  0.353        0.312        0.345
``buffer_pp_ps``                0.715        0.959        0.484
``jitter_pp_open_ps``           0.967        1.119        0.742
``jitter_pp_ps`` (row, 5 ps)    0.974        1.124        0.750
``jitter_pp_small_ps``          0.978        1.154        0.731
``jitter_pp_1mhz_ps``           1.567        1.109        1.219
``jitter_pp_10mhz_ps``          3.335        1.027        3.109
``jitter_pp_band0_ps``          0.942        1.126        0.727
``jitter_pp_band7_ps``          1.016        1.194        0.755
``cpu_s``                       354          314          372
=============================== ============ ============ ============

The row is met at every corner, with at least 3.8 ps to spare.

At every corner the buffers on VDD dominate at 100 MHz. Their delay falls by
about 0.10 ps for each mV of VDD before their self-bias answers and by about
0.05 ps/mV once it has settled, with a pole near 115 MHz at tt. The ring's share
is 0.30 to 0.35 ps, because the regulator rejects 37 to 40 dB at 100 MHz. The
band lines' path and the ring's own path partly cancel, so the ring's rail
sensitivity depends on the band: at tt the settled sensitivity reads
+3.43 MHz/mV in the lock band (band 3) against +2.42 MHz/mV in band 0 and
-0.78 MHz/mV in band 7.

At 1 and 10 MHz the ring's share open loop is far larger (34.0 and 4.0 ps
peak-to-peak at tt), because the floor current follows the rail there. The loop
takes 1 MHz down by 0.049, but at 10 MHz the error transfer is still 0.92, so
10 MHz is the worst of the three frequencies at tt and ff (3.3 and 3.1 ps).
These figures depend on the band that the lock point falls in. Before the output
buffer's first stage was doubled, the lock point at tt lay in band 4, where the
settled rail sensitivity is lower, and the same route read 1.41 ps at 10 MHz.

Limits of the bench
-------------------

- The detector, the pump, the duty corrector and the dividers also run on VDD.
  Their delay changes enter the loop as reference or feedback phase and reach
  the output through the closed-loop transfer G/(1+G), which is 0.04 at 100 MHz
  but 1.04 at 1 and 10 MHz at tt. They are not in this bench. The live divider
  buffer is in the deck only as a load on ``n0``.
- The 1 and 10 MHz figures rest on linear sensitivities and on one pole for each
  of the ring's bias tap and the buffers' self-bias. No transient checks them at
  those frequencies.
- The supply network, and above all its decoupling, is an assumption. The result
  is referred to 5 mV at the pin, so another network changes only how much of
  the source's ripple arrives there.
