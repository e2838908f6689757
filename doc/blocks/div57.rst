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
``clk``   input     Clock from ``divbuf``, full VDD swing, 2.0 to 4.5 GHz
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
counter has a full clock period for each step even at 4.5 GHz. The evaluating
NMOS pair of each second stage has 2 fins and the output pull-down of each
third stage has 1 fin, so ``b`` falls before the output can follow the clock,
which keeps the dip on a high output short. The counter presents 20 fins of
clock gates to ``divbuf``.

Results
-------

See the feedback divider results in the ``div2`` section, which come from the
same bench.

Notes for integration
---------------------

The TSPC outputs float while ``clk`` is low, and the counter then has no DC
solution in ngspice (the Newton iteration ends in NaN). With ``clk`` high it
converges. ``divbuf`` is skewed so that ``clk`` rests high at the operating
point. A deck that forces ``clk`` low (for example to set a start state with
``.ic``) needs ``.options rshunt=1e10``.

Design failures
---------------

* Ratio 6 divided by 5 in the first tt run at 3.0 GHz. The merged first stage
  had its clocked PMOS next to the supply, so when Q3 inverted fell while the
  clock was high, the data PMOS shared the charge of ``ax1`` into ``a1`` and
  left ``a1`` at 0.25 V, which half-discharged ``b1``. Moving the clocked PMOS
  next to ``a1`` fixed it.
* The operating point failed (NaN on every node) whenever ``clk`` sat at
  mid-rail or low, first seen in the same run. The fix is in ``divbuf``.
