Divider buffer (divbuf)
=======================

``divbuf`` restores one ring node to a full VDD swing for the feedback
divider. The ring node swings from 0 V to the ring's starved rail, 0.35 to
0.50 V depending on band and corner. A 1.5 fF capacitor couples the ring node
to node ``a``, the input of a 1-fin inverter whose 2 MOhm feedback resistor
biases ``a`` at the inverter's own threshold (0.32 to 0.36 V over corners and
supply). Two more inverters follow, so ``out`` is the complement of ``in``.
The divider uses only the rising edges of ``out``, that is the falling edges
of the ring node.

The other seven ring nodes each carry a ``divbuf_dummy``, which contains every
device and wire load of ``divbuf`` with its output left open, so every ring
stage sees the same load.

Ports
-----

========= ========= ==================================================
Port      Direction Meaning
========= ========= ==================================================
``in``    input     Ring node, 0 V to 0.35 to 0.50 V, 1.4 to 6.6 GHz
``out``   output    Clock to ``div57``, 0 V to VDD, inverted
``vdd``   supply    0.665 to 0.735 V
``vss``   supply    Ground
========= ========= ==================================================

``divbuf_dummy`` has the ports ``in vdd vss``.

Sizing
------

========== ====== ====== ===================================================
Stage      NMOS   PMOS   Reason
========== ====== ====== ===================================================
1 (``a``)  1 fin  1 fin  Smallest ring load
2          3 fins 1 fin  Rests low at the operating point, see below
3          4 fins 4 fins Drives 20 fins of TSPC clock gates
========== ====== ====== ===================================================

The bias time constant is near 4 ns, more than ten times the longest half
period (357 ps at 1.4 GHz), so ``a`` droops little within a half cycle.

The second stage is skewed on purpose. At the operating point stage 1 sits at
its threshold, so an unskewed stage 2 would leave ``out`` at mid-rail, and the
TSPC counter has no DC solution with its clock there. With 3 fins of NMOS
against 1 fin of PMOS, node ``c`` rests near 30 mV and ``out`` high at every
corner. The skew only delays the falling edge of ``out``, which the counter
does not use.

Results
-------

The buffer is measured in ``tb_div`` together with ``div57`` and ``div2``
(see the feedback divider results under ``div57``), from a schematic
simulation. The input load is the mean of the absolute current into ``in``
over one ``fb`` period, divided by twice the swing and the frequency, that
is the charge drawn on each edge over the swing. It is taken at 3.0 GHz and
N = 12 for both the real buffer and the dummy.

With the junction areas of ``circuits/junctions.inc`` on every device
(``tb_div`` at the corner's own temperature and supply), the input loads
were as follows.

================== ============= =================
Run                divbuf (fF)   divbuf_dummy (fF)
                   0.35 / 0.50 V 0.35 / 0.50 V
================== ============= =================
tt, 25 C, 0.700 V  0.314 / 0.289 0.314 / 0.289
ss, 105 C, 0.665 V 0.291 / 0.271 0.291 / 0.271
ff, -20 C, 0.735 V 0.342 / 0.312 0.342 / 0.312
================== ============= =================

Before the junction areas were added, the same bench gave:

================== ============= =================
Run                divbuf (fF)   divbuf_dummy (fF)
                   0.35 / 0.50 V 0.35 / 0.50 V
================== ============= =================
tt, 25 C, 0.700 V  0.315 / 0.290 0.315 / 0.290
tt, -20 C, 0.700 V 0.314 / 0.289 0.314 / 0.289
tt, 105 C, 0.700 V 0.315 / 0.292 0.315 / 0.292
tt, 25 C, 0.665 V  0.307 / 0.284 0.307 / 0.284
tt, 25 C, 0.735 V  0.322 / 0.295 0.322 / 0.295
ss, 105 C, 0.665 V 0.292 / 0.272 0.292 / 0.272
ss, -20 C, 0.665 V 0.288 / 0.269 0.288 / 0.269
ss, 105 C, 0.735 V 0.303 / 0.281 0.303 / 0.281
ff, -20 C, 0.735 V 0.343 / 0.313 0.343 / 0.313
ff, 105 C, 0.735 V 0.341 / 0.314 0.341 / 0.314
ff, -20 C, 0.665 V 0.326 / 0.299 0.326 / 0.299
ff, 105 C, 0.665 V 0.328 / 0.303 0.328 / 0.303
================== ============= =================

The dummy matches the real buffer within 0.02% at every corner, although only
the real one drives the counter.

Timing noise
------------

The feedback edge that the detector compares carries the timing noise of
the divider buffer, the counter's output stage and the divide-by-2 (N = 12).
The edge noise bench (``make edge-noise CORNER=c``, schematic) holds each
stage on that path at its switching point, as described in the detector's
section, and divides its integrated output noise by the square of its slope.
The slopes come from a 9 ns run of the ring at the 3.0 GHz lock point with
all its loads, the counter at N = 12, the divide-by-2 and the detector's
feedback input. The path is stages 1 to 3 of ``divbuf`` on the falling ring
edge, the counter's last stage from ``b4`` to ``q4`` (clock high) and its two
output inverters, the divide-by-2's clock inverters ``ckb`` and ``ck``, the
slave's pass gates into ``s1`` (``ck`` and ``ckb`` moving together, ``m2`` at
the new and ``s3`` at the old level) and the output inverter to ``fb``. A
held stage drives a stand-in for the next block's input, because the
counter, the divide-by-2 and the detector have no operating point with their
input at mid-rail: the gates of the counter's 20 clock fins, the
divide-by-2's two clock inverters, and the detector's first two input
stages. For the same reason the counter's clocked stage from ``clk`` to
``b4`` is left out, and the divide-by-2's latch nodes ``m1`` and ``s1`` are
held at their levels before a rising input while its clock inverters are
held.

.. table:: Feedback edges, edge noise bench, schematic (estimates)

   ============================== ======= ======= =======
   Figure                         tt      ss      ff
   ============================== ======= ======= =======
   ``edge_divider_rise_fs``       742     1057    538
   ``edge_divider_fall_fs``       769     1108    558
   ``edge_divider_fs``            756     1083    548
   ``edge_divider_flicker_pct``   0.5     0.5     0.4
   ============================== ======= ======= =======

The source ``divider`` (place REFERENCE) takes the rising and falling feedback
edges in turns at 500 MHz. Every ``fb`` edge starts from a rising ``d57``, so
the stages up to the divide-by-2's clock inverters are common to both kinds
and are folded once at 500 MHz (``edge_divider_common_fs``). The pass gates
and the output inverter stay with each kind (doc/noise.rst, "Edges at both
comparisons"). Thermal noise dominates. The
figures are estimates from simulated device noise and sensitivities. The ASAP7
cards carry no noise parameters, so the BSIM-CMG defaults set the flicker
noise. The estimate took 107, 103 and 91 s of CPU at tt, ss and ff (ngspice 45
through ``signoff sim``), and the whole bench with its lock point 209, 201 and
214 s.

Design failures
---------------

* With a 200 kOhm feedback resistor, the first tt run at 3.0 GHz showed ``a``
  drooping by a large part of the swing within each half cycle, because the
  bias time constant was only about 330 ps. The resistor was raised to 2 MOhm.
* With equal fins in stage 2, the operating point of the first tt bench
  failed, and an operating point of the chain alone failed at ff, because
  ``out`` sat at mid-rail. The skewed stage 2 fixed both. Checked with an
  operating point of the chain alone at tt, ss and ff.
