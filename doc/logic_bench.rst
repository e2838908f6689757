Logic bench (logic)
===================

The logic bench closes the control logic of ``rtl/`` around a phase-domain
model of the loop, the plant, and checks what the logic does with it. Icarus
runs ``sahel_ctrl`` inside ``benches/logic/tb_logic.sv``, and Python
(``sahel/plant.py``, ``sahel/cosim.py``) owns time, the reference, the register
bus and the plant. The two exchange one reference period at a time. Every case
runs at the tt, ss and ff plant, and the reset test of ``tests/logic/`` runs
once. You run the whole bench with::

   make logic

which calls ``signoff sim signoff/sahel.toml logic``. It prints one line per case
and corner, then ``failures`` (failed checks) and ``unknown_outputs`` (output
bits that were ever X or Z in the cases, plus the reset test's count), which the
rows ``logic_bench`` and ``reset_unknowns`` hold to zero, and ``cpu_s``.

The plant
---------

The plant holds the loop filter, the regulator's start, the duty corrector, the
ring's phase and the dual-edge detector.

* The filter is C2 on ``vctrl`` and R in series with C1 to the node ``nz``. With
  a constant pump current I between events it is solved exactly: the charge
  C2 vctrl + C1 nz grows by I t, and vctrl - nz relaxes to I tau_p / C2 with
  tau_p = R C1 C2 / (C1 + C2). The preset holds both nodes at 0.2725, 0.325 or
  0.3775 V. Both are held between 0 and 0.7 V.
* The ring runs at f = f_band(vctrl) + k_reg (vreg - vreg_settled), times a
  scale that a case can step, and never below zero. f_band is the band's cubic
  fit. ``fb`` rises and falls at each half cycle of the phase f / N, which is
  integrated by Simpson's rule over steps of at most 250 ps between events, and
  each edge time is found by Newton steps on that integral to well under 1 fs.
  ``ring_rst`` freezes the phase.
* The regulator's filtered reference starts after a delay and rises with the
  fast-start switch's time constant while ``fast`` is high, and with the slow
  pole (under 100 kHz) once it opens. vreg follows the reference's share
  through the regulator's own lag, and stays at zero until the reference has
  reached the share at which the amplifier wakes. Without the fast start the
  ring therefore runs far below its band during the search (F4).
* The detector compares rising reference edges with rising ``fb`` edges and
  falling with falling, as two tri-state paths. While either path has UP high
  and none DN, the pump drives I(gain) into ``vctrl``, and the reverse for DN.
  The pump is off while ``pump_en`` is low or the preset is closed.
* ``late`` is decided at the leading edge of each comparison plus the window
  (20, 40, 80 or 160 ps by ``win``): 1 when the pulse is still high then, on
  either side (F3). It changes 0.2 ns after that point.
* The reference that the detector sees has the source's duty while ``dcc_en``
  is low. Once it rises, the duty error decays with a 100 ns time constant,
  which takes 5% under 0.1% in 400 ns, inside the corrector's 500 ns.
* ``vc_hi`` and ``vc_lo`` are ``vctrl`` above 0.43 V and below 0.22 V, updated at
  each step.

Parameters
~~~~~~~~~~

Each corner's parameters are in ``benches/logic/plant_tt.json``, ``_ss`` and
``_ff``. They are generated files: ``make plant CORNER=c`` (``benches/plant.py``)
simulates the blocks at the corner and writes the table with the command, the
corner and the commit that made it. ``sahel.plant.parameters`` builds the same
table from any set of fits, so the model bench builds its own.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Field
     - Source
   * - ``bands``
     - Cubic of each band's frequency against vctrl, ``blocks.ring_fit`` of
       ``blocks.ring_table`` (ring and buffers at the regulator's level)
   * - ``pump``
     - Mean of UP and DN for each gain code, ``blocks.pump_table``
   * - ``r``, ``c1``, ``c2``
     - ``blocks.passives`` at the corner
   * - ``k_reg``
     - Ring at the 3.0 GHz lock point with vreg 5 mV low and high
   * - ``vreg_settled``
     - Regulator's DC level at the ring's load at that point
   * - ``start``
     - ``blocks.regulator_start``: supply ramp with ``fast`` high for 256 ns, and
       without it, the ring in reset as an 11 kOhm load

The tables in the repository come from ``make plant`` at commit 07f830d, one
corner at a time on three cores (tt 243 s, ss 195 s and ff 212 s of CPU):

========================= ======== ======== ========
Figure                    tt       ss       ff
========================= ======== ======== ========
Band 0 at 50%, GHz        4.061    3.597    4.600
Band 7 at 50%, GHz        2.336    2.169    2.483
k_reg, GHz/V              3.444    3.901    2.534
Reference delay, ns       33.1     10.8     24.1
Fast-start pole, ns       18.0     58.3     6.5
Slow pole, us             6.35     8.67     4.08
Regulator lag, ns         29.9     89.1     16.8
Wake share                0.299    0.147    0.384
Largest start fit error   12.6%    32.6%    24.4%
========================= ======== ======== ========

The start fit's largest error sits on the regulator's slewing edge in the first
100 ns. By the end of the 512 settling cycles the plant's rail is within 1.1% of
its level at every corner, so the error does not reach the band search.

Co-simulation
-------------

Python starts ``vvp`` with the compiled testbench and talks to it over its
standard input and output. For each reference period it sends the input
changes with their times in picoseconds (``E time code value``) and a request to
run to the end of the period (``G time``). The testbench answers with every
change of ``lock`` (``L``) and the output vector with its mask of bits that were
ever X or Z (``O``). The period closes an eighth of a period after the reference
rises, so the logic's registered outputs reach the plant within half a
nanosecond. The bus stays on STATUS between writes, so STATUS is read every
cycle.

The run stops with an error, and the bench exits non-zero, on a compile error,
a pipe that closes, a line that does not parse, or an output bit that is X or Z.
Every case is limited by a count of reference cycles.

Cases
-----

Every case starts from reset, released at 2 ns, with the register defaults
unless it says otherwise. The model's expectations come from the plant's own
table.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Case
     - Checks
   * - ``lock_n10``, ``lock_n12``, ``lock_n14``
     - Lock within 9000 cycles. Band nearest the target at 50%, with each count
       taken on either integer around its expected value. Gain code within one
       of ``model.gain_code`` from the band's counted gain. STATUS shows lock,
       calibration done and the band. The loop closes no earlier than the
       contract's fixed cycles allow (3072). Lock comes at least 32 cycles after
       closing and within the linear model's settling from the run's own phase
       error and ``vctrl`` at closing, plus 32, plus 50% and 50 cycles.
   * - ``midway``
     - Bands scaled so the target is midway between two band centres: lock in
       one of them, calibration never failed.
   * - ``only_band0``, ``only_band7``
     - Bands scaled so the target is the end band's centre: the search picks it,
       and the lock checks above.
   * - ``no_band``
     - Bands scaled so band 0's centre is 30% below the target: STATUS reports
       the failed calibration, and lock never comes.
   * - ``fast_0p5_w80``, ``fast_0p5_w160``, ``fast_5_w80``, ``fast_5_w160``
     - From the loop's closing, the ring runs 0.5% or 5% above N f_ref whatever
       ``vctrl`` does: no lock over 2000 cycles, with the window at 80 ps (reset)
       and at 160 ps.
   * - ``reference_loss``
     - After lock the reference stops for 40 cycles: lock drops within 16 ``fb``
       edges of the last reference edge, STATUS shows the loss after its return,
       and lock comes back.
   * - ``step_13``, ``step_25``
     - After lock the ring's frequency steps by -13% (F6) or -25%. When the band
       cannot reach the target inside the window, ``vctrl`` must leave it. After
       64 cycles outside (60 to 72 accepted) the sequence restarts with the pump
       off and the preset on, ``ring_rst`` pulses, and the loop locks again in
       another band. A step that the band absorbs must not restart it.
   * - ``write_n``
     - N = 14 written while locked at 12: lock drops, the sequence restarts with
       the pump off and the preset on, and the lock checks above hold from the
       write.
   * - ``zero_count``
     - The ring does not start on its first release: ``ring_rst`` is asserted
       again (C11), then the lock checks.
   * - ``duty_45_w20``
     - 45% reference, corrector off, 20 ps window: no lock, since the falling
       edge is 200 ps off and the comparisons settle 100 ps either side.
   * - ``duty_49p12_w20``
     - 49.12% reference, corrector off, 20 ps window: lock. This is the match
       bench's worst residual (1.76% of the half period at ff), 35.2 ps on the
       falling edge, which the loop splits into 17.6 ps either side (C12). The
       plant's window is exactly 20 ps, so the case does not cover the lock
       window's spread.

The 13% step of F6 leaves ``vctrl`` inside its window when the lock point is
near the band's centre, which is what the band range of about ±20% was sized to
hold, so the 25% step is there to make the restart path run at every corner.

Results
-------

The figures below are from ``make logic`` at commit bea9b24, with the plant
tables of 07f830d. They are from the plant model, not the schematic. All 57 runs
passed every check (``failures = 0``), no output bit was ever X or Z
(``unknown_outputs = 0``, the reset test included), and the bench took 214 s of
CPU and 76 s of wall time on three workers. Each case's checks with their
figures are written to ``checks.txt`` in its run folder.

Lock from reset, with the band and gain code the logic chose:

============== ===================== ===================== =====================
Case           tt                    ss                    ff
============== ===================== ===================== =====================
``lock_n10``   14.41 us, band 6, 2   14.39 us, band 5, 4   14.26 us, band 7, 1
``lock_n12``   14.25 us, band 3, 2   14.26 us, band 2, 4   14.29 us, band 4, 1
``lock_n14``   14.39 us, band 2, 3   14.60 us, band 0, 4   14.28 us, band 2, 1
``only_band0`` 14.66 us, band 0, 3   14.54 us, band 0, 4   14.65 us, band 0, 2
``only_band7`` 14.28 us, band 7, 2   14.23 us, band 7, 4   14.36 us, band 7, 1
``zero_count`` 14.83 us, band 3, 2   14.86 us, band 2, 4   14.86 us, band 4, 1
``write_n``    26.18 us, band 2, 3   26.36 us, band 0, 4   26.13 us, band 3, 2
============== ===================== ===================== =====================

The lock time is set by the sequence. The loop closes 3516 cycles (14.06 us)
after reset with three band trials, 3598 with a fourth and 3661 after the ring's
second start in ``zero_count``, and then locks in 33 to 88 cycles, against 82 to
162 allowed by the model. In ``write_n`` the time includes the first lock at
N = 12 and the 20 cycles before the write, and the loop closes 2876 or 2958
cycles after the write.

The 13% step stays inside the window at every corner. At ss the chosen band
reaches 3.462 GHz at 0.43 V against the 3.448 GHz that the step needs, and
``vctrl`` overshoots the window for 29 cycles at most, under the 64 that
restart the sequence. The 25% step restarts the sequence after 65 cycles
outside at every corner, and the loop locks again in band 0 (tt, ss) or band 1
(ff).

Cold start in the model bench
-----------------------------

``benches/loop.py --model-only`` (the ``model`` bench) builds the plant from its
own band fits, pump currents and the rail sensitivity of its noise runs, runs
the regulator's start-up runs for the start constants, and then the cold start
(reset, N = 12, register defaults) through the same co-simulation. It prints
``lock_time_ns``, the time from the release of reset to lock, for the stretch
row ``lock_time``, with the band and gain code that the logic chose.

The ``make model`` runs at tt (commit 4644e00) and at ss and ff (2c47053), from
the model's own fits and not the committed plant tables, gave:

====== ================ ==== ========= ===========
Corner ``lock_time_ns`` Band Gain code Bench CPU
====== ================ ==== ========= ===========
tt     14230            3    2         568 s
ss     14238            2    4         568 s
ff     14270            4    1         643 s
====== ================ ==== ========= ===========

The cold start itself (two regulator runs and the co-simulation) takes a few
seconds of that.

Planted fault
-------------

``tests/faults/band_no_neighbour.patch`` makes the band search look for step 3
where its three binary trials leave step 2, so the untried neighbour of the best
band is never counted (F5). It is the ``[[fault]]`` of ``signoff/sahel.toml``
with ``fails = "spec:logic_bench"``. Applied with ``patch -p1`` to a clone of
commit bea9b24, ``make logic`` gave ``failures = 7``:

* ``only_band0`` picks band 1 at every corner (6 to 7 counts from 64), and at ff
  the gain code is also two away from the model's.
* ``lock_n14`` and ``write_n`` at ss pick band 1 where band 0 is nearer.
* ``step_25`` at ss never locks again in 9000 cycles, because band 0, the one
  band that reaches the target after the step, is never counted.

``only_band7`` still passes, because the binary trials 4, 6 and 7 reach band 7
without the neighbour.
