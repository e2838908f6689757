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

The sources are taken as uncorrelated. The jitter of each source is the root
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
ring's current there. At tt this is band 4 at 0.344 V, gain code 2, 21.4 uA
and 5.78 GHz/V, which gives a bandwidth of 18.7 MHz with 1.0 dB of peaking.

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
   2.76 GHz/V and ``K_high`` is -0.08 GHz/V, because the ring's own rail reaches
   its frequency almost only through the floor current's gate. ``K_low`` at
   every frequency would give 0.86 ps for this source at tt in place of
   0.23 ps.

Ring and edges
   The sources that ``sahel/ring_noise.py`` (the ring's devices and its bias
   chain, place oscillator) and ``sahel/edge_noise.py`` (the corrector's
   corrected edges, the detector, the dividers and the output buffers, places
   reference and output) return are added as they come. The bench stops with an
   error when either module is missing, so no estimate leaves them out.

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

The runs below are ``signoff sim`` of ``model`` at each corner (schematic with
junction areas, ngspice 45, one job). They were made before the ring's and the
edges' sources were in the bench, with both modules returning no source, so
``jitter_ps``                              in them covers the pump, the filter resistor and the regulator
only and is not the jitter of the part.

.. table:: Noise estimate at the 3.0 GHz lock point, ``signoff sim`` of ``model``, schematic, BSIM-CMG default flicker

   ========================================== =========== =========== ===========
   Figure                                     tt          ss          ff
   ========================================== =========== =========== ===========
   Band and ``vctrl`` at lock                 4, 0.344 V  2, 0.310 V  5, 0.342 V
   Gain code and ``Icp`` (uA)                 2, 21.4     3, 25.1     1, 20.2
   ``K_vco`` (GHz/V)                          5.78        4.76        6.59
   Bandwidth (MHz) and peaking (dB)           18.7, 1.00  20.4, 1.11  16.1, 1.43
   Reset pulse (ps)                           36.8        47.5        30.4
   Pump density, both on, 100 kHz (pA/rtHz)   9.60        11.44       8.50
   Pump density, both on, 1 MHz (pA/rtHz)     6.74        7.29        6.61
   Regulator density, 1 MHz (nV/rtHz)         37.2        40.0        38.3
   Regulator density, 10 MHz (nV/rtHz)        12.2        12.9        12.7
   ``K_low`` (GHz/V)                          2.76        3.92        1.77
   ``K_high`` (GHz/V)                         -0.08       1.32        -1.44
   ``f_tap`` (kHz)                            729         507         1140
   Jitter, ``pump`` (ps)                      0.40        0.44        0.37
   Jitter, ``filter_resistor`` (ps)           0.86        0.81        0.87
   Jitter, ``regulator`` (ps)                 0.23        0.49        0.47
   Jitter, these three (ps)                   0.97        1.04        1.05
   Phase noise at 1 MHz (dBc/Hz)              -111.6      -109.1      -113.1
   Phase noise at 10 MHz (dBc/Hz)             -111.0      -110.5      -110.3
   ``noise_power_mw``                         1.00        0.82        1.27
   ``jitter_fom_db``                          -240.2      -240.5      -238.5
   Model bench CPU (s)                        221         214         263
   ========================================== =========== =========== ===========

The ``K_vco``, ``Icp``, bandwidth and peaking of the lock point at tt and ss,
and the peaking at ff, were computed afterwards with the bench's own functions
from the ring table and pump currents that the runs printed.

The filter resistor is the largest of the three at every corner. Its share
lies near the loop's bandwidth, where ``1 - H`` no longer holds the ring's
frequency noise down. The regulator's share follows the rail sensitivity
above the tap's pole, which is near zero at tt and about 1.4 GHz/V at ss and
ff (of opposite signs). ``doc/phase_noise_tt.png`` is drawn from the tt run of
this table and shows these three sources only.

The noise runs took 38 s (tt), 35 s (ss) and 42 s (ff) of ngspice time in
these runs, most of it the detector run (12 s) and the four ring runs (6 s
each). The model bench took 221 CPU seconds at tt against 178 s before the
noise part was added.
