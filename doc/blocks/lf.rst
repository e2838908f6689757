Loop filter (``lf``)
====================

The loop filter is a passive second-order network on ``vctrl``: R of 4.0 kOhm
in series with C1 of 25 pF to ground, and C2 of 1.4 pF directly to ground.
All three scale with ``res_scale`` and ``cap_scale``. A preset holds
``vctrl`` at 25%, 50% or 75% of the 0.22 to 0.43 V window while the loop is
open.

.. table:: Ports

   ============== ========= ====================================================
   Port           Direction Description
   ============== ========= ====================================================
   ``vctrl``      inout     Control voltage, pump output and oscillator input
   ``preset``     input     High holds ``vctrl`` at the selected level
   ``p25``        input     High selects 25% (0.2725 V), wins over ``p75``
   ``p75``        input     High selects 75% (0.3775 V)
   ``vdd``        supply    0.7 V
   ``vss``        supply    Ground
   ============== ========= ====================================================

With ``preset`` high and both selects low, the level is 50% (0.325 V).

Preset
------

A resistor ladder of 8.1 kOhm from VDD gives the three levels. An NMOS at the
foot of the ladder conducts only while ``preset`` is high, so the ladder draws
86 uA during a preset and nothing otherwise. One of three 32-fin NMOS switches
connects the selected tap straight to the C1 node, so the large capacitor is
charged without going through R. Gates decode ``preset``, ``p25`` and ``p75``
into the three switch drives.

When ``preset`` is low, the ladder floats up to VDD and every switch has its
gate at ground and its source at ``vctrl`` or above. The gate-source voltage
is then at most -0.2 V, which keeps the leakage into the filter near 0.1 nA.
Because the ladder is a divider of VDD, the levels follow VDD. At 0.665 V the
50% level is 0.309 V.

The foot switch has 64 fins so that its resistance (about 80 Ohm) changes the
taps by only a few millivolts over the corners. ``Rbot`` is reduced by 80 Ohm
to make up for it.

Loop figures
------------

The ``model`` bench (``make model``, that is ``signoff sim signoff/sahel.toml
model --corner CORNER``, schematic with junction areas) fits the ring's bands
and the pump's gain codes at the corner and runs the phase-domain model at 25,
50 and 75% of the window in every band, after the gain calibration.

.. table:: ``model`` results, schematic with junction areas

   ============================ ======== ======== ======== =============
   Figure                       tt       ss       ff       Limit
   ============================ ======== ======== ======== =============
   ``bw_min_mhz``               16.05    18.60    12.71    at least 10
   ``bw_max_mhz``               19.89    21.76    16.05    at most 25
   ``peaking_db``               1.09     1.25     1.68     at most 2
   ``gain_calibration_misses``  0        0        0
   ``cpu_s``                    213      192      261
   ============================ ======== ======== ======== =============

Results
-------

All figures come from schematic simulation of ``tb_lf`` (run with
``signoff sim signoff/wip_cplf.toml tb_lf --corner CORNER``). The preset starts
from ``vctrl`` = 0 with a stand-in for the oscillator's tuning input on
``vctrl`` (a 160-fin LVT gate). The settling time is counted from the rising
edge of ``preset`` until ``vctrl`` stays within 1 mV of its final value. The
leakage is the larger of the two readings with ``vctrl`` forced to 0.20 V and
0.45 V and ``preset`` low. The impedance is taken at ``vctrl`` by AC analysis.

.. table:: ``tb_lf`` results, schematic

   ======================== ======== ======== ======== ==========================
   Figure                   tt       ss       ff       Note
   ======================== ======== ======== ======== ==========================
   ``preset_p50_v``         0.3249   0.3092   0.3411   target 0.325 at 0.7 V
   ``preset_p25_v``         0.2724   0.2594   0.2859   target 0.2725 at 0.7 V
   ``preset_p75_v``         0.3775   0.3590   0.3962   target 0.3775 at 0.7 V
   ``preset_settle_ns``     423      633      263      limit 1000
   ``leak_na``              0.12     0.10     0.16     limit 1
   ``z_11mhz_ohm``          3346     3900     2752     ideal network 3347, 3902, 2753
   ======================== ======== ======== ======== ==========================

The bench takes about 100 s of CPU at tt. The 10 MOhm bias resistor on the
AC node lowers the impedance reading by 0.03%.

With FF transistors at 0.665 V and 105 C and low passives, the crossing with
the most leakage, ``leak_na`` is 0.22 and ``preset_settle_ns`` is 277. The
slow and cold crossing (SS, 0.665 V, -20 C) did not run, as described below.

Open problems
-------------

* The preset levels follow VDD by plus or minus 5%, which moves the gain
  calibration's two points by the same share. A supply-independent level has
  not been built.
* The two window comparators on ``vctrl`` (0.22 and 0.43 V) are not in this
  block. They have no ports here.
* At SS, 0.665 V and -20 C the operating point of the whole ``tb_lf`` deck
  fails with NaN node voltages, whatever the ngspice options tried. Each
  instance of the deck converges on its own, so the failure depends on the
  size of the deck rather than on one node. The case is listed here and has
  no figure.
* The transient stops at the ``preset`` edge when the maximum step is 20 ps
  or more. Decks that hold the filter should keep the step at 5 ps or less
  around that edge.

Design failures
---------------

Taps high by 7 mV
   The first ladder gave 0.3320 V for the 50% tap at tt. The 32-fin foot
   switch dropped 14 mV. The switch was widened to 64 fins and ``Rbot``
   reduced by 80 Ohm. Shown by a scratch operating point at tt.

Transient stopped at the preset edge
   With a maximum step of 20 ps or more, ngspice stopped with "timestep too
   small" at ``vctrl`` right after ``preset`` rose. The bench uses a 5 ps
   maximum step.

Operating point at -20 C
   ``tb_lf`` at ff failed its DC sweep with NaN node voltages in the off
   decode gates. The bench sets ``gmin=1e-11`` and a relaxed ``vntol``, which
   fixed ff. A relaxed ``abstol`` also worked but was dropped, because it
   let the leakage reading move by 0.1 nA. The same failure at SS and
   -20 C was not fixed by any option set, by a narrower foot switch or by
   stiffer bias resistors on the floating test nodes. Shown by
   ``tb_lf --corner ss --at temp=-20``.
