Ring oscillator (ring)
======================

The ring is a four-stage pseudo-differential oscillator on the regulated ``vreg`` rail (0.55 V). Its eight nodes ``n0`` to ``n7`` are spaced 45 degrees apart, and ``n4`` is the complement of ``n0`` (``n5`` of ``n1``, and so on). The output buffers take ``n0``, ``n2``, ``n4`` and ``n6``. The frequency is set coarsely by a 3-bit bank of switched MOS capacitors and finely by ``vctrl``, which starves the inverters through a shared footer.

Each node is driven by one main inverter from the node three places ahead (``n(k+3)`` drives ``n(k)``) and by a keeper inverter from its complement ``n(k+4)``. The keepers hold each pair in antiphase. Every node carries the same devices, so the eight stage delays are equal by construction. The sources of the main NMOS devices share the node ``vlow``, which reaches ground through an enable device and the footer. The footer is a 160-fin device gated by ``vctrl`` in parallel with a 7-fin device gated by ``vreg``, which holds a floor current and limits the tuning range.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vctrl``
     - input
     - Control voltage from the loop filter, useful window 0.20 to 0.45 V. Frequency rises with ``vctrl``.
   * - ``band0``, ``band1``, ``band2``
     - input
     - Band code at VDD level, ``band0`` is the LSB. A bit at VDD switches its capacitors in, so code 0 is the fastest band and code 7 the slowest.
   * - ``rst``
     - input
     - Start-up reset at VDD level, active high. It must be held high while ``vreg`` comes up.
   * - ``n0`` to ``n7``
     - output
     - Ring nodes in phase order, 45 degrees apart, swinging from 0 V to ``vreg``.
   * - ``vreg``
     - supply
     - Regulated ring supply, 0.55 V from the ``ldo``.
   * - ``vss``
     - supply
     - Ground.

Band capacitors
---------------

Each node carries, for bit *b*, an NMOS capacitor switched to ``vss`` by an NMOS switch and a PMOS capacitor switched to ``vreg`` by a PMOS switch, with 24 x 2^b capacitor fins at 75 nm and 16 x 2^b switch fins. The PMOS switches are driven by three inverters on ``vreg`` that invert the band bits. The NMOS capacitor loads the upper half of the swing and the PMOS capacitor the lower half, which keeps the node duty near 50% in every band.

Note that the capacitors are transistor gates and not ideal capacitors. With ideal capacitors the band ratio followed the 20% passive spread while the fixed node capacitance followed the devices, and no binary-weighted size met both the range at ff and the 8% overlap at ss (see Design failures). The MOS capacitors track the process corner, so the ratio of band 0 to band 7 at 0.325 V stays between 2.14 and 2.31 in every run.

Start-up
--------

Four inverting pseudo-differential stages with one crossed connection have a stable DC state in which both nodes of every stage are equal (``n0`` = ``n4`` low, ``n1`` = ``n5`` high, and so on). The keepers are too weak to leave it. While ``rst`` is high, the enable device opens the footer, and a 32-fin NMOS pulls each of ``n4`` to ``n7`` low. The main PMOS devices then take ``n1`` to ``n3`` high. Node ``n0`` stays low, because its main NMOS reaches the grounded ``n6`` and ``n7`` through the shared ``vlow`` node. On release ``n4`` and ``n5`` are the only nodes whose inverters disagree with them, so both rise first, and the ring oscillates within a nanosecond. Nodes ``n0`` to ``n3`` carry an identical NMOS with its gate tied to ``vss``, so every node sees the same load.

You must hold ``rst`` high while ``vreg`` rises and for at least a few nanoseconds after it has settled. The testbench releases it 5 ns after the end of a 100 ns ramp.

Sizing
------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - Main inverter
     - 64 fins each side, 75 nm
     - About 0.5 mA at 3.0 GHz. The long channel lowers flicker noise and sets the frequency range without ideal capacitance.
   * - Keeper
     - 16 fins each side, 75 nm
     - A quarter of the main inverter, enough to hold the pairs in antiphase.
   * - Footer, ``vctrl``
     - 160 fins, 40 nm
     - About plus or minus 18% over 0.22 to 0.43 V.
   * - Footer, fixed
     - 7 fins, 40 nm
     - Floor current. It trades the gain at cold against the band overlap at 105 C.
   * - Enable
     - 256 fins, 20 nm
     - Small drop in series with the footer, off in reset.
   * - Reset pull-down
     - 32 fins, 20 nm
     - Holds ``n4`` to ``n7`` low against the main PMOS.
   * - Band capacitor, bit 0
     - 24 fins NMOS and 24 fins PMOS, 75 nm
     - Band steps of 8 to 17% at tt.

Results
-------

The figures come from schematic simulations of ``tb_ring`` (``signoff sim signoff/wip_ring.toml tb_ring --corner tt``, and likewise ``ss`` and ``ff``). The testbench feeds ``vreg`` from 0.55 V through 0.5 Ohm with 100 pF, and ``vctrl`` through 1 kOhm. Each node is loaded by two transistor stand-ins for the output buffer and divider buffer inputs, each an inverter of two NMOS and two PMOS fins on VDD with 0.5 fF on its output. Every band is run at ``vctrl`` = 0.22, 0.2725, 0.325, 0.3775 and 0.43 V for 4 ns, and the frequency is counted on ``n0`` over every whole cycle after 1 ns.

The input loads at tt, estimated from single-device AC runs at 1 GHz, are about 10 fF on ``vctrl``, 8.5, 17 and 34 fF on ``band0``, ``band1`` and ``band2`` with the bit set (2.9, 5.8 and 11.6 fF with it clear), and 3 fF on ``rst``.

The figures are defined as follows:

* ``fmin_ghz`` is the slowest band at 0.2725 V, and ``fmax_ghz`` the fastest band at 0.3775 V.
* ``overlap_min_pct`` is the least of 100 x (f(k+1, 0.43 V) / f(k, 0.22 V) - 1) over the seven adjacent pairs.
* ``lock_band`` is the band whose 3.0 GHz point lies nearest 0.325 V, and ``lock_pos_pct`` is that point as a share of the 0.20 to 0.45 V window. ``kvco_ghz_per_v`` is the slope of that band between 0.2725 and 0.3775 V.
* ``spacing_err_ps`` is the worst of abs(t(k) - t(0) - k T / 8) over ``n1`` to ``n7``, from rising crossings of ``vreg`` / 2 at the 3.0 GHz point. ``duty_n0_pct`` and ``ivreg_ma`` are taken at the same point.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 25 C
     - tt -20 C
     - tt 105 C
     - ss 105 C
     - ss -20 C
     - ss 105 C, wires x2
     - ff -20 C
     - ff 105 C
   * - ``fmin_ghz`` (at most 2.4)
     - 1.899
     - 1.955
     - 1.850
     - 1.685
     - 1.777
     - 1.680
     - 2.086
     - 1.963
   * - ``fmax_ghz`` (at least 3.6)
     - 5.244
     - 5.613
     - 4.803
     - 4.304
     - 4.991
     - 4.179
     - 6.170
     - 5.237
   * - ``overlap_min_pct`` (at least 8)
     - 19.8
     - 22.9
     - 13.0
     - 15.1
     - 24.4
     - 16.4
     - 21.2
     - 11.1
   * - ``lock_band``
     - 3
     - 4
     - 3
     - 2
     - 3
     - 2
     - 5
     - 3
   * - ``lock_pos_pct``
     - 39.3
     - 49.1
     - 49.5
     - 45.8
     - 48.4
     - 49.2
     - 54.0
     - 34.5
   * - ``kvco_ghz_per_v``
     - 6.49
     - 7.36
     - 4.27
     - 4.61
     - 7.61
     - 4.54
     - 7.04
     - 4.39
   * - ``spacing_err_ps``
     - 0.049
     - 0.085
     - 0.048
     - 0.082
     - 0.087
     - 0.123
     - 0.034
     - 0.040
   * - ``duty_n0_pct``
     - 49.52
     - 49.32
     - 49.76
     - 49.90
     - 49.42
     - 49.88
     - 49.23
     - 49.87
   * - ``ivreg_ma``
     - 0.512
     - 0.557
     - 0.548
     - 0.412
     - 0.418
     - 0.418
     - 0.763
     - 0.668
   * - ``start_latched_ok``, ``start_ramp_ok``, ``latch_without_reset``
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1

The temperature and wire runs used ``--at temp=-20``, ``--at temp=105`` and ``--at wire_scale=2``. The slow end of the range is ss at 105 C and the fast end is ff at -20 C. VDD reaches the ring only through the band switch gates and the stand-in loads. A run at ff, -20 C and VDD 0.665 V, made with the earlier 10-fin fixed footer as the same deck run directly in ngspice, moved no figure by more than 0.2% (``signoff sim --at vdd=0.665`` stopped with "ring has no schematic"). ``latch_without_reset`` = 1 in every run shows that the latched state holds when ``rst`` stays low. The testbench takes about 2.5 minutes of CPU at tt.

A one-off tt run with the earlier 10-fin fixed footer and with ``obuf``, ``obuf_dummy``, ``divbuf`` and ``divbuf_dummy`` in place of the stand-ins, as they are connected in ``sahel``, and with the sampler load on the four ``obuf`` outputs, gave ``fmin_ghz`` = 1.940, ``fmax_ghz`` = 5.221, ``overlap_min_pct`` = 16.3, ``kvco_ghz_per_v`` = 5.37, ``spacing_err_ps`` = 0.118 and ``duty_n0_pct`` = 49.34, against 1.949, 5.267, 16.0, 5.38, 0.039 and 49.37 with the stand-ins. This run is not part of ``tb_ring``.

At tt the bands at 0.325 V run from 4.88 GHz (code 0) to 2.20 GHz (code 7):

.. list-table::
   :header-rows: 1

   * - Band
     - 0.22 V
     - 0.2725 V
     - 0.325 V
     - 0.3775 V
     - 0.43 V
   * - 0
     - 3.881
     - 4.266
     - 4.881
     - 5.244
     - 5.424
   * - 1
     - 3.297
     - 3.634
     - 4.172
     - 4.490
     - 4.648
   * - 2
     - 2.851
     - 3.149
     - 3.625
     - 3.906
     - 4.047
   * - 3
     - 2.522
     - 2.790
     - 3.218
     - 3.471
     - 3.598
   * - 4
     - 2.243
     - 2.484
     - 2.871
     - 3.100
     - 3.214
   * - 5
     - 2.035
     - 2.255
     - 2.609
     - 2.819
     - 2.924
   * - 6
     - 1.855
     - 2.058
     - 2.384
     - 2.577
     - 2.674
   * - 7
     - 1.710
     - 1.899
     - 2.201
     - 2.381
     - 2.471

Open problems
-------------

* The gain is 4.3 to 7.6 GHz/V at 3.0 GHz over the runs above, against a plan value near 4.8 GHz/V. The tuning curve is steepest in the middle of the window and flattens above 0.38 V, so the loop must take the gain measured in the chosen band.
* The band steps are unequal because the bank is binary-weighted. At tt and 0.325 V the step is 17% between codes 0 and 1 and 8% between codes 6 and 7.
* Phase noise and jitter have not been estimated. The ring draws about 0.28 mW from ``vreg`` at 3.0 GHz at tt.
* The spacing and duty figures are systematic only. Mismatch is left to the ``match`` bench.
* The stand-in loads are about 1% lighter than the real ``obuf`` and ``divbuf`` inputs (see Results).
* Temperature moves the lock point in a fixed band by up to 31% of the window. At ff, band 4 reaches 3.0 GHz at 39% of the window at -20 C and at 70% at 105 C, because the tuning curve flattens when hot. A lock point near 75% at -20 C can therefore leave the 0.22 to 0.43 V window as the die heats, and the ``vctrl`` comparators of the loop filter must restart the band search.

Design failures
---------------

* Reset fought both halves of the inverters. The first reset put a pull-up and a pull-down of one fin on every node, and the operating point of a tt trial deck left ``n0`` at 64 mV and ``n4`` at 0.41 V. Four fins were still not enough. The enable device now opens the footer in reset, so the reset pull-downs on ``n4`` to ``n7`` fight only the main PMOS.
* Band points repeated one result. In the first sweep every band and ``vctrl`` gave the same frequency, because ngspice ``reset`` reloads the circuit and drops earlier ``alter`` commands. The testbench now sets parameters with ``alterparam`` followed by ``reset``.
* Ideal band capacitors could not meet range and overlap together. In tt, ss and ff trial runs the ratio of band 0 to band 7 was 2.9 at ss and 2.0 at ff, because the switched capacitors followed ``cap_scale`` and the rest of the node did not. The bank now uses MOS capacitors (ratio 2.2 to 2.4).
* NMOS-only MOS capacitors skewed the duty. With NMOS capacitors alone the duty of ``n0`` in band 7 was 53.7% at tt, because an NMOS capacitor only loads the node above its threshold. A matching PMOS capacitor switched to ``vreg`` brought it to 49.5%.
* The operating point failed in reset. At ss and -20 C, a trial deck with ``rst`` high at time zero stopped with "timestep too small", because ``vlow`` and the capacitor switch nodes float in reset. The band sweep now starts from the running state with ``uic``.
* The first latch check did not start from the latch. Started with ``uic``, the equal-pair state oscillated without reset at tt, because the internal nodes started at 0 V. The latch runs now solve the operating point with the ring nodes held by ``.ic``, and the state then holds without reset.
* The ``vreg`` ramp run aborted. With the real buffers in place of the stand-ins, the 110 ns start-up run at tt stopped at the reset release with "timestep too small" at a 5 ps maximum step, so ``start_ramp_ok`` read 0. It completes and oscillates at 2 ps, which the testbench now uses.
* Bands 0 and 1 barely overlapped when hot. With a 10-fin fixed footer, ``tb_ring`` at ff and 105 C gave ``overlap_min_pct`` = 8.4, because the tuning curve flattens at high temperature. A 7-fin footer widens the tuning, at the cost of a higher gain at -20 C.
* The scaled-up ring was too fast. With 64-fin inverters at 40 nm, band 0 ran at 9.4 GHz at tt, because the fixed loads no longer dominated. The main and keeper devices moved to 75 nm.
