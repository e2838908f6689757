Divider buffer (divbuf)
=======================

``divbuf`` restores one ring node, which swings from 0 V to about ``vreg``
(0.55 V), to a full VDD swing for the feedback divider. A 1.5 fF capacitor
couples the ring node to node ``a``, the input of a 1-fin inverter whose
2 MOhm feedback resistor biases ``a`` at the inverter's own threshold (0.33 to
0.35 V). Two more inverters follow, so ``out`` is the complement of ``in``.
The divider uses only the rising edges of ``out``, that is the falling edges
of the ring node.

The other seven ring nodes each carry a ``divbuf_dummy``, which contains the
same devices with its output unloaded, so every ring stage sees the same load.

Ports
-----

========= ========= ==================================================
Port      Direction Meaning
========= ========= ==================================================
``in``    input     Ring node, 0 V to about 0.55 V, 2.0 to 4.5 GHz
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

The coupling capacitor keeps about 75% of the ring swing on ``a``, and the
ring node sees about 0.35 fF in series (an estimate from the capacitor ratio,
not a measurement). The bias time constant is near 4 ns, more than ten times
the longest half period, so ``a`` droops little within a half cycle.

The second stage is skewed on purpose. At the operating point stage 1 sits at
its threshold, so an unskewed stage 2 would leave ``out`` at mid-rail, and the
TSPC counter has no DC solution with its clock there. With 3 fins of NMOS
against 1 fin of PMOS, node ``c`` rests near 30 mV and ``out`` high at every
corner. The skew only delays the falling edge of ``out``, which the counter
does not use.

Results
-------

The buffer is measured inside ``tb_div`` with ``div57`` and ``div2``, see the
``div2`` section. In that bench the dummy draws the current given there, and
the real buffer is included in the divider supply current.

Open problems
-------------

The input capacitance was not measured with a charge or AC method. The real
and dummy buffers differ only in the load on the last stage, which is two
stages away from the ring node.

Design failures
---------------

* With a 200 kOhm feedback resistor, the first tt run at 3.0 GHz showed ``a``
  drooping by a large part of the swing within each half cycle, because the
  bias time constant was only about 330 ps. The resistor was raised to 2 MOhm.
* With equal fins in stage 2, the operating point of the first tt bench
  failed, and an operating point of the chain alone failed at ff, because
  ``out`` sat at mid-rail. The skewed stage 2 fixed both. Checked with an
  operating point of the chain alone at tt, ss and ff.
