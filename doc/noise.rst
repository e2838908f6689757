Loop noise and jitter
=====================

The model bench (``make model``) estimates the integrated jitter of the 3.0 GHz
output from the noise of the devices, carried through the phase-domain loop
model of ``sahel/model.py``. Each source is simulated on its own block at the
corner, turned into excess time where it enters the loop, and shaped by the
closed loop at the 3.0 GHz lock point. The figures are estimates from
simulated sensitivities and device noise, not a transient noise simulation of
the loop. The ASAP7 model cards carry no noise parameters, so the flicker
noise of every device comes from the BSIM-CMG defaults.

Conventions
-----------

Every source is given as the one-sided power spectral density of excess time
``S_t(f)`` in s^2/Hz. Excess time is the deviation of an edge from its ideal
instant, so it passes through the loop without the factor N. The output's
excess time is

``t_out = H t_ref + (1 - H) t_ring + t_after``

where ``H = G / (1 + G)`` is the closed loop of the model, ``t_ref`` is excess
time at the detector's input, ``t_ring`` is the excess time of the
free-running ring and ``t_after`` is added after the loop. Each source names
the place where it enters (``sahel/noise.py``):

============== ============================================ ====================
Place          Source                                       Shaping of S_t
============== ============================================ ====================
``reference``  Excess time at the detector's input          ``|H|^2``
``oscillator`` Excess time of the free-running ring         ``|1 / (1 + G)|^2``
``output``     Excess time added after the loop             1
============== ============================================ ====================

The sources are taken as uncorrelated with each other. Within the corrector, the
divider and the detector, the noise common to the rising and falling comparisons
is folded coherently (below). The jitter of each source is the root
of its shaped PSD integrated from 100 kHz to 125 MHz, on a logarithmic grid of
400 points a decade, which resolves the closed-loop peaking. The total is the
root of the sum of the squares. The output phase noise of each source is
``L(f) = (2 pi f0)^2 S_t(f) / 2`` with ``f0`` = 3.0 GHz, and the figure of
merit is ``10 log10((sigma_t / 1 s)^2 (P / 1 mW))``.

Lock point
----------

The bench estimates the jitter at the loop that the logic would set up for
3.0 GHz with N = 12. From the bands fitted to the ring table it takes the
band that the band search picks (``blocks.lock_band``), the ``vctrl`` at which
that band's fit gives 3.0 GHz (``blocks.lock_vctrl``), and the gain code of the
two-point calibration (``blocks.calibrated_loop``). ``K_vco`` is the slope of
the fit at that ``vctrl``. The rail ``vreg`` is the regulator's DC output at the
ring's current there. In the ``model`` run at tt of the CI of 9e34d70 this is
band 3, with a ``K_vco`` of 6.22 GHz/V, a pump current of 18.2 uA and a
bandwidth of 17.2 MHz (the results table below). Every figure of this page
comes from that lock point. ``make isf-check CORNER=tt`` on commit 7a05185
finds the same band, at a ``vctrl`` of 0.312 V.

Sources
-------

Detector and pump (``pump``, reference)
   A ``.noise`` analysis of the pump (``circuits/cp.sp``) at the lock point's
   ``vctrl``, held by a source, and the calibrated gain code gives the current
   density ``S_on`` into ``vctrl`` with UP and DN both on and ``S_off`` with both
   off. A unit transresistance on the holding source's current makes the
   current readable by ``.noise``. At lock both halves are on only for the
   detector's reset pulse, twice a reference period. The share ``a`` of time
   with both on comes from a short detector run at the corner, ``ref`` and
   ``fb`` tied to one 250 MHz clock and the real pump as load. A time error
   ``dt`` at the detector gives a mean pump current of ``2 Icp dt / T_ref``,
   which is the model's ``Icp / pi`` per radian of reference phase, so

   ``S_t = (a S_on + (1 - a) S_off) (T_ref / (2 Icp))^2``.

   The noise is averaged over the pulses, which holds for noise that is white
   up to half the reference rate.

Filter resistor (``filter_resistor``, oscillator)
   The thermal noise ``4kTR`` of ``Rz``, with ``R`` scaled by the corner's
   ``res_scale`` and ``T`` the corner's temperature, reaches ``vctrl`` with the
   pump open as ``(C1 / (C1 + C2)) / (1 + s tau_p)``. The ring turns it into
   frequency noise through ``K_vco``, so the free-running ring's excess time is

   ``S_t = (K_vco / f0)^2 S_v / (2 pi f)^2``.

Regulator (``regulator``, oscillator)
   A ``.noise`` analysis of the transistor regulator (``circuits/ldo.sp``) with
   the ring's DC current at the lock point as its load gives the density
   ``S_v`` on ``vreg``. The ring's sensitivity to its rail comes from four short
   runs of the chosen band at the lock point's ``vctrl``, the rail from a source
   at ``vreg`` less and more 5 mV. In the first two the ring's bias tap starts
   at its share of the stepped rail, as ``blocks.ring_band`` seeds it, which
   gives the low-frequency sensitivity ``K_low``. In the other two the tap
   starts at its share of ``vreg``, where its 220 ns filter holds it over the
   3.5 ns run, which gives ``K_high``. The tap is fed from ``vreg`` through
   30 kOhm over 80 kOhm with 10 pF (``circuits/ring.sp``), a pole ``f_tap`` near
   730 kHz, so the sensitivity is taken as

   ``K(f) = K_high + (K_low - K_high) / (1 + j f / f_tap)``

   and ``S_t = (|K(f)| / f0)^2 S_v / (2 pi f)^2``. At tt ``K_low`` is
   3.44 GHz/V and ``K_high`` 0.10 GHz/V (the results table), because the ring's
   own rail reaches its frequency almost only through the floor current's gate.
   The loop passes the ring's noise (``1 - H``) far above ``f_tap``, where
   ``K_high`` holds, so taking ``K_low`` at every frequency would overstate
   this source.

Ring and edges
   The sources that ``sahel/ring_noise.py`` (the ring's devices and its bias
   chain, place oscillator) and ``sahel/edge_noise.py`` (the corrector's
   corrected edges, the detector, the dividers and the output buffers, places
   reference and output) return are added as they come. The bench stops with an
   error when either module is missing, so no estimate leaves them out.

   Source         Common to both kinds                      Own to each kind
   ============== ========================================= ==================================
   ``divider``    The divider buffer, the counter's output  The slave's pass gates into
                  stage and the divide-by-2's clock         ``s1`` and the output inverter
                  inverters, because every ``fb`` edge      to ``fb``
                  starts from a rising ``d57``
   ``detector``   ``q``, ``up_n`` and ``up`` (``dn`` on     The input stages ``d1``, ``d2``
                  the feedback side), which switch the same and ``setb``
                  way on both edges
   ``corrector``  The tail reference (``Rbias``, ``Nbias``  The rest of each ramp, and the
                  and ``Natail``), which feeds both starve  three inverters behind it
                  mirrors
   ============== ========================================= ==================================

   The held ramps write the density of the tail's devices beside the whole
   (``ramp_rise_bias.txt``, ``ramp_fall_bias.txt``), weighted by the same ramp
   window. The input pair and ``vref`` split the tail between the two starve
   mirrors, so they move the two ramps in opposite directions, and each diode
   feeds one ramp. An AC run of the two held ramps at tt with a current into
   the tail's gate (``vbn``) raised both ramp currents, and the same current
   into ``vref`` raised the falling edge's and lowered the rising edge's. A noise of opposite sign on the two kinds passes to the loop
   at most at the level of two independent kinds, so keeping those parts
   independent can only overstate them. The sources remain uncorrelated with
   each other, and their jitters add in root-sum-square.
=======
   The ring's white sources rest on its charge-kick sensitivities and on
   ``white_rate`` and ``white_psd``. ``make isf-check`` (the ring's section)
   injects seeded white currents on ``n0`` and ``vhigh`` at the lock point and
   holds the ring's measured walk within 0.75 to 1.25 of what these functions
   predict. Its run at tt on commit 7a05185 (schematic, band 3, 16 seeds a
   net) read 1.045 on ``n0`` (95% range 0.85 to 1.24) and 0.987 on ``vhigh``
   (0.76 to 1.22). ``vhigh`` carries the bias chain's noise into the estimate.

Edges at both comparisons
   The detector compares both edges of ``ref`` and ``fb``, so the corrector,
   the divider path and the detector reach the loop as two kinds of edge that
   take turns at 500 MHz. Each stage's noise is a continuous excess-time
   density, sampled at the edges that cross it, and ``interleaved_psd``
   (``sahel/edge_noise.py``) folds it in one of two ways.

   A stage that only one kind of edge crosses, or that the two kinds cross in
   opposite directions, is folded with its own kind at 250 MHz. The two kinds
   are then independent, so their mean passes to the loop at half of their
   slow density and their difference mirrors above 125 MHz. Noise that moves
   both kinds of edge the same way is one process sampled at 500 MHz, and it
   is folded once at that rate, so its slow part passes at its whole density.
   A single-pole process of 1 ps rms with its corner at 2 MHz gives 1.01 ps at
   the output through the tt loop of the results table (6.22 GHz/V and
   18.2 uA) when it is common, and 0.71 ps when the same density is split into
   two independent kinds, a ratio of root 2. Wideband noise comes out the same
   either way, because samples 2 ns apart are independent anyway, so only the
   slow part of a common source moves the estimate.

   When a common noise has the gains ``a`` and ``b`` on the two kinds (stages
   with other slopes on the rising and the falling comparison), the common
   part takes the mean gain ``(a + b) / 2`` and each kind keeps
   ``(a - b) / 2`` as its own (``shared``). The parts are taken as below:

   ============== ========================================= ===========================
The independent runs (the pump's two operating points and noise analyses, the
detector run, the regulator's noise, the four ring runs and the runs of the
two modules) go side by side with ``blocks.side_by_side``.

Bench output
------------

The bench prints the figures below after the bandwidth figures, and writes
``phase_noise.txt`` into its run folder: one row a frequency from 10 kHz to
1 GHz, with ``L(f)`` in dBc/Hz for every source and the total.
``doc/phase_noise.py`` draws ``doc/phase_noise_tt.png`` from that table (give
it a run folder, by default the CI's ``model`` run at tt).

========================================== ==================================================
Figure                                     Meaning
========================================== ==================================================
``jitter_ps``                              Integrated jitter, every source, 100 kHz to 125 MHz
``jitter_<source>_ps``                     Integrated jitter of one source
``pn_1mhz_dbc``, ``pn_10mhz_dbc``          Output phase noise, every source
``jitter_fom_db``                          Figure of merit with ``noise_power_mw``
``noise_power_mw``                         Power of the regulator, ring and buffers
``reset_pulse_ps``, ``pump_on_fraction``   Both halves of the pump on, per pulse and as a share
``pump_noise_<f>_pa``                      Pump current density, both halves on (pA/rtHz)
``kreg_ghz_per_v``                         ``K_low``
``kreg_held_tap_ghz_per_v``                ``K_high``
``ring_tap_pole_khz``                      ``f_tap``
``regulator_noise_<f>_nv``                 Regulator output density (nV/rtHz)
========================================== ==================================================

The power ``P`` is VDD times the ring's rail current, the supply current of the
four output buffers with their samplers and the divider buffer, and the
regulator's own current, from the two ring runs with the tap following the
rail and the regulator's noise deck. It leaves out the pump, the detector, the
divider's counters, the duty corrector, the band lines' drivers and the logic.

Results
-------

The runs below are the ``model`` runs of the clean-clone CI of commit 9e34d70
(``signoff run``, schematic with junction areas, ngspice 45), with every source
in the bench. Every figure is an estimate from simulated sensitivities and
device noise, with flicker from the BSIM-CMG defaults, because the ASAP7 cards
carry no noise parameters.

.. table:: Noise estimate at the 3.0 GHz lock point, ``model`` bench, schematic, BSIM-CMG default flicker

   ========================================== =========== =========== ===========
   Figure                                     tt          ss          ff
   ========================================== =========== =========== ===========
   ``K_vco`` (GHz/V) and ``Icp`` (uA)         6.22, 18.2  4.74, 25.1  7.01, 16.6
   Bandwidth at the lock point (MHz)          17.2        20.3        14.1
   Reset pulse (ps)                           36.8        47.5        30.4
   Regulator density, 1 MHz (nV/rtHz)         37.2        40.0        38.3
   ``K_low`` and ``K_high`` (GHz/V)           3.44, 0.10  3.90, 1.40  2.53, -1.20
   Free-running ring at 1 MHz (dBc/Hz)        -82.0       -82.6       -82.1
   Jitter, ``ring_bias`` (ps)                 2.00        1.82        2.00
   Jitter, ``ring_thermal`` (ps)              0.92        1.11        0.79
   Jitter, ``ring_flicker`` (ps)              0.02        0.02        0.02
   Jitter, ``filter_resistor`` (ps)           0.97        0.81        0.99
   Jitter, ``corrector`` (ps)                 0.52        0.51        0.57
   Jitter, ``pump`` (ps)                      0.42        0.44        0.39
   Jitter, ``regulator`` (ps)                 0.31        0.51        0.50
   Jitter, ``divider`` (ps)                   0.23        0.35        0.15
   Jitter, ``detector`` (ps)                  0.09        0.14        0.06
   Jitter, ``buffers`` (ps)                   0.04        0.06        0.03
   Jitter, every source (ps)                  2.53        2.46        2.52
   Phase noise at 1 MHz (dBc/Hz)              -104.3      -104.4      -105.2
   Phase noise at 10 MHz (dBc/Hz)             -103.1      -103.5      -103.0
   ``noise_power_mw``                         1.00        0.85        1.30
   ``jitter_fom_db``                          -231.9      -232.9      -230.8
   Model bench CPU (s)                        655         648         783
   ========================================== =========== =========== ===========

The jitter row (5 ps, stretch 4 ps) is met at every corner with about half of
the limit to spare. The ring's bias chain is the largest source at every
corner. Its current noise enters ``vhigh`` directly and is held down only by
``1 - H``, and the mirror's diode gives the largest share of it (the ring's
section). The filter resistor and the ring's own devices come next, each near
1 ps. The corrector's corrected edges give about 0.5 ps, and with the divider and
the detector the three come to 0.58 to 0.63 ps, inside the 0.7 ps line of the
jitter budget.

``doc/phase_noise_tt.png`` is drawn by ``doc/phase_noise.py`` from the tt run
of this table.

The table was made with both kinds of edge independent. The split of the common
parts was run at tt only, with the edge noise bench on commit 25f869b
(``signoff sim signoff/sahel.toml edge_noise --corner tt``, schematic, 311 s of
CPU, 173 s of it in the edge estimate). Its sources were integrated through the
tt loop of the table (6.22 GHz/V, 18.2 uA) with ``noise.jitter``, once as split
and once with every part independent, from the same run. These are estimates
from the model with simulated sensitivities and device noise:

========================================== ============ ============
Figure at tt                               Independent  Split
========================================== ============ ============
Jitter, ``corrector`` (ps)                 0.515        0.536
Jitter, ``divider`` (ps)                   0.226        0.227
Jitter, ``detector`` (ps)                  0.086        0.086
Jitter, every source (ps)                  2.53         2.53 (2.534)
``edge_corrector_bias_rise_fs``                         71
``edge_corrector_bias_fall_fs``                         384
``edge_corrector_common_fs``                            227
``edge_divider_common_fs``                              661
``edge_detector_common_fs``                             127
========================================== ============ ============

The independent column reproduces the table's tt figures. The tail reference's
slow noise adds 0.02 ps to the corrector. The divider's common stages carry
most of its noise, but it is wideband thermal noise, which folds alike either
way. Were the three sources common through and through, their power would at
most double and the tt total would read 2.59 ps. The 5 ps row (stretch 4 ps)
keeps its margin either way.
