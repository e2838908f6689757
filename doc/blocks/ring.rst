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
``Nmirror`` (64 fins) into node ``d1``, and ``Nheader`` (256 fins) mirrors four
times that current into ``vhigh``. ``Cvhigh`` (2 pF) holds ``vhigh`` over a
cycle. The ring settles ``vhigh`` at the level where its inverters draw the
header current at the frequency they run at, which is 0.33 to 0.38 V over the
window at tt. The current taken from ``vreg`` is five times the control
current plus the 5 uA of the bias divider.

The header stays saturated only while ``vreg`` - ``vhigh`` is larger than its
own saturation voltage. The main inverters are ``slvt`` devices of 96 fins, so
the ring draws its current with ``vhigh`` at or below about 0.39 V, and the
header keeps 0.16 V or more at the top of the window in every run (see
Results).

Control current
---------------

The control current is the sum of two branches that meet at ``d1``:

* The V-I branch, ``Nvi`` (16 fins) with its gate on ``vctrl`` and ``Rvi``
  (1.5 kOhm) in its source. The resistor sets the slope and keeps it nearly
  constant over the window.
* The floor branch, ``Nfix`` (32 fins) with ``Rfix`` (2 kOhm) in its source
  and its gate at 0.40 V. ``Rbias_top`` and ``Rbias_bot`` (30 and 80 kOhm)
  divide ``vreg`` to make that bias, and ``Cbias`` (10 pF) filters it with a
  pole near 730 kHz.

At the middle of the window the floor branch carries about 60% of the
current. It limits the tuning of each band to 33 to 39% of its frequency over
the window at tt, and the gain stays nearly flat from 25 to 75% of the
window.

Both branches run at low overdrive. At a fixed gate voltage their current then
rises with temperature, because the fall of the threshold outweighs the fall
of the mobility. At a fixed current the ring slows when hot. The two effects
cancel, so a fixed band holds its frequency within 0.7% from -20 to 105 C at
the middle of the window. The slope does not cancel in the same way, and the
gain at 105 C is lower than at -20 C (see Results).

The floor bias is a fraction of ``vreg``, so the floor current follows
``vreg``. The frequency moves with ``vreg`` by about 0.7 times as much as with
``vctrl`` (see Results), and the regulator's noise and ripple below the
``Cbias`` pole reach the ring much as a ``vctrl`` disturbance would.

Gain and the pump
-----------------

The band code changes only capacitance. The same current feeds every band, and
the frequency follows that current divided by the node capacitance, so the
relative gain (the gain over the frequency) is nearly the same in every band
at a given ``vctrl``. At a given output frequency, the ring's gain therefore
depends on where the lock point sits in the window, and not on which band
holds it. For this reason the pump current no longer scales with the band
code. The pump's gain calibration at each start covers what remains.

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
       bias divider, the band-bit inverters and the PMOS capacitors.
   * - ``vss``
     - supply
     - Ground.

Band capacitors
---------------

Each node carries, for bit *b*, an NMOS capacitor switched to ``vss`` by an
NMOS switch and a PMOS capacitor switched to ``vreg`` by a PMOS switch, with
24 x 2^b capacitor fins at 75 nm and 16 x 2^b switch fins. Three inverters on
``vreg`` drive the PMOS switches with the inverted band bits.

The capacitors are transistor gates, not ideal capacitors, so the band ratio
tracks the process corner together with the fixed node capacitance (see
Design notes). The NMOS capacitor loads the upper part of the swing and the
PMOS capacitor the lower part. With the nodes swinging only to ``vhigh`` the
two no longer balance by construction, but the edges of ``n0`` keep the same
ratio, and its duty moves by 0.2%, from band 0 to band 7 (see Results).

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
draws the V-I current alone and runs at about half its frequency (see
``f_ramp_ghz`` below). The band search must not start before ``vbias`` has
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
     - 64 fins, ``pmos_slvt``, 40 nm
     - Diode of the mirror. As ``slvt`` at 40 nm it needs little gate drive,
       so ``d1`` stays high enough for the V-I devices to stay saturated. 64
       fins narrow the spread of the ring current from mismatch, which was 7
       to 10% sigma with 16 fins.
   * - ``Nheader``
     - 256 fins, ``pmos_slvt``, 40 nm
     - Four times the diode, so four fifths of the current from ``vreg``
       (0.30 to 0.94 mA over the runs below) feed the ring.
   * - ``Cvhigh``
     - 2 pF
     - Holds ``vhigh`` over a cycle, pole near 370 MHz with the ring's slope
       resistance.
   * - ``Nvi``, ``Rvi``
     - 16 fins, ``nmos_slvt``, 40 nm, 1.0 kOhm
     - Moderate inversion. The degeneration sets the slope and keeps it
       steady over the window.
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
     - 96 fins each side, ``slvt``, 75 nm
     - Draws up to 0.75 mA with ``vhigh`` at or below 0.386 V, which leaves
       the header 0.16 V. The long channel sets the frequency range without
       ideal capacitance.
   * - Keeper
     - 16 fins each side, ``slvt``, 75 nm
     - A sixth of the main inverter, enough to hold the pairs in antiphase.
   * - Reset pull-down
     - 32 fins, ``nmos_lvt``, 20 nm
     - Holds ``n4`` to ``n7`` low against the main PMOS. An idle copy is on
       ``n0`` to ``n3``.
   * - Band capacitor, bit 0
     - 24 fins NMOS and 24 fins PMOS, ``lvt``, 75 nm
     - Band 7 about 1.9 times slower than band 0.
   * - Band switch, bit 0
     - 16 fins NMOS and 16 fins PMOS, ``lvt``, 20 nm
     - Switch resistance times capacitance well under a stage delay.

Results
-------

The figures come from schematic simulations of ``tb_ring`` (``signoff sim
signoff/sahel.toml tb_ring --corner tt``, and likewise ``ss`` and ``ff``, with
``--at temp=-20`` or ``--at temp=105`` for the other end of the temperature
range). The testbench feeds ``vreg`` from an ideal 0.55 V source through
0.5 Ohm with 200 pF, the regulator's output capacitor, and ``vctrl`` through
1 kOhm. Every node carries the loads it has in ``sahel``: ``obuf`` on ``n0``,
``n2``, ``n4`` and ``n6``, each driving a sampler (a 400-fin NMOS gate and
20 fF of route), ``obuf_dummy`` on the odd nodes, ``divbuf`` on ``n0`` and
``divbuf_dummy`` on the others. The counter behind ``divbuf`` is left out (see
Design notes).

Each band is one run. Reset is released at 70 ps, and ``vctrl`` steps through
0.22, 0.2725, 0.325, 0.3775 and 0.43 V every 2.5 ns from 1 ns. The frequency is
counted from the rising zero crossings of ``n0`` - ``n4`` over the whole cycles
in the last 70% of each step, and the rail current and levels are averaged over
the same cycles. The sweep runs with the gear method at a 2 ps maximum step and
a relative tolerance of 1e-3. The 3.0 GHz point is then run for 4.5 ns at 1 ps
and 1e-4, and its figures are averages over three cycles from 2 ns.

The figures are defined as follows:

* ``fmin_ghz`` is the slowest band at 0.2725 V (25% of the window), and
  ``fmax_ghz`` the fastest band at 0.3775 V (75%).
* ``overlap_min_pct`` is the least over adjacent bands of 100 x (f(k+1, 0.43 V)
  - f(k, 0.22 V)) divided by the mean of the two band centres, where a band's
  centre is the mean of its frequencies at 0.22 and 0.43 V. This is the ``osc``
  bench's definition.
* ``gain_ratio_min`` is the least over the bands of the least over the greatest
  gain at 0.2725, 0.325 and 0.3775 V, each gain a central difference over the
  sweep points, and ``gain_ratio_band`` is that band. The ``osc`` bench
  differentiates a cubic fit instead, so its figure can differ.
* ``lock_band`` is the band whose frequency at 0.325 V is nearest 3.0 GHz, as
  the band search picks it. ``lock_pos_pct`` is its 3.0 GHz point, by linear
  interpolation, as a share of the 0.22 to 0.43 V window, and
  ``kvco_ghz_per_v`` its slope between 0.2725 and 0.3775 V.
* At the 3.0 GHz point, ``f_lock_ghz`` is the frequency. ``spacing_err_ps`` is
  the worst over ``n1`` to ``n7`` of abs(t(k) - k T / 8), where t(k) is the
  mean delay of the rising zero crossing of ``n(k)`` - ``n(k+4)`` after that of
  ``n0`` - ``n4``. ``duty_n0_pct`` is the duty of ``n0`` - ``n4``, and
  ``duty_n0_single_pct`` the duty of ``n0`` at the middle of its own swing.
  ``rise_n0_ps`` and ``fall_n0_ps`` are the 20 to 80% edges of ``n0``.
  ``ivreg_ma`` is the mean current from ``vreg`` and ``vhigh_lock_v`` the mean
  of ``vhigh``.
* Over the sweep, ``ivreg_min_ma`` and ``ivreg_max_ma`` bound the current from
  ``vreg``. ``vhigh_b0_v`` and ``vhigh_b7_v`` are ``vhigh`` at 0.43 V in bands
  0 and 7, ``headroom_b0_mv`` and ``headroom_b7_mv`` the header's headroom
  ``vreg`` - ``vhigh`` there, and ``headroom_min_mv`` the least headroom at any
  point.
* ``latch_without_reset`` is 1 when the ring, started in its equal-pair latch
  in band 4 at 0.325 V, holds ``n0`` - ``n4`` within 50 mV from 0.2 to 1 ns
  with ``rst`` low. ``start_latched_ok`` is 1 when it then runs regularly from
  3 to 5 ns after ``rst`` is high from 1 to 2 ns. ``start_ramp_ok`` is 1 when
  the ring runs regularly from 14 to 18 ns after ``vreg`` ramps from 0 V over
  10 ns with ``rst`` released at 12 ns, and ``f_ramp_ghz`` is its frequency
  there.

The limits in parentheses are the specification's, which the ``osc`` bench
judges. ``tb_ring`` judges no row.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 25 C
     - tt -20 C
     - tt 105 C
     - ss 105 C
     - ss -20 C
     - ff -20 C
     - ff 105 C
   * - ``fmin_ghz`` (at most 2.4)
     - 2.162
     - 2.133
     - 2.224
     - 2.054
     - 1.946
     - 2.269
     - 2.351
   * - ``fmax_ghz`` (at least 3.6)
     - 4.946
     - 5.027
     - 4.839
     - 4.362
     - 4.490
     - 5.542
     - 5.275
   * - ``overlap_min_pct`` (at least 8)
     - 16.4
     - 21.1
     - 9.5
     - 12.7
     - 24.7
     - 17.9
     - 7.0
   * - ``gain_ratio_min``
     - 0.925
     - 0.900
     - 0.884
     - 0.858
     - 0.890
     - 0.923
     - 0.883
   * - ``gain_ratio_band``
     - 1
     - 6
     - 2
     - 3
     - 6
     - 7
     - 1
   * - ``lock_band``
     - 4
     - 4
     - 4
     - 3
     - 3
     - 5
     - 5
   * - ``lock_pos_pct``
     - 51.9
     - 51.0
     - 51.0
     - 48.4
     - 51.4
     - 54.6
     - 60.8
   * - ``kvco_ghz_per_v``
     - 4.78
     - 5.60
     - 3.44
     - 3.71
     - 5.82
     - 5.40
     - 3.32
   * - ``f_lock_ghz``
     - 3.0059
     - 3.0046
     - 3.0018
     - 2.9903
     - 3.0096
     - 3.0029
     - 3.0040
   * - ``spacing_err_ps``
     - 0.065
     - 0.088
     - 0.030
     - 0.092
     - 0.084
     - 0.042
     - 0.020
   * - ``duty_n0_pct``
     - 49.99
     - 49.98
     - 50.00
     - 50.02
     - 50.00
     - 49.99
     - 49.99
   * - ``duty_n0_single_pct``
     - 48.71
     - 48.33
     - 49.20
     - 49.38
     - 48.58
     - 48.05
     - 49.02
   * - ``rise_n0_ps``
     - 38.9
     - 36.8
     - 42.7
     - 43.1
     - 36.7
     - 36.7
     - 42.4
   * - ``fall_n0_ps``
     - 25.5
     - 23.6
     - 28.6
     - 29.0
     - 24.1
     - 23.2
     - 28.6
   * - ``ivreg_ma``
     - 0.549
     - 0.518
     - 0.606
     - 0.471
     - 0.407
     - 0.686
     - 0.811
   * - ``vhigh_lock_v``
     - 0.359
     - 0.358
     - 0.357
     - 0.357
     - 0.359
     - 0.358
     - 0.360
   * - ``ivreg_min_ma``
     - 0.409
     - 0.377
     - 0.475
     - 0.373
     - 0.295
     - 0.490
     - 0.611
   * - ``ivreg_max_ma``
     - 0.696
     - 0.679
     - 0.736
     - 0.583
     - 0.538
     - 0.873
     - 0.941
   * - ``vhigh_b0_v``
     - 0.382
     - 0.381
     - 0.380
     - 0.384
     - 0.385
     - 0.379
     - 0.378
   * - ``vhigh_b7_v``
     - 0.383
     - 0.382
     - 0.380
     - 0.384
     - 0.386
     - 0.380
     - 0.377
   * - ``headroom_b0_mv``
     - 167.5
     - 168.4
     - 169.4
     - 165.7
     - 165.1
     - 171.2
     - 172.0
   * - ``headroom_b7_mv``
     - 166.8
     - 167.3
     - 169.7
     - 166.0
     - 164.1
     - 169.8
     - 172.1
   * - ``headroom_min_mv``
     - 166.8
     - 167.3
     - 169.4
     - 165.7
     - 164.1
     - 169.8
     - 172.0
   * - ``f_ramp_ghz``
     - 1.67
     - 1.58
     - 1.83
     - 1.63
     - 1.38
     - 1.72
     - 1.98
   * - ``latch_without_reset``, ``start_latched_ok``, ``start_ramp_ok``
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1

The testbench checks its own measurements in every run and stops with an error
when one misreads. Idle sources with known answers are switched on in band 0
and at the 3.0 GHz point: a 3.1546 GHz clock that the count must read, one
that stops after nine cycles and one with uneven periods that it must reject,
an edge with 20 ps and 30 ps ramps and a 48.896% duty, and two sets of eight
phases 45 degrees apart with offsets of 0.8 ps and -1.5 ps in either order,
which must read 1.5 ps. Five synthetic band tables test the range, overlap,
gain ratio and lock point: two with their worst band early and late in the code
order, one with two bands out of order, one with a missing point and one with
no 3.0 GHz point, which must be rejected. Every ``meas`` is checked, and every
run must reach its end time.

At tt the bands run from 1.98 GHz (code 7, 0.22 V) to 5.25 GHz (code 0,
0.43 V):

.. list-table::
   :header-rows: 1

   * - Band
     - 0.22 V
     - 0.2725 V
     - 0.325 V
     - 0.3775 V
     - 0.43 V
   * - 0
     - 3.949
     - 4.261
     - 4.612
     - 4.946
     - 5.246
   * - 1
     - 3.464
     - 3.754
     - 4.076
     - 4.386
     - 4.661
   * - 2
     - 3.076
     - 3.332
     - 3.630
     - 3.917
     - 4.172
   * - 3
     - 2.774
     - 3.014
     - 3.291
     - 3.555
     - 3.793
   * - 4
     - 2.509
     - 2.729
     - 2.981
     - 3.231
     - 3.451
   * - 5
     - 2.304
     - 2.511
     - 2.749
     - 2.982
     - 3.187
   * - 6
     - 2.126
     - 2.323
     - 2.537
     - 2.759
     - 2.952
   * - 7
     - 1.979
     - 2.162
     - 2.367
     - 2.576
     - 2.758

The ring draws nearly the same current in every band, 0.41, 0.47, 0.54, 0.62 and
0.70 mA from ``vreg`` at the five points at tt. The relative gain at the
middle of the window is 1.41 per volt in band 0 and 1.67 per volt in band 7.

From -20 to 105 C at tt, the frequency at 0.325 V moves by -0.7% (band 0) to
+0.4% (band 7). At 0.22 V it rises by 5.4 to 8.0%, and at 0.43 V it falls by
6.3 to 6.6%, so the tuning curve turns about the middle of the window and the
gain falls when hot (``kvco_ghz_per_v`` 5.60 at -20 C, 3.44 at 105 C).

The runs made during the design (schematic, the oscillator deck of
``sahel/decks.py`` with an ideal 0.55 V rail and the counter in place) agree
with these within 1%. In them, band 3 at 0.325 V gave 3.314, 3.303 and
3.308 GHz at -20, 25 and 105 C (tt). The slowest band at 0.2725 V gave 2.062
and 2.276 GHz at ss and ff, and the fastest band at 0.3775 V gave 4.387 and
5.578 GHz.

One-off runs at tt, made directly in ngspice with the circuit of ``tb_ring``
and not part of it, gave the following:

* Band 3 at 0.325 V runs at 3.260, 3.297 and 3.334 GHz with ``vreg`` at 0.54,
  0.55 and 0.56 V (3.7 GHz/V), and at 3.299 and 3.295 GHz with VDD at 0.665
  and 0.735 V.
* In band 4 at 0.329 V, after the output buffers' self-bias has settled (20 to
  26 ns), ``clk0`` to ``clk270`` run at 50.27 to 50.28% duty at VDD / 2, while
  ``n0`` to ``n6`` run at 48.76% at the middle of their swing.
* At 0.325 V, ``n0`` rises in 25.1 ps and falls in 16.5 ps in band 0, and
  rises in 48.9 ps and falls in 32.4 ps in band 7. The ratio is 1.5 in both,
  so it comes from the inverters and not from the capacitor bank.

``tb_ring`` takes 307 to 361 s of CPU per run, measured while the machine ran
other simulations on every core. The buffer loads take about two thirds of it.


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
  calibration miss (band 7 at 25%, +12.2%). The Results above are still those
  of the 1.5 kOhm ring.

Open problems
-------------

* The tables of the Results section are those of the 1.5 kOhm, 32-fin ring.
  The figures of the present sizes are in the last design note.
* ``fmin_ghz`` at ff and 105 C is 2.351 GHz, 2% inside the 2.4 GHz limit.
* The gain falls when hot. In the band that holds 3.0 GHz it is 5.60 GHz/V at
  -20 C and 3.44 GHz/V at 105 C (tt), and 3.32 to 5.82 GHz/V over all runs. The
  pump's gain is calibrated at start, so a later change of temperature moves
  the loop gain with it.
* The edges are unequal. ``n0`` rises about 1.5 times slower than it falls in
  every run, in bands 0 and 7 alike, and its duty at the middle of its swing
  is 48.1 to 49.4%. The differential duty is 50.0%, and the AC-coupled output
  buffers bring the phases to 50.28% at tt, inside the 0.5% systematic share
  of the duty budget. The ``osc`` bench judges the phases at every corner.
* The ring moves by 3.7 GHz/V of ``vreg`` in band 3 at tt (DC), about 0.7
  times its gain on ``vctrl``. ``Cbias`` filters the floor's share of it above
  730 kHz, and the ``supply`` bench has to show what reaches the ring at
  higher frequencies.
* Mismatch of the mirror, the two branches and the stages is left to the
  ``match`` bench.
* Phase noise and jitter have not been estimated. The ring draws 0.55 mA from
  ``vreg`` at 3.0 GHz at tt (0.30 mW).
* ``f_lock_ghz`` lands within 0.33% of 3.0 GHz in every run, which bounds the
  error of the swept table, its settling after each step and its
  interpolation.
* The testbench leaves the counter out, and its CPU time has grown from about
  2.5 minutes with the first ring and stand-in loads to 5 to 6 minutes.
