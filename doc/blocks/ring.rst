Ring oscillator (ring)
======================

The ring is a four-stage pseudo-differential oscillator that runs from its own
rail ``vhigh``, and ``vhigh`` is fed by a current rather than held at a
voltage. Its eight nodes ``n0`` to ``n7`` are spaced 45 degrees apart, and
``n4`` is the complement of ``n0`` (``n5`` of ``n1``, and so on). The output
buffers take ``n0``, ``n2``, ``n4`` and ``n6``. The frequency is set coarsely
by a 3-bit bank of switched MOS capacitors and finely by ``vctrl``, which sets
the current into ``vhigh``.

Each node is driven by a main inverter from the node three places ahead
(``n(k+3)`` drives ``n(k)``) and by a keeper inverter from its complement
``n(k+4)``. The keepers hold each pair in antiphase. Every PMOS device of the
main inverters and keepers has its source on ``vhigh``, and every NMOS source is
on ground. Both edges of every node are therefore fed by the one control
current, and no path around it remains. Every node carries the same devices,
so the eight stage delays are equal by construction.

Current-fed rail
----------------

The control current flows from ``vreg`` through the diode-connected
``Nmirror`` (512 fins) into node ``d1``, and ``Nheader`` (2048 fins) mirrors four
times that current into ``vhigh``. ``Cvhigh`` (2 pF) holds ``vhigh`` over a
cycle. The ring settles ``vhigh`` at the level where its inverters draw the
header current at the frequency they run at, which is 0.32 to 0.39 V over
the window at tt (``tb_ring``). The current taken from ``vreg`` is five times the control
current plus the 5 uA of the bias divider.

The header stays saturated only while ``vreg`` - ``vhigh`` is larger than its
own saturation voltage. The main inverters are ``slvt`` devices (96 PMOS
fins), so ``vhigh`` stays near 0.41 V even at ss with ``vctrl`` at 0.44 V, and
the wide header and mirror run in weak inversion, where the header's
saturation voltage (BSIM-CMG ``vdssat``) is about 122 mV at ss. The margin
that is left at the top of the window is given in "Header headroom" below.

Control current
---------------

The control current is the sum of two branches that meet at ``d1``:

* The V-I branch, ``Nvi`` (16 fins) with its gate on ``vctrl`` and ``Rvi``
  (1.0 kOhm) in its source. The resistor sets the slope and keeps it nearly
  constant over the window.
* The floor branch, ``Nfix`` (22 fins) with ``Rfix`` (2 kOhm) in its source
  and its gate at 0.40 V. ``Rbias_top`` and ``Rbias_bot`` (30 and 80 kOhm)
  divide ``vreg`` to make that bias, and ``Cbias`` (10 pF) filters it with a
  pole near 730 kHz.

At the middle of the window the floor branch carries about 56% of the
current. It limits the tuning of each band over the window, and the gain stays
nearly flat from 25 to 75% of the window (``gain_ratio_min`` in Results).

Both branches run at low overdrive. At a fixed gate voltage their current then
rises with temperature, because the fall of the threshold outweighs the fall
of the mobility. At a fixed current the ring slows when hot. The two effects
cancel, so at the middle of the window the 3.0 GHz band moves by 0.2 to 0.3%
at tt, 0.8 to 0.9% at ff and 1.6 to 1.7% at ss from one end of the temperature
range to the other (``drift_temp_pct`` of the ``osc`` bench). The slope does
not cancel in the same way, and the gain at 105 C is lower than at -20 C (see
Results).

The floor bias is a fraction of ``vreg``, so the floor current follows
``vreg``. The frequency moved with ``vreg`` by about 0.7
times as much as with ``vctrl`` in one-off runs of the previous bank, and the
regulator's noise and ripple below the ``Cbias`` pole reach the ring much as a
``vctrl`` disturbance would.

Gain and the pump
-----------------

The band code changes only capacitance. The same current feeds every band, and
the frequency follows that current divided by the node capacitance, so the
relative gain (the gain over the frequency) is nearly the same in every band
at a given ``vctrl``. At a given output frequency, the ring's gain therefore
depends on where the lock point sits in the window, and not on which band
holds it. For this reason the pump current no longer scales with the band
code. The pump's gain calibration at each start covers what remains.

The relative gain at the middle of the window is 2.24 per volt in band 0 and
2.44 per volt in band 7 at tt, -20 C and 0.735 V, and 1.40 and 1.50 per volt
at 105 C and 0.665 V (``osc`` bench). The previous bank gave 1.41 and 1.67 per
volt at tt and 25 C (``tb_ring``), so the calibration now picks lower gain
codes. The ``model`` bench found every band and lock point inside the
calibration's tolerance at tt, ss and ff (``doc/blocks/lf.rst``).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vctrl``
     - input
     - Control voltage from the loop filter, window 0.22 to 0.43 V. Frequency
       rises with ``vctrl``. It drives the gate of one 16-fin device.
   * - ``band0``, ``band1``, ``band2``
     - input
     - Band code at VDD level, ``band0`` is the LSB. A bit at VDD switches its
       capacitors in, so code 0 is the fastest band and code 7 the slowest.
   * - ``rst``
     - input
     - Start-up reset at VDD level, active high. It must be held high while
       ``vreg`` comes up.
   * - ``n0`` to ``n7``
     - output
     - Ring nodes in phase order, 45 degrees apart, swinging from 0 V to
       ``vhigh`` (0.33 to 0.38 V).
   * - ``vreg``
     - supply
     - Regulated supply, 0.55 V from the ``ldo``. It feeds the mirror, the
       bias divider, the band-bit inverters and the capacitor line drivers.
   * - ``vss``
     - supply
     - Ground.

Band capacitors
---------------

Each node carries, for bit *b*, an NMOS capacitor of 9 x 2^b fins and a PMOS
capacitor of 6 x 2^b fins, both ``lvt`` at 300 nm. Their gates are on the
node. Their sources and drains are not switched one by one. They sit on two
lines a bit, ``capn<b>`` for the NMOS devices and ``capp<b>`` for the PMOS
devices, which small inverters on ``vreg`` drive:

* With the bit at VDD, ``capn<b>`` is at ``vss`` and ``capp<b>`` at ``vreg``.
  Each capacitor is then biased toward inversion over part of the swing and
  loads the node with its gate capacitance.
* With the bit low, ``capn<b>`` is at ``vreg`` and ``capp<b>`` at ``vss``. Both
  devices are then off over the whole swing, because the NMOS gate stays below
  its source and the PMOS gate above its source, and little more than their
  overlap capacitance loads the node.

No node of the bank floats. The source and drain junctions of every capacitor
sit on a driven line, not between the gate and ground, so an off bit adds
only the overlap capacitance to the node. The eight nodes drive each line in
four antiphase pairs, so the line current nearly cancels. With 2 instead of 32
fins per LSB in the line drivers, band 7 moved by 0.1% (design run at tt).

The capacitors are transistor gates, not ideal capacitors, so the band ratio
tracks the process corner together with the fixed node capacitance (see
Design notes). The NMOS capacitor loads the upper part of the swing and the
PMOS capacitor the lower part, and their ratio moves the phases' duty (see
Sizing). A 300 nm channel gives each fin about four times the gate
capacitance of a 75 nm one for the same overlap, which keeps the off state
small against the on state.

Start-up
--------

Four inverting pseudo-differential stages with one crossed connection have a
stable DC state in which both nodes of every pair are equal (``n0`` = ``n4``
low, ``n1`` = ``n5`` high, and so on). The keepers are too weak to leave it.
While ``rst`` is high, a 32-fin NMOS on each of ``n4`` to ``n7`` pulls the node
low. The rail stays fed in reset, and the header limits the current of the
main PMOS devices that the pull-downs work against, so the pull-downs win
(``vhigh`` sits near 0.29 V in reset at tt). The main inverters then take
``n1`` to ``n3`` high and ``n0`` low. On release, ``n4`` and ``n5`` are the
only nodes whose inverters disagree with them, so both rise first, and the
ring runs within a nanosecond. Nodes ``n0`` to ``n3`` carry an identical NMOS
with its gate on ``vss``, so every node sees the same load.

You must hold ``rst`` high while ``vreg`` rises. Note that ``Cbias`` charges
through the bias divider with a time constant near 0.22 us, so after power-up
the floor branch takes about 1 us to reach its current. Until then the ring
draws the V-I current alone and runs at about half its frequency
(``f_ramp_ghz`` of ``tb_ring``, 1.77 to 1.90 GHz at tt, ss and ff). The band search must not start before ``vbias`` has
settled. A deck that starts the ring from a transient operating point or with
``uic`` must seed ``vbias`` (0.40 V).

Sizing
------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - ``Nmirror``
     - 512 fins, ``pmos_slvt``, 40 nm
     - Diode of the mirror. In weak inversion it needs little gate drive, so
       ``d1`` sits near 0.40 V at ss and the V-I devices stay saturated. Its
       threshold sigma is 0.66 mV (1.9 mV with 64 fins).
   * - ``Nheader``
     - 2048 fins, ``pmos_slvt``, 40 nm
     - Four times the diode, so four fifths of the current from ``vreg``
       feed the ring. The width keeps its saturation voltage near 122 mV at
       ss, so it stays saturated at ``vctrl`` 0.44 V.
   * - ``Cvhigh``
     - 2 pF
     - Holds ``vhigh`` over a cycle, pole near 370 MHz with the ring's slope
       resistance.
   * - ``Nvi``, ``Rvi``
     - 16 fins, ``nmos_slvt``, 40 nm, 1.0 kOhm
     - Moderate inversion, gm R near 0.8 at the tt operating point. The
       degeneration sets the slope and keeps it steady over the window.
   * - ``Nfix``, ``Rfix``
     - 22 fins, ``nmos_slvt``, 40 nm, 2 kOhm
     - Floor current, 56% of the total at the middle of the window. Its
       threshold drift speeds the ring when hot, against the inverters'
       slowing.
   * - ``Rbias_top``, ``Rbias_bot``, ``Cbias``
     - 30 kOhm, 80 kOhm, 10 pF
     - 0.40 V on the floor gate, which keeps ``Nfix`` saturated. The capacitor
       keeps regulator ripple above 730 kHz out of the floor current.
   * - Main inverter
     - 108 fins NMOS, 96 fins PMOS, ``slvt``, 75 nm
     - The PMOS side draws the ring's current with ``vhigh`` at or below
       about 0.39 V, which leaves the header at least 164 mV
       (``tb_ring``). The NMOS side is an eighth
       stronger. This centres the phases' duty between ss at 105 C and ff at
       -20 C and widens the drift margin at ff (see Design notes).
   * - Keeper
     - 16 fins each side, ``slvt``, 75 nm
     - A sixth of the main inverter, enough to hold the pairs in antiphase.
   * - Reset pull-down
     - 32 fins, ``nmos_lvt``, 20 nm
     - Holds ``n4`` to ``n7`` low against the main PMOS. An idle copy is on
       ``n0`` to ``n3``.
   * - Band capacitor, bit 0
     - 9 fins NMOS and 6 fins PMOS, ``lvt``, 300 nm
     - Band 7 about 1.75 times slower than band 0 at tt. More PMOS share
       raises the duty at ff three times as much as at ss, so two thirds
       keeps the spread small.
   * - Line drivers, bit 0
     - 4 fins each, ``lvt``, 20 nm
     - Static bias of the capacitors' sources and drains. The nodes' currents
       cancel on the line.
   * - Band-bit inverters
     - 2 fins each, ``lvt``, 20 nm
     - Drive only the gates of the PMOS-line drivers.

Results
-------

The figures come from the ``osc`` bench (``make osc``, that is ``signoff sim
signoff/sahel.toml osc --corner CORNER``, schematic with junction areas), which
runs each corner at both ends of supply (0.665 and 0.735 V) and temperature
(-20 and 105 C). The ring runs from a source at the transistor regulator's DC
output for its load, with the output buffers, their samplers and the divider
buffer on its nodes. Every band is swept over ``vctrl`` from 0.22 to 0.43 V in
five steps.

``fmin_ghz`` is the slowest band at 25% of the window (0.2725 V), and
``fmax_ghz`` the fastest band at 75% (0.3775 V). ``overlap_min_pct`` is the
least overlap of adjacent bands over the whole window. ``gain_ratio_min`` is the
least over the bands of the least over the greatest gain from 25 to 75% of the
window, from a cubic fit. ``drift_margin_mv`` is the least distance from the
window's edges of the lock points 10% either side of the middle of the 3.0 GHz
band when supply, temperature or both move to their other end. The duty and
quadrature figures are those of the four phases at the 3.0 GHz lock point with
no mismatch, and ``quad_error_load_step_deg`` the quadrature error with the
sampler of ``clk90`` 5% heavier. The load step is run at 105 C and 0.665 V only,
where the tables below read it largest at every corner. ``ring_current_max_ma`` is the largest current
from ``vreg`` over the sweep, and ``cpu_s`` the CPU time of the run.

``osc`` at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - -20 C, 0.665 V
     - -20 C, 0.735 V
     - 105 C, 0.665 V
     - 105 C, 0.735 V
   * - ``fmin_ghz`` (at most 2.4)
     - 2.074
     - 2.083
     - 2.178
     - 2.188
   * - ``fmax_ghz`` (at least 3.6)
     - 4.594
     - 4.630
     - 4.452
     - 4.482
   * - ``overlap_min_pct`` (at least 8)
     - 32.9
     - 32.3
     - 17.2
     - 17.0
   * - ``gain_ratio_min`` (at least 0.7)
     - 0.901
     - 0.895
     - 0.872
     - 0.878
   * - ``drift_margin_mv`` (at least 0)
     - 31.6
     - 29.6
     - 31.6
     - 26.6
   * - ``duty_sys_min_pct`` (at least 49.5)
     - 50.249
     - 50.223
     - 49.857
     - 49.716
   * - ``duty_sys_max_pct`` (at most 50.5)
     - 50.273
     - 50.239
     - 49.870
     - 49.724
   * - ``start_ok`` (at least 1)
     - 1
     - 1
     - 1
     - 1
   * - ``quad_error_sys_deg``
     - 0.040
     - 0.025
     - 0.022
     - 0.014
   * - ``quad_error_load_step_deg``
     - 0.20
     - 0.18
     - 0.23
     - 0.21
   * - ``lock_band``
     - 4
     - 4
     - 4
     - 4
   * - ``lock_vctrl_v``
     - 0.3400
     - 0.3384
     - 0.3487
     - 0.3447
   * - ``ring_current_max_ma``
     - 0.734
     - 0.744
     - 0.778
     - 0.790
   * - ``cpu_s``
     - 374
     - 470
     - 399
     - 403

``osc`` at ss:

.. list-table::
   :header-rows: 1

   * - Figure
     - -20 C, 0.665 V
     - -20 C, 0.735 V
     - 105 C, 0.665 V
     - 105 C, 0.735 V
   * - ``fmin_ghz`` (at most 2.4)
     - 1.892
     - 1.902
     - 2.012
     - 2.024
   * - ``fmax_ghz`` (at least 3.6)
     - 4.041
     - 4.067
     - 3.947
     - 3.976
   * - ``overlap_min_pct`` (at least 8)
     - 36.7
     - 35.8
     - 20.3
     - 19.9
   * - ``gain_ratio_min`` (at least 0.7)
     - 0.839
     - 0.836
     - 0.886
     - 0.896
   * - ``drift_margin_mv`` (at least 0)
     - 23.4
     - 28.4
     - 34.4
     - 30.7
   * - ``duty_sys_min_pct`` (at least 49.5)
     - 50.020
     - 50.032
     - 49.700
     - 49.582
   * - ``duty_sys_max_pct`` (at most 50.5)
     - 50.175
     - 50.147
     - 49.804
     - 49.654
   * - ``start_ok`` (at least 1)
     - 1
     - 1
     - 1
     - 1
   * - ``quad_error_sys_deg``
     - 0.265
     - 0.194
     - 0.168
     - 0.121
   * - ``quad_error_load_step_deg``
     - 0.26
     - 0.23
     - 0.30
     - 0.27
   * - ``lock_band``
     - 2
     - 2
     - 2
     - 2
   * - ``lock_vctrl_v``
     - 0.3224
     - 0.3193
     - 0.3100
     - 0.3058
   * - ``ring_current_max_ma``
     - 0.579
     - 0.588
     - 0.614
     - 0.624
   * - ``cpu_s``
     - 437
     - 418
     - 377
     - 395

``osc`` at ff:

.. list-table::
   :header-rows: 1

   * - Figure
     - -20 C, 0.665 V
     - -20 C, 0.735 V
     - 105 C, 0.665 V
     - 105 C, 0.735 V
   * - ``fmin_ghz`` (at most 2.4)
     - 2.196
     - 2.204
     - 2.286
     - 2.295
   * - ``fmax_ghz`` (at least 3.6)
     - 5.138
     - 5.171
     - 4.918
     - 4.951
   * - ``overlap_min_pct`` (at least 8)
     - 29.0
     - 28.5
     - 14.3
     - 14.1
   * - ``gain_ratio_min`` (at least 0.7)
     - 0.915
     - 0.922
     - 0.855
     - 0.863
   * - ``drift_margin_mv`` (at least 0)
     - 17.2
     - 14.9
     - 26.7
     - 22.3
   * - ``duty_sys_min_pct`` (at least 49.5)
     - 50.377
     - 50.331
     - 49.956
     - 49.816
   * - ``duty_sys_max_pct`` (at most 50.5)
     - 50.379
     - 50.331
     - 49.958
     - 49.816
   * - ``start_ok`` (at least 1)
     - 1
     - 1
     - 1
     - 1
   * - ``quad_error_sys_deg``
     - 0.002
     - 0.001
     - 0.002
     - 0.000
   * - ``quad_error_load_step_deg``
     - 0.16
     - 0.14
     - 0.18
     - 0.16
   * - ``lock_band``
     - 4
     - 5
     - 4
     - 4
   * - ``lock_vctrl_v``
     - 0.3087
     - 0.3420
     - 0.3050
     - 0.3019
   * - ``ring_current_max_ma``
     - 0.942
     - 0.955
     - 0.992
     - 1.007
   * - ``cpu_s``
     - 403
     - 433
     - 415
     - 359

The bands at tt, 105 C and 0.665 V (``osc`` bench, schematic with junction
areas), in GHz:

.. list-table::
   :header-rows: 1

   * - Band
     - 0.22 V
     - 0.2725 V
     - 0.325 V
     - 0.3775 V
     - 0.43 V
   * - 0
     - 3.563
     - 3.851
     - 4.165
     - 4.452
     - 4.692
   * - 1
     - 3.207
     - 3.464
     - 3.754
     - 4.021
     - 4.240
   * - 2
     - 2.918
     - 3.156
     - 3.419
     - 3.664
     - 3.867
   * - 3
     - 2.675
     - 2.895
     - 3.138
     - 3.364
     - 3.556
   * - 4
     - 2.471
     - 2.675
     - 2.903
     - 3.113
     - 3.290
   * - 5
     - 2.297
     - 2.491
     - 2.702
     - 2.899
     - 3.063
   * - 6
     - 2.143
     - 2.325
     - 2.524
     - 2.709
     - 2.865
   * - 7
     - 2.011
     - 2.178
     - 2.369
     - 2.544
     - 2.690

The ring draws the same current in every band, 0.45 to 0.78 mA from ``vreg``
over the window in this run. At -20 C and 0.735 V band 0 runs from 3.290 to
5.040 GHz, and the gain at the middle of the window is 9.3 GHz/V in band 0 and
5.8 GHz/V in band 7, against 5.8 and 3.6 GHz/V at 105 C.

The range and overlap were also run once with every value of
``circuits/junctions.inc`` halved and doubled (a temporary copy, outside CI),
at the points where each figure is tightest: ``signoff sim signoff/sahel.toml
osc --corner ss --at temp=105 --at vdd=0.665`` for ``fmax_ghz`` and ``--corner
ff --at temp=105 --at vdd=0.735`` for ``fmin_ghz`` and the overlap, schematic.
The x1 row is from the runs above.

.. list-table::
   :header-rows: 1

   * - Junction areas
     - ``fmax_ghz``, ss, 105 C, 0.665 V
     - ``fmin_ghz``, ff, 105 C, 0.735 V
     - ``overlap_min_pct``, ff, 105 C, 0.735 V
     - ``overlap_min_pct``, ss, 105 C, 0.665 V
   * - x0.5
     - 4.170
     - 2.348
     - 13.19
     - 19.32
   * - x1
     - 3.947
     - 2.295
     - 14.10
     - 20.32
   * - x2
     - 3.552
     - 2.193
     - 15.73
     - 22.18

With the junction areas doubled, ``fmax_ghz`` at ss falls to 3.552 GHz, under
the 3.6 GHz row, because the drains of the main inverters, keepers and reset
devices (268 fins) still load every node. Halved, ``fmin_ghz``
at ff rises to 2.348 GHz, inside the 2.4 GHz row. The four runs took 349 to
414 s of CPU each.

The block testbench ``tb_ring`` (``make tb_ring``, that is ``signoff sim
signoff/sahel.toml tb_ring --corner CORNER``, schematic with junction areas)
runs the ring at the corner's own supply and temperature from an ideal 0.55 V
rail, with the same loads but the counter left out. It checks its own
measurements against known answers in every run. Its range agrees with the
``osc`` bench at the same supply and temperature within 1% at ss and ff, and
it gives besides:

.. table:: ``tb_ring`` results, schematic with junction areas

   ============================ ======== ======== ========
   Figure                       tt       ss       ff
   ============================ ======== ======== ========
   ``headroom_min_mv``          164.5    164.6    167.1
   ``ivreg_min_ma``             0.383    0.351    0.458
   ``ivreg_max_ma``             0.747    0.617    0.947
   ``vhigh_b0_v``               0.385    0.385    0.382
   ``f_lock_ghz``               3.0147   3.0050   3.0055
   ``lock_band``                4        2        5
   ``kvco_ghz_per_v``           5.73     4.72     6.50
   ``spacing_err_ps``           0.050    0.088    0.024
   ``duty_n0_pct``              49.98    50.03    49.99
   ``duty_n0_single_pct``       48.99    49.41    48.38
   ``rise_n0_ps``               39.0     42.9     37.0
   ``fall_n0_ps``               24.3     27.4     22.4
   ``f_ramp_ghz``               1.83     1.77     1.90
   ``latch_without_reset``      1        1        1
   ``start_latched_ok``         1        1        1
   ``start_ramp_ok``            1        1        1
   ============================ ======== ======== ========

``headroom_min_mv`` is the least ``vreg`` - ``vhigh`` over every band and
sweep point, ``f_lock_ghz`` the 3.0 GHz point run at 1 ps, and the start
figures those of the latch and ramp runs. Each run took 257 to 291 s of
ngspice time.


Header headroom
---------------

The header must stay saturated up to the trip point of the upper ``vctrl``
comparator, which may lie up to 10 mV over the window's top, so it is
designed for ``vctrl`` = 0.44 V. The margin is ``vreg`` - ``vhigh`` less the
header's saturation voltage (BSIM-CMG ``vdssat``), each averaged over the last
0.5 ns of a 2.5 ns ``vctrl`` step. The scratch deck is the ring with its
output buffers, samplers and divider buffer (``decks.oscillator``), its rail
from a source at the regulator's DC output for 0.8 mA (0.546 V at ss), with
``vctrl`` stepped to 0.3775, 0.43 and 0.44 V. Each run took 18 to 40 s of CPU
(schematic, junction areas, ``wire_scale`` 1).

.. table:: Mirror and header against the margin, ss (105 C, 0.665 V), band 2

   ============================= ====== ====== ======== ========= ========
   Mirror and header             Margin Margin vdssat   Band 2 at Current
                                 0.43 V 0.44 V 0.44 V   0.3775 V  0.44 V
                                 (mV)   (mV)   (mV)     (GHz)     (mA)
   ============================= ====== ====== ======== ========= ========
   64 and 256 fins, 40 nm        -41.4  -45.4  204.5    3.259     0.620
   128 and 512 fins, 40 nm       -14.5  -18.7  167.2    3.363     0.664
   256 and 1024 fins, 40 nm      +5.3   +1.1   140.4    3.434     0.693
   256 and 1024 fins, 20 nm      +19.2  +15.3  122.1    3.501     0.710
   512 and 2048 fins, 40 nm      +18.2  +14.0  122.1    3.491     0.715
   512 and 2048, larger buffers  +18.5  +14.3  122.1    3.356     0.715
   ============================= ====== ====== ======== ========= ========

The saturation voltage falls toward a floor of about 120 mV as the header
goes into weak inversion, so widening beyond 2048 fins gains little. The
20 nm pair gives the same margin in half the fins, but its output conductance
is higher and its flicker noise larger, and the mirror diode already sets
the ring's phase noise (see Phase noise), so the 40 nm pair was chosen.

.. table:: Margin with no mismatch, the chosen pair and the larger output buffers

   ===================== ====== ============ ============ ============ ============
   Corner                Band   0.43 V (mV)  0.44 V (mV)  0.43 V,      0.44 V,
                                                          before (mV)  before (mV)
   ===================== ====== ============ ============ ============ ============
   tt, 25 C, 0.700 V     4      +57.0        +53.3        +6.3         +2.7
   ss, 105 C, 0.665 V    2      +18.5        +14.3        -41.4        -45.4
   ff, -20 C, 0.735 V    6      +81.9        +78.5        +38.0        +34.5
   ===================== ====== ============ ============ ============ ============

Mismatch was run on the same deck at ss and 0.44 V with ``mismatch.vary``
(every device of the ring, buffers, dummies and divider buffers, seeds 1 to
12), which includes the header's and mirror's own offsets (0.33 and 0.66 mV
sigma). The margin reads a mean of +14.4 mV with a sigma of 2.5 mV and a
least of +8.8 mV, so the mean less three sigma is +6.8 mV. Before the change
the same seeds read a mean of -45.8 mV, a sigma of 3.4 mV and a least of
-52.7 mV. The 12 runs took 130 s of CPU.

The wider pair does not slow the band table. It raises the frequency at
every point of these runs, by 7.1% in band 2 at 0.3775 V at ss. A wide diode
needs less gate drive, so ``d1`` rises from 0.29 to 0.41 V at ss, and the
40 nm V-I devices draw more current with the larger drain voltage. At the
top of the window the narrow header was also leaving saturation, which had
compressed the ring current. The header and the mirror load only ``vhigh``
and ``d1``, so no ring node carries more capacitance. The slowing that the
``osc`` bench shows at -20 C comes from the larger input load of the output
buffers (``doc/blocks/obuf.rst``, Mismatch).

Oscillator rows with the wider header and the larger buffers
------------------------------------------------------------

The ``osc`` bench was run on commit 1fb17c2 (``signoff sim
signoff/sahel.toml osc --corner CORNER -j 1``, schematic, ``SAHEL_JOBS`` 3),
which holds both changes, at both ends of supply and temperature. Each range
below spans the four runs. The earlier figures are those of the clean-clone
CI of d942e1f, whose circuits are those before the change.

.. list-table:: ``osc`` bench, before and after
   :header-rows: 1

   * - Figure
     - ss, before
     - ss, after
     - ff, before
     - ff, after
     - tt, before
     - tt, after
   * - ``fmin_ghz`` (at most 2.4)
     - 1.87 to 2.00
     - 1.854 to 2.041
     - 2.18 to 2.28
     - 2.181 to 2.342
     - 2.05 to 2.17
     - 2.035 to 2.217
   * - ``fmax_ghz`` (at least 3.6)
     - 3.88 to 3.98
     - 3.903 to 3.968
     - 4.85 to 5.09
     - 4.968 to 5.034
     - 4.39 to 4.55
     - 4.469 to 4.496
   * - ``overlap_min_pct`` (at least 8)
     - 20.44 to 37.10
     - 24.62 to 40.99
     - 14.48 to 29.47
     - 18.25 to 33.18
     - 17.39 to 33.34
     - 21.38 to 37.20
   * - ``gain_ratio_min`` (at least 0.7)
     - 0.834 to 0.901
     - 0.799 to 0.882
     - 0.856 to 0.920
     - 0.897 to 0.952
     - 0.876 to 0.905
     - 0.850 to 0.913
   * - ``drift_margin_mv`` (at least 0)
     - 22.9 to 34.2
     - 10.2 to 43.4
     - 16.2 to 27.1
     - 23.8 to 39.5
     - 26.7 to 31.9
     - 16.3 to 41.6
   * - ``duty_sys_min_pct`` (at least 49.5)
     - 49.61 to 50.12
     - 49.616 to 50.172
     - 49.77 to 50.45
     - 49.675 to 50.478
     - 49.71 to 50.33
     - 49.627 to 50.368
   * - ``duty_sys_max_pct`` (at most 50.5)
     - 49.69 to 50.29
     - 49.703 to 50.344
     - 49.77 to 50.45
     - 49.675 to 50.481
     - 49.72 to 50.36
     - 49.637 to 50.396
   * - ``start_ok`` (at least 1)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1

Every row is met at every corner. The four runs took 34.1 CPU-minutes at
ss, 37.9 at ff and 43.2 at tt (13.5 to 18.3 minutes of wall time on a shared
machine). The fastest band at ss is slowest at -20 C (3.903 GHz), where the
larger buffer load outweighs the wider header's gain, and 8.4% over the row.
Three rows lost margin:

* The drift margin at -20 C fell to 10.2 mV at ss and 16.3 mV at tt. From -20
  to 105 C the ring now speeds up by 5.0 to 5.6% at ss and 3.6 to 3.9% at tt
  (``drift_temp_pct``), against 1.6 to 1.7% and 0.2 to 0.3% in the earlier
  runs above. The narrow header was already out of saturation at 0.3775 V at
  ss and 105 C (-19.0 mV in the scratch deck), so it held back the hot ring's
  current, which had hidden part of the temperature drift.
* ``fmin_ghz`` at ff, 105 C, 0.735 V rose to 2.342 GHz, 58 MHz under the row,
  because the wider mirror raises the control current (see Header headroom).
* ``duty_sys_max_pct`` at ff, -20 C, 0.665 V is 50.48%, 0.02% under the row.
  One fin of stage 2 of the output buffer moves the duty by about 0.1%, which
  is too coarse to centre it.

Phase noise
-----------

The ring's share of the output jitter is its free-running excess time, which
the loop passes as 1 - H. ngspice has no periodic noise analysis and its
devices are silent in transient, so this share is estimated from the
sensitivity of the edges to charge on the ring's nets and from the noise of
each device at its bias points over the cycle. Every figure in this section
is such an estimate. The ASAP7 cards carry no noise parameters, so the
BSIM-CMG defaults set the flicker noise.

``ring_noise`` in ``sahel/ring_noise.py`` returns the ring's sources for the
loop model, each placed at the oscillator:

.. table:: Oscillator noise sources of the ring

   ================ ============================================================ ===========
   Source           Noise                                                        Shape
   ================ ============================================================ ===========
   ``ring_thermal`` Channel noise of the inverters, keepers and reset devices    1/f^2
   ``ring_flicker`` Flicker noise of the same devices                            1/f^3
   ``ring_bias``    Noise of the current that the bias chain drives into         its current
                    ``vhigh`` (``Nvi``, ``Rvi``, ``Nfix``, ``Rfix``,             density
                    ``Rbias_top``, ``Rbias_bot`` with ``Cbias``, ``Nmirror``,    over f^2
                    ``Nheader``)
   ================ ============================================================ ===========

You can run it alone at the 3.0 GHz lock point with ``make ring-noise
CORNER=tt``, which prints the figures below and the CPU time of each part.

Conventions
~~~~~~~~~~~

Excess time is the delay of the ring's edges against a noiseless ring, so a
late edge is positive. Every density is one-sided. The sensitivity h(tau) is
the settled edge shift in seconds per coulomb of charge put into a net, and
tau is the time after the rising zero crossing of v(n0) - v(n4). With the
cycle mean written as <.>, a white current of density S(tau) (A^2/Hz) gives
the excess-time density

   S_t(f) = <h^2 S> / (2 pi f)^2,

and a flicker current K(tau)/f, which is coherent over a cycle, gives

   S_t(f) = <h s sqrt(K)>^2 / ((2 pi f)^2 f),

where s is the sign of the drain current at tau. The phase noise is
L(f) = (2 pi f0)^2 S_t(f) / 2 at the ring's own frequency f0.

Method
~~~~~~

The ring runs at the lock point of ``blocks.lock_point`` with its rail from a
source at the regulator's DC level and its output buffers, samplers and
divider buffer, as in the oscillator runs. The sensitivity is read from
charge kicks, one transient for each kind of net:

* ``n0`` stands for all eight nodes, which carry the same devices and lag
  ``n0`` by k/8 of a cycle. It takes 24 kicks, 4 cycles apart.
* ``vhigh`` takes 20 kicks, 5 cycles apart.

Each kick is a 4 ps triangular current pulse whose charge is 1% of what the
net takes in a cycle (the ring current times the period, over eight for a
node). Every kick has the same sign, so the part of a shift that is still to
come at the next kick is read with that kick and the mean of h stays whole. Successive kicks step 7/24 (7/20) of a cycle further into the
cycle. The reference run carries the same sources with zero charge, so it has
the same breakpoints and time steps up to the first kick, and a kicked run
that leaves it before that kick fails. The shift of a kick is the change in
the mean shift of the eight zero crossings of the four node pairs over the
cycle before it and over the cycle before the next kick. A short run repeats
the first three kicks with the opposite sign, and the printed nonlinearity is
the largest sum of the two shifts over their half difference.

A kick on ``n0`` does not settle at once. About 70% of its shift comes within
the cycle, and the rest follows over about 1.3 ns as the charge that the
kick pushed into ``vhigh`` leaks away, which sets the 4-cycle spacing (2% of
a shift is left for the next kick). A kick on ``vhigh`` settles over about
2 ns, and 5 cycles leave 2% of it for the next kick.

The devices of ``n0`` are then taken one at a time in a ``.noise`` analysis
(Sparse 1.3, because KLU breaks ``.noise``), with their terminals held at the
voltages of 16 instants of one cycle of the reference run and the drain
current read through a CCVS. Flicker is read at 1 kHz and the thermal floor
at 1 GHz. A PMOS carries its current from ``vhigh`` into the node, so its
coupling is h_vhigh - h_n0, and an NMOS couples through -h_n0. Every node adds
its own devices, shifted by its lag. The bias chain is run at the DC bias of
the lock point with ``vhigh`` held at its mean level in the reference run, and
the noise of the current into ``vhigh`` (1 kHz to 1 GHz) enters through the
mean of h_vhigh. Below 1 kHz that density is carried on as 1/f.

The band capacitors are left out, because their sources and drains sit on one
line, so their channel noise stays inside the device, and the noise of their
line drivers reaches all eight nodes alike. The buffers' noise is added after
the loop. The regulator and ``vctrl`` are ideal sources here, and their
noise belongs to their own sources.

Figures by corner
~~~~~~~~~~~~~~~~~

All figures come from ``make ring-noise`` (``signoff sim`` of ``ring_noise``,
schematic with junction areas) at each corner's own supply and temperature, made
before the output buffer's first stage was doubled. With it, the ``model`` runs
of the CI of 9e34d70 place the lock point in bands 3, 2 and 4 and read
``ring_pn_1mhz_dbc`` of -82.0, -82.6 and -82.1 dBc/Hz at tt, ss and ff.

.. table:: Free-running ring noise at the 3.0 GHz lock point, schematic

   ================================ ======== ======== ========
   Figure                           tt       ss       ff
   ================================ ======== ======== ========
   Lock band                        4        2        5
   ``ring_noise_f0_ghz``            3.0118   3.0344   3.0029
   ``isf_n0_rms_ps_per_fc``         1.005    1.233    0.853
   ``isf_n0_mean_ps_per_fc``        -0.604   -0.696   -0.512
   ``isf_vhigh_rms_ps_per_fc``      1.176    1.353    1.012
   ``isf_vhigh_mean_ps_per_fc``     -1.175   -1.351   -1.012
   ``isf_n0_nonlinear_pct``         1.30     1.03     1.71
   ``isf_vhigh_nonlinear_pct``      0.25     0.43     0.49
   ``isf_n0_kick_fc``               0.245    0.191    0.305
   ``isf_vhigh_kick_fc``            1.96     1.53     2.44
   ``ring_thermal_pn_1mhz_dbc``     -91.7    -89.5    -92.9
   ``ring_flicker_pn_1mhz_dbc``     -114.0   -112.4   -115.6
   ``ring_bias_pn_1mhz_dbc``        -83.6    -83.5    -83.5
   ``ring_pn_1mhz_dbc``             -83.0    -82.5    -83.0
   ``ring_noise_isf_cpu_s``         210      196      250
   ================================ ======== ======== ========

The kicks took 210, 196 and 250 s of CPU, the device noise and the bias
chain under 0.2 s together, and ``blocks.lock_point`` 75 to 117 s besides.
The shares of the device kinds at 1 MHz, over the eight nodes, are:

.. table:: Phase noise at 1 MHz by device kind (dBc/Hz), thermal and flicker

   ============ ================ ================ ================
   Device       tt               ss               ff
   ============ ================ ================ ================
   ``Ninv_n``   -98.0, -119.8    -94.8, -116.4    -99.1, -121.0
   ``Ninv_p``   -96.3, -115.4    -93.6, -114.8    -97.9, -117.2
   ``Nkeep_n``  -97.5, -130.9    -97.0, -131.0    -98.3, -133.4
   ``Nkeep_p``  -100.1, -144.8   -97.8, -146.2    -100.9, -143.1
   ``Nrst``     -134.3, -191.5   -122.2, -168.9   -143.8, -210.6
   ============ ================ ================ ================

The bias chain sets the free-running phase noise at every corner, 8.2 dB
above the ring's own devices at tt, 6.0 dB at ss and 9.4 dB at ff. Its
current noise into ``vhigh`` is nearly white above 1 MHz (2.6e-11 A/rtHz at
1 MHz and 2.2e-11 A/rtHz at 10 MHz at tt), so it falls as 1/f^2 like the
thermal part, and the loop, which passes the oscillator's noise as 1 - H,
suppresses both below its bandwidth. The flicker of the ring's devices lies
22 to 23 dB under their thermal noise at 1 MHz, so it takes over only below
about 7 kHz.

The diode of the mirror gives the largest share of the bias chain's current
noise, because the header copies its noise four times over. ``Rbias_top``
and ``Rbias_bot`` still reach ``vhigh`` at 1 MHz, just above the 730 kHz
pole of ``Cbias``. The shares at 1 MHz (``ring_bias_share_*_pct``, same
runs) are:

.. table:: Shares of the bias chain's current noise at 1 MHz (%)

   ============== ====== ====== ======
   Device         tt     ss     ff
   ============== ====== ====== ======
   ``Nmirror``    41.3   42.8   38.1
   ``Rbias_top``  16.2   11.8   22.6
   ``Nheader``    13.2   13.9   11.5
   ``Nvi``        7.1    8.0    5.6
   ``Rfix``       6.8    8.5    5.8
   ``Rvi``        6.5    6.5    5.6
   ``Rbias_bot``  6.1    4.4    8.5
   ``Nfix``       2.9    4.1    2.3
   ============== ====== ====== ======

A current into ``vhigh`` moves the frequency by -f0 <h_vhigh> for each
ampere, 3.54 GHz/mA at tt (``isf_vhigh_gain_ghz_per_ma``). The ring table of
the lock point gives 3.91 GHz/mA (``table_gain_ghz_per_ma``), taking four
fifths of the rail current's slope against ``vctrl`` as the header's. At ss
the two read 4.10 and 4.56 GHz/mA, and at ff 3.04 and 3.28 GHz/mA. The
kicks include the header's output conductance, which takes back part of a
current put into ``vhigh``, while the table's figure takes the header as
exactly four fifths of the rail current. The difference has not been
separated further.

Check of the method
~~~~~~~~~~~~~~~~~~~

``make isf-check CORNER=tt`` (``benches/isf_check.py``, outside CI) holds the
white-noise part of the estimate against the ring itself, on both nets that
carry a noise source into it. It finds the lock point as the CI's ``model``
run does (``blocks.lock_point``) and reads the sensitivities of ``n0`` and
``vhigh`` from the same kicks as ``make ring-noise``. The ring then runs with
a white current of 1e-22 A^2/Hz (one-sided) on ``n0``, seeds 1101 to 1116,
and on ``vhigh``, seeds 1201 to 1216, one run a seed, and once with no
current. Each current is a PWL with a sample every 5 ps from
``numpy.random.default_rng`` of its seed, from 3 to 57 ns. Every run carries
a source on both nets, at zero where nothing is injected, so that all runs
keep the breakpoints of the quiet run.

The excess time of a run is its rising n0 - n4 crossings less those of the
quiet run, over the 163 cycles after 3 ns. Its walk is the growth of the
variance of the excess time between lags of 4 and 12 cycles. The difference
of the two lags takes out the part of each shift that is still settling
(about 1.3 ns on either net), which a single short lag would read as a
shortfall. The prediction is the walk that the estimate's own functions give
for the injected density: ``white_rate`` of the sensitivity over the cycle,
turned into ``S_t`` by ``white_psd`` and read back as a walk,
``2 pi^2 f^2 S_t``. A factor of 2 in the density therefore moves the ratio by
2.

The bench prints each seed's ratio of measured to predicted walk, their mean
and the 95% range of the mean from the seeds' scatter (Student's t, 15
degrees of freedom). It exits non-zero when a run fails or stops early, when a
net's mean lies outside 0.75 to 1.25, when the quiet run's own walk against a
parabola (the numerical floor) exceeds 5% of the prediction, or when the
PWL's sinc^4 shaping keeps less than 98% of the white walk. Two more figures
split the ratio. The path ratio compares the runs with the walk of their own
samples through the sensitivity (same lags, pooled over the seeds), and the
draw ratio compares that walk with the prediction, which shows how far the
fixed seeds' draw lies from its expectation.

.. table:: ``isf_check`` at tt, commit 7a05185 (ring with the 256-fin header), schematic with junction areas

   ============================================ ================ ================
   Figure                                       ``n0``           ``vhigh``
   ============================================ ================ ================
   Seeds                                        1101 to 1116     1201 to 1216
   ``isf_check_<net>_walk_ratio``, mean         1.045            0.987
   95% range, ``_walk_low`` to ``_walk_high``   0.848 to 1.242   0.756 to 1.218
   Least and greatest seed                      0.431, 1.762     0.223, 1.688
   ``isf_check_<net>_path_ratio``               1.079            0.991
   ``isf_check_<net>_draw_ratio``               0.968            0.996
   ``isf_check_<net>_floor_ratio``              0.0018           0.0013
   ``isf_check_<net>_white_share``              0.998            0.99997
   ``isf_check_<net>_predicted_fs_per_cycle``   145.6            171.3
   ``isf_<net>_rms_ps_per_fc``                  1.131            1.331
   ``isf_<net>_mean_ps_per_fc``                 -0.675           -1.331
   ``isf_<net>_nonlinear_pct``                  1.90             0.34
   ============================================ ================ ================

The lock point is band 3 at a ``vctrl`` of 0.312 V, the CI's band at tt, and
the ring runs at a period of 331.27 ps (``isf_check_period_ps``), 163 cycles
a run (``isf_check_cycles``). The whole check took 7454 s of CPU
(``cpu_s``) and 65 minutes of wall time with two runs side by side
(``SAHEL_JOBS=2``) on a shared 8-core machine. The lock point and the kicks
took 489 s of it, and each of the 33 ring runs about 211 s.

Both nets pass. The path ratios show that the ring follows the walk of its
own currents through the sensitivity within 8% on ``n0`` and 1% on ``vhigh``,
and the draw ratios that the fixed seeds drew within 4% of their
expectation. Single seeds spread from 0.43 to 1.76 on ``n0`` and from 0.22 to
1.69 on ``vhigh``, because 163 cycles hold only about a dozen independent
stretches of 12 cycles, so only the mean of the 16 seeds is held. A factor
of 2 in the density would have put the means near 0.5 or 2, well outside
the gate and outside both 95% ranges. The quiet run's floor is under 0.2% of
the prediction.

On ``vhigh`` the rms and the mean of the sensitivity agree within 0.02%, so
the check also covers the path by which the bias chain's noise enters the
estimate, the mean of h_vhigh. It holds only the white part of the method.
The densities of the ring's devices and of the bias chain come from
``.noise`` and are not checked by it, and neither is the flicker.


Design notes
------------

The first entries come from the design of the current-fed ring, the later
ones from its testbench.

* The first current-fed trial did not start. It used an ``lvt`` diode of 8
  fins at 100 nm and a 64-fin header. The diode needed 0.44 V of gate drive,
  which left ``d1`` at 0.11 V and the V-I devices in triode, so the ring drew
  0.17 mA. The mirror devices are now ``slvt`` at 40 nm.
* The header left saturation. With ``lvt`` inverters of 64 fins the ring
  needed ``vhigh`` of 0.45 V for 0.41 mA, which left the header 0.1 V, and the
  gain fell from 4.5 to 1.3 GHz/V across the window. ``slvt`` inverters of 96
  fins keep ``vhigh`` at or below 0.39 V.
* The V-I branch alone was too steep and drifted. Without the floor branch and
  with 1 to 1.5 kOhm of degeneration, the gain reached 11 to 20 GHz/V and the
  ring moved +25% at 0.2725 V from 25 to 105 C, because the threshold drift of
  the low-overdrive branch dominated. The floor branch now carries 60% of the
  current at the middle of the window, and the V-I degeneration was raised.
* The floor current fell as the total rose. With its gate on ``vreg``, the
  floor device sat in triode with its drain at ``d1`` (about 0.15 V). Its gate
  is now at 0.40 V from a divider.
* Mismatch could take the header out of saturation. A review of the changed
  plan found that a 16-fin diode gives a sigma of 7 to 10% in the ring current,
  which at three sigma leaves the header too little headroom. The diode is now
  64 fins (ratio 4).
* A 3 ps maximum step collapsed ("timestep too small") at -20 C in the band
  table of the design runs. 2 ps holds.
* The counter made the operating point fail. With ``div57`` and ``div2``
  behind ``divbuf``, as in the ``osc`` bench, the testbench's operating point
  failed at tt in band 4 (singular matrix at the counter's nodes). The
  testbench leaves the counter out. It sits two stages past the ring node, and
  the output of ``divbuf`` then carries its wire load alone, as on the
  dummies.
* The trapezoidal rule lost its time step. At ff and -20 C, band 0 stopped
  12.1 ns into its run (``vreg``, 2 ps maximum step). A 1 ps step or the gear
  method completes it. The testbench uses gear at 2 ps, which differed from
  the trapezoidal rule by 0.03% in band 3 at tt.
* The plain operating point failed at -20 C in some bands (band 0 at ss, one
  band at tt). With ``itl1=1000 vntol=1e-5 abstol=1e-10 gmin=1e-11`` it
  converges in every band at tt, ss and ff at both temperature ends. Adding
  ``rshunt`` made it worse.
* The known-answer checks passed whatever they read. In an ngspice ``let``, the
  character ``<`` redirects input, and the one element of a one-element vector
  reads back empty, which an ``if`` takes as false. Planted wrong answers were
  not caught. The checks now use ``lt`` and count an empty result as a
  failure, and planted wrong answers for the count, the tables, the spacing
  and the edges each stop the run.
* The known-answer sources nearly doubled the run time through their edges
  (65 s against 38 s for one band at tt). They stay idle except in the two runs
  that check them.
* ``start_ramp_ok`` read 0 at ss. After a 10 ns ramp the ring ran at 1.54 GHz,
  because ``vbias`` was still near 0 V, and the 1.5 ns window held only two
  rising edges. The window is now 4 ns.
* Band points once repeated one result, because ngspice ``reset`` reloads the
  circuit and drops earlier ``alter`` commands. The testbench sets parameters
  with ``alterparam`` followed by ``reset``.
* Ideal band capacitors could not meet range and overlap together. In the
  first ring the ratio of band 0 to band 7 was 2.9 at ss and 2.0 at ff,
  because the switched capacitors followed ``cap_scale`` and the rest of the
  node did not. The bank uses MOS capacitors.
* NMOS-only MOS capacitors skewed the duty of the first ring (53.7% in band 7
  at tt), because an NMOS capacitor loads only the upper part of the swing. A
  PMOS capacitor switched to ``vreg`` was added to every bit.
* The tuning range fell short when hot. At ff and 105 C each band tuned over
  only 22 to 27% of its frequency, so bands 0 and 1 overlapped by 7.0%, and the
  lock points 10% from the middle of band 5 left the window by up to 5.2 mV
  when the die went from -20 to 105 C. DC runs of the two branches showed that
  the control current's slope falls only 15% from -20 to 105 C, and that a
  larger ``Nvi`` (32 to 128 fins) with more degeneration lost slope at the top
  of the window, where ``d1`` (0.25 V) takes the device out of saturation. The
  V-I share was raised instead: ``Rvi`` 1.0 kOhm and ``Nfix`` 22 fins, which
  keep the mid-window current within 2%. With the ``osc`` bench (schematic)
  at ff the overlap is 12.2% (105 C, 0.665 V) and 12.1% (105 C, 0.735 V), and
  the drift margin is 16.8 mV (-20 C, 0.665 V) and 13.8 mV (-20 C, 0.735 V).
  The least header headroom falls from 164.1 to 157.3 mV (``tb_ring``, ss,
  -20 C), and the model at ff uses gain code 0 in most bands, with one
  calibration miss (band 7 at 25%, +12.2%).
* Junction areas took the band ratio from 1.93 to 1.55, because an off bit's
  floating source and drain kept three junctions in series with its gate
  (``doc/design_failures.rst``, "Band ratio lost to junction areas"). The
  series switches were replaced by driven source and drain lines, and the
  capacitors were made 300 nm long.
* Equal NMOS and PMOS shares (7 fins each at 300 nm) read a duty of 49.48% at
  ss, 105 C and 0.735 V, under the 49.5% row (``osc`` bench, schematic), and
  50.40% at ff, -20 C. The runs made during the design (the bench's quadrature
  deck at those two points, one change at a time) gave these sensitivities:
  two PMOS fins per LSB fewer lowered the duty by 0.07% at ss and 0.22% at ff,
  eight main PMOS fins fewer raised it by 0.15% and 0.11%, and twelve main
  NMOS fins more raised it by 0.16% and 0.14%. The spread between the two
  points therefore shrinks with the PMOS share, and the main inverter centres
  it.
* A weaker main PMOS (84 fins) centred the duty too, but the drift check at ff
  then left its high lock point 5 mV outside the window, as the hot tuning
  curve flattened at the top (design estimate from band 4 at -20 and 105 C,
  0.735 V). A stronger main NMOS raised the duty as much and widened the
  margin instead: the ``osc`` bench gave a drift margin of 8.96 mV at ff,
  -20 C and 0.735 V with 96 NMOS fins and 14.9 mV with 108.

Open problems
-------------

* ``fmax_ghz`` at ss, 105 C and 0.665 V is 3.947 GHz with the junction rule,
  9.6% over the 3.6 GHz row, but 3.552 GHz with the junction areas doubled.
  A layout whose diffusions come out larger than the rule's must be checked
  against this row first.
* The duty of the phases has 0.08% of margin at ss, 105 C and 0.735 V
  (49.582% against 49.5%). The spread between ss at 105 C and ff at -20 C
  takes about 0.8% of the 1% budget.
* The one-off ``vreg`` sensitivity quoted above is that of the previous bank.
* The relative gain is higher than with the previous bank. At ff the gain
  calibration picks code 0, its lowest, at 13 of the 24 lock points of the
  ``model`` bench, all inside its tolerance (the largest error +7.8%, band 7
  at 25%). A pump current about a tenth lower would centre the codes. It was
  left as it is, because every model row holds with the margins it had
  before the junction areas.
* The gain falls when hot, so a change of temperature after the calibration
  moves the loop gain with it.
* The ring moves with ``vreg``. ``Cbias`` filters the floor's share of it above
  730 kHz, and a supply bench has to show what reaches the ring at higher
  frequencies.
* The ``match`` bench gives offsets to every device of the ring (mirror,
  branches, stages and band lines). Its headroom figure has not been rerun
  with the wider header. The scratch runs of "Header headroom" give +14.3 mV
  at ss and 0.44 V with no mismatch and +8.8 mV on the worst of 12 seeds.
* The mirror diode sets the bias chain's noise, and it is now eight times
  wider and in weak inversion, where its thermal noise current rises with its
  transconductance. One ``model`` run at tt on commit 1fb17c2 (``signoff sim
  signoff/sahel.toml model --corner tt -j 1``, 22.9 CPU-minutes) estimates the
  integrated jitter at 2.87 ps against 2.53 ps in the CI of d942e1f, with the
  ring's bias chain at 2.43 ps against 2.00 ps, and meets every model row
  (bandwidth 15.0 to 19.3 MHz, peaking 1.13 dB). The figures are estimates
  from simulated sensitivities and device noise, with flicker from the
  BSIM-CMG defaults. ss and ff, and ``ring_noise``, have not been run.
* The main inverters give most of the rising spacing variance under
  mismatch (``doc/blocks/obuf.rst``, Mismatch).
* The check of the noise method ran at tt only. The bias chain sets the ring's
  free-running phase noise, its mirror diode first, and it is the largest
  source of the loop's jitter, 1.8 to 2.0 ps of 2.5 ps (``doc/noise.rst``).
* The kicks of ``ring_noise`` took 346 s of CPU at ff on a loaded machine
  with the kicks on ``vhigh`` 6 cycles apart, close to the 6 CPU-minutes a
  corner that the ``model`` bench can spend on them. With 5 cycles they took
  196 to 250 s.
