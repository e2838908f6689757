Final divide-by-2 (div2)
========================

``div2`` halves the output of ``div57`` and gives the feedback clock ``fb``
and its complement ``fbb``. Both edges of ``fb`` follow rising edges of its
input, which are exactly N/2 ring cycles apart, so ``fb`` has 50% duty
whatever the duty of ``div57``. Only the difference between the rise and fall
delays of ``div2`` remains as a duty error. This matters because the
dual-edge detector compares the falling edge of ``fb`` as well as the rising
one.

The block is a static master-slave toggle flip-flop of transmission-gate
latches. Two inverters make local ``ckb`` and ``ck`` from ``in``. The master
is open while ``ck`` is low and the slave while it is high. The slave node
``s1`` feeds back to the master input as the toggle. ``fb`` is taken from
``s1`` and ``fbb`` from ``s2`` through one inverter each.

Ports
-----

========= ========= ==================================================
Port      Direction Meaning
========= ========= ==================================================
``in``    input     ``out`` of ``div57``, up to 1.32 GHz
``fb``    output    Feedback clock to the detector, 250 MHz in lock
``fbb``   output    Complement of ``fb``, into ``fbbuf``
``vdd``   supply    0.665 to 0.735 V
``vss``   supply    Ground
========= ========= ==================================================

Sizing
------

The latches use single-fin ``lvt`` devices, since the shortest phase of
``in`` is two ring cycles (300 ps at 6.6 GHz). Equal NMOS and PMOS passes
keep the rising and falling edges of ``s1`` alike, and ``fb`` is driven by a
2-fin inverter.
The rise and fall delays then differ by about 1.3 ps at every corner, which
is 0.03% of the 4 ns period.

Results
-------

The duty of ``fb`` is measured in ``tb_div`` (see the feedback divider results
under ``div57``), from a schematic simulation, as the share of one ``fb``
period above VDD/2. The table gives the largest departure from 50% over the
24 cases of each run, which is always a case at 6.6 GHz and N = 10. At
1.4 GHz every run read 49.98 to 49.99%.

With the junction areas of ``circuits/junctions.inc`` on every device
(``tb_div`` at the corner's own temperature and supply), the largest errors
were as follows.

================== ======================
Run                Largest duty error (%)
================== ======================
tt, 25 C, 0.700 V  0.087
ss, 105 C, 0.665 V 0.061
ff, -20 C, 0.735 V 0.085
================== ======================

Before the junction areas were added, the same bench gave:

================== ======================
Run                Largest duty error (%)
================== ======================
tt, 25 C, 0.700 V  0.091
tt, -20 C, 0.700 V 0.090
tt, 105 C, 0.700 V 0.096
tt, 25 C, 0.665 V  0.090
tt, 25 C, 0.735 V  0.094
ss, 105 C, 0.665 V 0.091
ss, -20 C, 0.665 V 0.100
ss, 105 C, 0.735 V 0.105
ff, -20 C, 0.735 V 0.080
ff, 105 C, 0.735 V 0.090
ff, -20 C, 0.665 V 0.080
ff, 105 C, 0.665 V 0.085
================== ======================

The error grows with the clock frequency because it is a fixed time, the
difference between the rise and fall delays of ``div2`` given above, which is
a larger share of the shorter ``fb`` periods.

Design failures
---------------

None were met in ``div2`` itself. The bench failures are listed under
``div57``.
