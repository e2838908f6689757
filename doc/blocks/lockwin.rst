Lock window (``lockwin``)
=========================

The lock window tells the logic whether the last phase comparison was inside
the programmed window. It watches the detector's UP and DN. The first of the
two to rise starts a delay line, so a leading feedback starts it as well as a
leading reference. At the end of the delay the block samples UP OR DN and
holds the result on ``late`` until the next comparison. Both edges of the
reference are compared, so ``late`` is updated twice in each 4 ns period.

The delay is the detector's reset pulse plus the window. The leading signal
stays high until the lagging edge plus the reset pulse, so it is still high at
the sample exactly when the phase error exceeds the window. The reset-pulse
part of the delay is a copy of the detector's own reset loop, so it follows
the reset pulse over process, supply and temperature, and the threshold on the
phase error is the window alone.

.. table:: Ports

   ================ ========= =====================================================
   Port             Direction Description
   ================ ========= =====================================================
   ``up``, ``dn``   input     Detector outputs, each loaded by 2 NMOS and 2 PMOS
                              SLVT fins (about 0.1 fF) and its route
   ``win0``         input     Window code, low bit, VDD level
   ``win1``         input     Window code, high bit, VDD level
   ``late``         output    High when the last comparison was outside the window
   ``vdd``, ``vss`` supply    0.7 V and ground
   ================ ========= =====================================================

.. table:: Window codes

   ============= =============== =====================
   ``win1 win0`` Window          Tap (cells of 9.5 ps)
   ============= =============== =====================
   00            20 ps           1
   01            40 ps           3
   10            80 ps           7
   11            160 ps          15
   ============= =============== =====================

Operation
---------

A NOR of UP and DN, followed by two equal inverters, gives the start of the
line (``sl``) and the sampled data (``sd``). Because both come from the same
stage, the gate delay of the NOR cancels except for its rise and fall
asymmetry, which the offset stages absorb.

The line begins with a copy of the detector's reset loop: the ``both_b`` NAND,
the four reset inverters, the ``x`` NAND and the ``q`` NAND, each with the
sizes and the gate loads that it has in ``circuits/pfd.sp``. The inputs that
are fixed during a reset (``q`` on the ``x`` NAND and ``setb`` on the ``q``
NAND) are tied high. Three 8-fin inverters follow. The first stands for the
detector's ``up_n`` driver on ``q``, and together they set the 20 ps code.

The window proper is a chain of 15 cells of two inverters (2 then 5 fins).
Each cell output carries one tap gate or a 6-fin dummy, so every cell has the
same delay, about 9.5 ps at tt. The window code selects one of the taps 1, 3, 7
and 15 through four NAND gates and a NAND4, whose rising output ``ck`` passes
through one PMOS. Every code sees the same two gates.

``ck`` clocks a static master-slave flip-flop made of pass gates with weak
keepers, which holds its state for the 2 ns to the next comparison at every
corner. Its output inverter drives ``late``. The line resets on the falling
edge of ``sd``, well before the next comparison even on the 160 ps code.

The block draws only leakage and switching current. No part of it is dynamic.

Results
-------

The figures are from ``signoff sim -j 8 signoff/sahel.toml tb_lockwin`` on
commit 2c4fa72, a schematic simulation with the junction areas of
``circuits/junctions.inc`` and the 0.15 fF wire loads, twelve runs: every code
at tt, ss and ff (``make tb_lockwin CORNER=c`` runs one corner). The bench
(``benches/tb_lockwin.sp``, written by ``benches/make_tb_lockwin.py``) drives
one transistor detector from 250 MHz sources through 200 Ohm with 20 ps edges.
The detector drives the transistor pump at mid gain and the filter, as in
``tb_pfd``, and the lock window. ``late`` is loaded by the D pin of the logic's
flip-flop (see Open problems). Each run holds one window code, the deck's
parameter ``code``, which the rows step through 0 to 3.

The threshold of the code is found separately for a lagging and a leading
feedback, on rising and on falling comparisons. A first run estimates each
threshold from the time between the fall of ``sd`` and the rise of ``ck``.
Over every corner and code the thresholds lie 1.4 ps below to 0.6 ps above
that estimate. Four bisection runs then move the feedback edge inside 2 ps
either side of a point 0.5 ps below the estimate, so each threshold is known
within 0.13 ps. The first run and the bisection runs take 1 ps steps, because
the thresholds read 0.2 to 2.4 ps longer at 2 ps. A search that never sees
both outcomes, a run cut short or a missing edge counts in
``measure_failures``, which the row ``lock_window_search`` holds at zero.
``window_ps`` is the mean of the four thresholds and ``window_error_pct`` the
largest distance of any of them from the nominal window.

.. table:: Thresholds from ``tb_lockwin`` (schematic), in ps

   ======================= ================ ================ ================
   Code, comparison        tt               ss               ff
   ======================= ================ ================ ================
   20, rising, lagging     18.55            22.51            16.04
   20, falling, lagging    18.51            22.42            16.06
   20, rising, leading     18.97            23.04            16.33
   20, falling, leading    18.97            22.91            16.37
   40, mean of four        38.18            47.84            32.33
   40, least / greatest    37.79 / 38.56    47.16 / 48.53    32.10 / 32.54
   80, mean of four        76.25            96.35            63.31
   80, least / greatest    75.73 / 76.77    95.48 / 97.23    63.01 / 63.59
   160, mean of four       150.38           191.77           124.69
   160, least / greatest   149.91 / 150.87  190.79 / 192.75  124.36 / 125.01
   ``window_error_pct``    7.43             21.53            22.27
   Fixed-case misses       0                0                0
   ======================= ================ ================ ================

The twelve runs took 14 minutes of wall time on 8 cores, eight at once and
then four, with 75 ns at 1 ps steps in each run. The bench now simulates
40.5 ns at 1 ps and 32.1 ns at 3 ps a run, which takes 330 to 420 CPU-s against
693 s (ff, code 3, in runs beside others on this machine), and prints every figure and fixed case of the table exactly as
before. Until this split the window code was
stepped between comparisons in one run a corner (288 ns, 19 minutes); that
deck read the 20 ps code exactly as this one, and the later codes within
1.5 ps (160 ps at ff: 123.94 ps then, 124.69 ps now), because each code's run
now starts from the same state.

The fixed cases put the feedback 10, 30 and 60 ps late and early on rising and
falling comparisons at every code. ``late`` reads 1 exactly where the error
exceeds the nominal window (30 and 60 ps on the 20 ps code, 60 ps on the 40 ps
code) at every corner. The figure ``fixed_case_misses`` counts the cases that
do not, and the row ``lock_window_cases`` holds it at zero. The fixed cases
run on their own at 3 ps steps, which lengthen the thresholds by 1 to 6 ps and
leave every judged case at least 5 ps clear.

The delay of the chain spreads 1.54 to 1 from ff to ss, as every gate of the
kit does over these corners, against the 1.67 to 1 that plus and minus 25%
allow. The taps are therefore centred a little under the nominal windows at
tt. The worst case, the 160 ps code at ff, is 2.7 points inside the limit.
Leading comparisons read 0.3 to 2.0 ps longer than lagging ones. The cause
has not been traced.

Usable window codes
-------------------

The match bench's worst reference duty error under mismatch is 1.08% at tt,
0.84% at ss and 1.76% at ff of the 2 ns half period (``make match``, CI of
9e34d70). Each percent moves the falling comparison 20 ps against the rising
one. The loop centres the mean of the two, so in lock each comparison sits
half of that from zero: 10.8 ps at tt, 8.4 ps at ss and 17.6 ps at ff. The
20 ps code holds at least 16.0 ps at ff (table above), less than 17.6 ps, so
the logic would count every falling or rising comparison there as outside.
The 40 ps code holds at least 32.1 ps at ff, 14.5 ps above the residual, and
37.8 and 47.2 ps at tt and ss.

The least usable code is therefore 01 (40 ps) at every corner. The register's
reset value, 10 (80 ps), leaves more room for the static phase error and the
pump mismatch. The 20 ps code is usable only where the duty residual stays
under about 1.6%, which tt and ss meet and ff does not.

Open problems
-------------

* ``late`` is loaded by the D pin of ``DFFHQNx1_ASAP7_75t_R`` taken from the
  kit netlist (devices NM2 and NM14, 3 RVT fins each, and 0.13 fF of extracted
  wiring) rather than by the whole cell. The kit netlist names its transistors
  with M, which the OSDI models do not accept, and a copy renamed to N stopped
  the operating point of the comparator bench at the project's reltol of
  1e-4 (doc/design_failures.rst).
* The bench has not been run with ``wire_scale`` = 2, at the crossings of the
  corners, or with mismatch. A threshold offset of the replica against the
  detector's own reset loop moves every code by the same few picoseconds,
  which matters most on the 20 ps code.
* The search's bisection has no known-answer test with a stand-in block. Its
  fixed cases and the rule that a search must see both outcomes are the only
  checks on it.
* The block is not yet placed in ``circuits/sahel.sp``. Its line is
  ``Xlockwin up dn win0 win1 late vdd vss lockwin``, with ``win0`` and
  ``win1`` from the logic's ``win`` and ``late`` to its input.
