Output buffer (obuf)
====================

The output buffer restores one ring node to a full VDD swing and drives one
sampler. Four buffers make the phases ``clk0``, ``clk90``, ``clk180`` and
``clk270``. The other four ring nodes each carry an ``obuf_dummy``, which
presents the same input load, so all eight ring stages see equal loads.

The ring node swings from 0 V to about ``vreg`` (0.55 V) around a mean near
``vreg``/2, while the buffer runs from VDD. A 2 fF coupling capacitor passes
the swing to node ``x``, the input of the first inverter. A 1 MOhm resistor
from that inverter's output back to ``x`` biases ``x`` at the inverter's own
threshold, so the DC level of the ring node has no effect on the output. Two
further inverters drive the sampler. The buffer has three inverting stages,
so ``out`` is the complement of ``in``. Every phase is inverted in the same
way, which leaves the quadrature spacing unchanged, but you must take
``clk0`` from ring node ``n4`` if it has to be in phase with ``n0``.

Ports
-----

============ ========= ===================================================
Port         Direction Meaning
============ ========= ===================================================
``in``       input     Ring node, 0 V to about 0.55 V, 2.4 to 3.6 GHz
``out``      output    Clock phase to one sampler, 0 V to VDD, inverted
``vdd``      supply    0.665 to 0.735 V
``vss``      supply    Ground
============ ========= ===================================================

``obuf_dummy`` has the ports ``in vdd vss`` and contains the same devices as
``obuf``. Its last inverter has no sampler on its output.

Operation and sizing
--------------------

Because ``x`` is AC-coupled, the feedback holds the mean of ``x`` equal to
the mean of the first inverter's output. With fast input edges this loop has
little gain over duty, so the output duty follows the input duty and the
systematic duty depends on how evenly each stage switches. The stage sizes
were chosen so that the rising and falling delays through the chain cancel
at every corner:

========== ======= ======= ==============================================
Stage      NMOS    PMOS    Reason
========== ======= ======= ==============================================
1 (``x``)  3 fins  4 fins  Input load against delay mismatch, even edges
2          5 fins  6 fins  Fanout near 2, rise balanced against fall
3          15 fins 16 fins Edges under 20 ps at ss with wire loads doubled
========== ======= ======= ==============================================

All devices are ``lvt`` at the minimum length of 20 nm. Each fin of stage 1
adds input load, and each removed fin adds delay mismatch. At 3 fins and
4 fins the delay spread of one buffer is about 0.2 ps rms, against the
1.2 ps three-sigma allocation for the buffers in the quadrature budget. The
time constant of the bias is about 2.5 ns. The feedback current tilts ``x``
by about 28 mV over each half-cycle, equally in both directions, so the tilt
moves neither edge relative to the other.

Results
-------

The figures below come from a schematic simulation of ``tb_obuf``
(``signoff sim signoff/wip_obuf.toml tb_obuf --corner CORNER``). The input is
a 0 to 0.55 V trapezoid at 3.0 GHz with 15 ps edges through 500 Ohm, and the
output drives the sampler load (a 32-fin NMOS gate at mid-rail and 5 fF of
route). Duty is the fraction of the period that ``out`` spends above VDD/2
after the bias has settled (10 ns).

===================================== ======= ======= =======
Figure                                tt      ss      ff
===================================== ======= ======= =======
Rise time, 20 to 80% (ps)             6.7     9.7     4.9
Fall time, 80 to 20% (ps)             5.8     8.0     4.4
Duty at 3.0 GHz (%)                   49.97   50.00   49.96
Duty at 2.4 GHz (%)                   49.98   50.00   49.96
Duty at 3.6 GHz (%)                   49.97   49.99   49.95
Duty, 48% input (%)                   51.58   51.61   51.55
Duty, 52% input (%)                   48.37   48.39   48.36
Delay, input to output (ps)           17.3    22.0    13.9
Delay sensitivity to VDD (ps/mV)      0.022   0.030   0.017
Jitter, 5 mV at 100 MHz (ps pp)       0.40    0.54    0.31
VDD current, buffer (uA)              21.5    19.7    24.2
VDD current, dummy (uA)               9.0     8.2     10.8
Input load, buffer (fF)               0.470   0.448   0.497
Input load, dummy (fF)                0.471   0.448   0.497
===================================== ======= ======= =======

At tt, four buffers and four dummies draw 85 uW from VDD at 3.0 GHz, well
inside the 2.0 mW allocation. The input load is the charge drawn from the
source between the middle of the low and high levels, divided by the swing.
The duty with a 48% or 52% input shows that a 2% input error reaches the
output as about 1.6% (the output is inverted), so you must correct duty
errors ahead of the buffer. The supply-induced jitter is the peak-to-peak
spread of output edge times over one period of the ripple.

The same bench was also run at the crossings below. The duty at 3.0 GHz
stays within 49.81 to 50.04% in every case.

============================================ ====== ====== =====
Case                                         Duty   Rise   Cin
                                             (%)    (ps)   (fF)
============================================ ====== ====== =====
ss, -20 C                                    49.95  8.0    0.437
ff, 105 C, 0.665 V                           50.04  6.3    0.483
ss transistors, passives at 0.8              50.00  9.7    0.417
ff transistors, passives at 1.2              49.97  4.9    0.540
tt, wire loads doubled                       49.90  11.4   0.558
ss, wire loads doubled                       49.81  16.8   0.546
ff, wire loads doubled                       49.94  8.2    0.569
============================================ ====== ====== =====

The passive crossings were run on the generated deck with ``res_scale`` and
``cap_scale`` edited, because ``signoff sim --at`` refuses parameters that
the deck itself does not use. The wire cases use ``--at wire_scale=2``, which
also doubles the 5 fF sampler route in the bench.

Open problems
-------------

* The input load is 0.47 fF at tt. The ring bench models each buffer input
  as a 2-fin inverter gate, which draws 0.25 fF by the same measure, so the
  ring will run slightly slower than its own bench shows.
* ``tb_obuf`` contains no mismatch. The random duty and delay spread of the
  buffers are measured by the ``match`` bench.
* The output duty follows the input duty almost one for one. The buffer
  does not correct a duty error of the ring.
* After power-up, or in a transient that starts without an operating point,
  ``x`` needs about 15 ns to reach its bias. Start such runs from the
  operating point, or set ``x`` near 0.35 V with ``.ic``.

Design failures
---------------

Slow rise at ss
   The first cut (1 and 1 fins, then 2 and 2, then 6 and 7) gave a rise time
   of 20.1 ps at ss, above the 20 ps target. The last stage was too small for
   the sampler load. Stage 2 was enlarged to 3 and 4 fins and the last
   stage to 8 and 10 fins, which gave 14.6 ps, shown by
   ``tb_obuf --corner ss``.

Duty pulled low by stage 1
   With the larger later stages, the duty fell to 49.20% at ss and 49.50% at
   tt. A single-fin PMOS in stage 1 gave a slower rising edge at the input of
   the heavier stage 2. Stage 1 was widened to 2 and 3 fins and the last
   stage set to 9 and 10 fins, which brought the duty within 0.05% of 50% at
   tt, ss and ff, shown by ``tb_obuf --corner ss``.

Rise too slow with doubled wires
   At ss with ``wire_scale`` = 2 (10 fF of route), the rise time was 25.9 ps
   with a last stage of 9 and 10 fins. The last stage was enlarged to 15 and
   16 fins and stage 2 to 5 and 6 fins, which gives 16.8 ps, shown by
   ``tb_obuf --corner ss --at wire_scale=2``.

Delay mismatch close to its allocation
   A 30-seed run of the buffer alone at tt, with a threshold offset of 15 mV
   over the square root of the fin count on each device, gave a delay spread
   of 0.27 ps rms with stage 1 at 2 and 3 fins. The difference between two
   buffers then reached 1.1 ps at three sigma against 1.2 ps. Stage 1 was
   widened to 3 and 4 fins, which gave 0.21 ps rms (0.09% rms in duty) at
   the cost of 0.09 fF more input load.

Sweep runs that repeated the first run
   In the first bench, a ``foreach`` loop chose each sweep point with
   ``if $run eq 2g4``. ngspice read the names as numbers, the conditions
   failed silently, and every sweep point ran at 3.0 GHz with a 50% input.
   The bench now sets each point with its own ``alterparam`` lines.
