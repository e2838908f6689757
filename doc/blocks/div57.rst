Divide-by-5-to-7 counter (div57)
================================

``div57`` divides the restored ring clock by 5, 6 or 7. With the final
divide-by-2 behind it, the feedback divider gives N of 10, 12 or 14. It is a
synchronous 4-bit shift register of TSPC flip-flops, clocked on the rising
edge of ``clk``, whose first bit is a function of the others. The output
duty is not 50%, because only the rising edges of ``out`` are used.

Ports
-----

========= ========= ==================================================
Port      Direction Meaning
========= ========= ==================================================
``clk``   input     Clock from ``divbuf``, full VDD swing, 1.4 to 6.6 GHz
``s0``    input     Ratio select, VDD level
``s1``    input     Ratio select, VDD level
``out``   output    Divided clock to ``div2``, one rising edge per count
``vdd``   supply    0.665 to 0.735 V
``vss``   supply    Ground
========= ========= ==================================================

====== ====== ===== ===============
``s1`` ``s0`` Ratio Output sequence
====== ====== ===== ===============
0      0      5     11000
0      1      6     111000
1      0      7     1110000
1      1      7     1110000
====== ====== ===== ===============

Operation
---------

The register bits are Q1 to Q4, and each clock edge shifts Q1 into Q2, Q2 into
Q3 and Q3 into Q4. The next Q1 is

.. math::

   Q1^{+} = \overline{Q3 + Q2\,(sel_5 + Q4) + sel_7\,Q4}

where ``sel5`` is asserted for ratio 5 and ``sel7`` for ratio 7. For ratio 5
this reduces to NOR(Q2, Q3), for 6 to NOR(Q3, Q2 Q4) and for 7 to NOR(Q3, Q4).
Each gives a single run of ones, so ``out`` (Q4, buffered) has one rising edge
per count. The plain Johnson feedback NOR(Q3) was not used for ratio 6 because
it locks up in the 0101 and 1010 loop.

All 16 states were checked at logic level for each ratio: every state reaches
the counting cycle within five clocks. The states with no predecessor (8 for
ratio 5, 6 for ratio 6 and 4 for ratio 7) are the start states of ``tb_div``,
so the transistor runs pass through every state outside the cycle.

The flip-flops are the nine-transistor TSPC type, with alternating polarity so
that the raw outputs are Q1 inverted, Q2, Q3 inverted and Q4, which is exactly
what the feedback needs without extra inverters. The feedback gate ``g`` is
static, and the NAND with Q3 inverted is merged into the first stage of the
first flip-flop. In that stage the clocked PMOS sits next to the output node
``a1``, because a data PMOS there would share charge into ``a1`` while the
clock is high. The decode of ``s0`` and ``s1`` is static.

Sizing
------

Every device is ``lvt`` at 20 nm. The data path uses single fins, since the
counter has a full clock period for each step, 150 ps even at 6.6 GHz. The
evaluating NMOS pair of each second stage has 2 fins and the output pull-down
of each third stage has 1 fin, so ``b`` falls before the output can follow the
clock, which keeps the dip on a high output short. The counter presents
20 fins of clock gates to ``divbuf``.

Feedback divider results
------------------------

The whole feedback path (``divbuf``, ``div57`` and ``div2``) is measured in one
schematic testbench, ``tb_div``. Its figures for ``divbuf`` and ``div2`` are
given in their own sections.

The runs below loaded the output buffer on the ring node with the first sampler
(32 fins and 5 fF). The testbench now carries the 31 fF sampler of the output
buffer's section, which moves the buffer's input load by under 0.1%. It has not
been run again with it.

The divider node is driven like a ring node. A 38 ps ramp (0 to 100%) from
0 V to the starved ring rail, through 200 Ohm onto 30 fF, gives edges of 31.1
ps (ff) to 35.8 ps (ss) from 10 to 90%. The bench passives follow the corner
spread, so at ss the edges are slightly slower than the ring's 35 ps, which
is the harder case for the divider. The complementary node carries
``divbuf_dummy``, and each node also carries an output buffer (the real
``obuf`` with its sampler on the divider's node, ``obuf_dummy`` on the
other). ``fb`` drives the real ``pfd`` with its reference held low. The bench
runs 24 cases, each ratio at 1.4, 3.0, 4.5, 5.5 and 6.6 GHz with a 0.35 V
swing, and at 1.4, 3.0 and 6.6 GHz with a 0.50 V swing.

Each case starts the counter from a state with no predecessor (see the
notes for integration below), runs six input cycles, and then measures one
``fb`` period from the first crossing of VDD/2. The ratio is that period over
the input period, taken over ten ring cycles, and the duty is the share of
the period above VDD/2. A case fails when the run stops short of its end
time, when ``fb`` has fewer than three crossings, or when the ratio is more
than 0.25 from N. The deck then exits with code 1, which ``signoff sim``
reports as a failed run.

Every case also measures four known waveforms with the same code: N cycles
at 40% duty from a rising crossing, N cycles at 53% from a falling crossing,
N + 1 cycles, and a level that never crosses mid-rail. They must read N and
40%, N and 53%, N + 1 counted as wrong, and no period. The pick of the worst
duty is checked with 47% and 52.5% in both orders. A failed check also fails
the run (``check_failures``). Copies of the deck with the test of the high
half inverted, the period halved, the input period doubled or the least
error picked in place of the worst each failed these checks.

The rows of the first table are ``signoff sim signoff/sahel.toml tb_div --corner
CORNER``, schematic with the junction areas of ``circuits/junctions.inc`` on every
device, at the corner's own temperature and supply. The largest ratio error is the largest distance of any of the 24 ratios
from its N. The power and delay are taken at 3.0 GHz and N = 12 with both
swings, and the CPU time is that of the whole run on a shared machine.

================== ======== =========== ============= ============= =======
Run                Correct  Largest     Power (uW)    Delay (ps)    CPU (s)
                   cases    ratio error 0.35 / 0.50 V 0.35 / 0.50 V
================== ======== =========== ============= ============= =======
tt, 25 C, 0.700 V  24 of 24 0.0009      30.1 / 28.5   81.7 / 79.5   603
ss, 105 C, 0.665 V 24 of 24 0.0020      26.9 / 25.2   108.3 / 105.5 471
ff, -20 C, 0.735 V 24 of 24 0.0009      37.3 / 34.6   63.7 / 62.1   (1)
================== ======== =========== ============= ============= =======

The second table is from the same bench before the junction areas were added
(``-j 1``, with ``--at temp=`` or ``--at vdd=`` where the row differs from the
corner's own temperature and supply). It has not been repeated.

================== ======== =========== ============= ============= =======
Run                Correct  Largest     Power (uW)    Delay (ps)    CPU (s)
                   cases    ratio error 0.35 / 0.50 V 0.35 / 0.50 V
================== ======== =========== ============= ============= =======
tt, 25 C, 0.700 V  24 of 24 0.0008      26.1 / 24.5   70.3 / 68.4   668
tt, -20 C, 0.700 V 24 of 24 0.0006      24.2 / 23.4   67.9 / 65.9   593
tt, 105 C, 0.700 V 24 of 24 0.0011      31.6 / 27.8   73.4 / 71.6   526
tt, 25 C, 0.665 V  24 of 24 0.0010      22.1 / 21.2   74.8 / 72.6   583
tt, 25 C, 0.735 V  24 of 24 0.0007      31.0 / 28.2   66.7 / 64.9   610
ss, 105 C, 0.665 V 24 of 24 0.0018      23.2 / 21.5   91.8 / 89.4   562
ss, -20 C, 0.665 V 24 of 24 0.0012      18.9 / 18.7   85.6 / 82.5   608
ss, 105 C, 0.735 V 24 of 24 0.0010      32.4 / 28.6   82.6 / 80.4   561
ff, -20 C, 0.735 V 24 of 24 0.0009      32.9 / 30.2   55.6 / 54.2   728
ff, 105 C, 0.735 V 24 of 24 0.0013      45.6 / 37.8   60.3 / 59.0   591
ff, -20 C, 0.665 V 24 of 24 0.0011      23.3 / 22.6   62.7 / 60.8   579
ff, 105 C, 0.665 V 24 of 24 0.0016      30.9 / 27.1   66.5 / 65.0   594
================== ======== =========== ============= ============= =======

With the junction areas every case divided correctly at tt and ss, from 1.4 to
6.6 GHz, and the delay at ss grew from 91.8 to 108.3 ps. The first run at ff
lost 3 of its 24 cases (N = 10 and 12 at 1.4 GHz, N = 12 at 6.6 GHz, all at
0.35 V) to an operating point that read 6e20 A from the detector's supply, after
which the transient stopped at its first step ("trouble with node ringb"). The 21
cases that ran divided correctly (largest ratio error 0.0009, 563 s of CPU time).
The detector's resized reset delay left its inner nodes free. Seeding them with
``.ic`` cleared the first failed case, but a rerun at ff with the seed, stopped
after 12 of its 24 cases, lost N = 12 at 1.4 GHz and 0.35 V in the same way,
and the 11 other cases divided correctly. The detector's ``ref`` and ``fb``
delay lines were free as well, and with them seeded at the levels that the held
inputs give, every case at ff divided correctly (the ff row above, ``signoff sim``
at commit 2725922 with the seeds, run at low priority beside the CI, so its CPU
time (1) was not taken).

Before the junction areas were added, every one of the 24 cases divided
correctly in every run. The ratios fall
short of N by at most 0.0018 input periods (0.3 ps at 6.6 GHz), far inside
the 0.25 that a miscount would exceed. The power is that of
``divbuf``, ``div57``, ``div2`` and seven ``divbuf_dummy`` copies at 3.0 GHz
and N = 12, which is far inside the 0.6 mW allocation of the divider. The
delay runs from the falling crossing of the ring node at half its swing to
the next ``fb`` crossing.

The margin outside the bench's range was checked once with the same deck in
plain ``ngspice``, with a 0.35 V swing and N of 10 and 14. At ss, 105 C and
0.665 V the divider was correct at 9.0 and 11.0 GHz. At ff, 105 C and
0.735 V it was correct at 0.5 and 0.9 GHz, so leakage from the dynamic nodes
sets no lower limit inside the band search's range.

Notes for integration
---------------------

The TSPC outputs float while ``clk`` is low. Once a deck holds ``clk`` low
through the operating point (to set a start state with ``.ic``), so do the
evaluate stack node ``bn`` of every stage whose first node ``a`` is low, the
node ``ax`` between the data and clock PMOS of such a stage, and ``an1``
when both inputs of the merged NAND are low. ``tb_div`` holds ``clk`` low
through ``c`` of ``divbuf`` and seeds every one of these nodes from the start
state:

======================= =====================================================
Node                    Seed
======================= =====================================================
``q1b q2 q3b q4``       The start state (Q1 and Q3 inverted)
``a2 a3 a4``            Q1, not Q2, Q3 (each stage's inverted data input)
``a1``                  Q3 + Q2 (sel5 + Q4) + sel7 Q4
``ax1`` to ``ax4``      Same as the stage's ``a``
``bn1`` to ``bn4``      Same as the stage's ``a``
``b1`` to ``b4``        VDD (precharged)
``an1``                 VDD when ``g`` is low, else 0 V
======================= =====================================================

With the detector and output buffers in the deck, the counter seeds alone
were not enough at -20 C. The bench also holds the AC-coupled inputs of
``divbuf`` and ``obuf`` and their dummies at the bias that a transient
operating point finds first (``optran`` with no other method, then the
defaults restored), sets ``div2`` with ``fb`` low, and holds both detector
latches clear with the node under the reset stack at 0 V. It uses a 1 GOhm
shunt on every node, which takes under 1 mV from a dynamic node in half a
cycle at 1.4 GHz. With all of these, every one of the 16 states at each
ratio reached its operating point at all twelve corner, temperature and
supply points of the results table, 576 operating points in all.

The device charges of the ASAP7 models take no part in the truncation error,
so keep ``chgtol`` near 3e-17 to let the 0.15 fF wire capacitors hold the
time step through each edge, and give every node a wire capacitor.

Design failures
---------------

* Ratio 6 divided by 5 in the first tt run at 3.0 GHz. The merged first stage
  had its clocked PMOS next to the supply, so when Q3 inverted fell while the
  clock was high, the data PMOS shared the charge of ``ax1`` into ``a1`` and
  left ``a1`` at 0.25 V, which half-discharged ``b1``. Moving the clocked PMOS
  next to ``a1`` fixed it.
* The operating point failed (NaN on every node) whenever ``clk`` sat at
  mid-rail or low, first seen in the same run. ``divbuf`` was skewed so that
  ``clk`` rests high in decks that set no start state.
* The first bench drove the ring node with two plain inverters from a sine.
  At the operating point the node sat at a rail instead of its mean, so the
  AC-coupled input started 0.25 V off its bias and drifted over 20 ns. At ss
  the ratio for N of 14 read 13.984. A self-biased first inverter in the
  drive fixed it, and the present bench starts the node at its mean instead.
* The earlier bench failed to converge in 12 of 18 runs at ff and -20 C, so
  4.5 GHz was never checked there. With only the four outputs seeded and a
  10 GOhm shunt, the operating point still failed at ss and -20 C for the
  start state 0100 (Q1 to Q4) at ratio 6, because the evaluate stacks and the
  PMOS stack nodes were left floating. Seeding them fixed that deck.
* With the detector and output buffers added, the operating point failed for
  18 of the 48 start states at ff and -20 C, and for the state 1011 at ratio
  6 at tt. Gmin stepping ended in NaN on every node, and starting with source
  stepping failed at -20 C for 41 to 48 of the 48 states. Holding the self-biased inputs,
  the toggle and the detector latches fixed all but one state at ff, -20 C
  and 0.665 V, and the 1 GOhm shunt fixed that one.
* Transient runs stopped with a collapsed time step at 1.4 GHz whenever the
  maximum step was above about 2 ps. The cause was the default ``chgtol``,
  which no wire capacitor's charge reaches, so nothing limited the step
  through an edge. A node with no capacitor at all (the output of the gate on
  ``fbb`` in the bench) failed the same way at a 5 ps step. ``chgtol`` of
  3e-17 and a wire capacitor on that node fixed both.
