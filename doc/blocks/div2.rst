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
``in``    input     ``out`` of ``div57``, up to 900 MHz
``fb``    output    Feedback clock to the detector, 250 MHz in lock
``fbb``   output    Complement of ``fb``, lightly loaded
``vdd``   supply    0.665 to 0.735 V
``vss``   supply    Ground
========= ========= ==================================================

Sizing
------

The latches use single-fin ``lvt`` devices, since every edge has at least a
quarter of the 250 MHz period. Equal NMOS and PMOS passes keep the rising
and falling edges of ``s1`` alike, and ``fb`` is driven by a 2-fin inverter.
The rise and fall delays then differ by about 1.3 ps at every corner, which
is 0.03% of the 4 ns period.

Results
-------

These figures come from a schematic simulation of ``tb_div``
(``signoff sim signoff/wip_div.toml tb_div --corner CORNER``), which holds
``divbuf``, ``divbuf_dummy``, ``div57`` and ``div2`` together. The ring node
is driven by two inverters on a 0.55 V rail (0.786 VDD), the first one
AC-coupled and self-biased so that the node starts at its running mean. Each
ring node also carries an output buffer input (the real ``obuf`` with its
sampler load on the divider's node, ``obuf_dummy`` on the complement), and
``fb`` drives the ``fb`` input of the real ``pfd``.

Each of 18 runs starts the counter from one of its states with no
predecessor, waits 8 input cycles and then measures three crossings of
``fb``. A run counts as correct when both half periods equal N/2 input
cycles within 0.25 cycles. Duty comes from the nominal runs (N of 10, 12 and
14 at 2.5, 3.0 and 3.5 GHz). ``fmax_ok`` covers the three ratios at 4.5 GHz
and ``fmin_ok`` at 2.0 GHz. ``self_start_ok`` requires all 18 runs to be
correct. The delay is from the falling crossing of the ring node at VDD/2 to
the next ``fb`` edge, at 3.0 GHz.

====================================== ========= ========= =========
Figure                                 tt        ss        ff
====================================== ========= ========= =========
``ratio_n10``                          10.0006   10.0002   10.0009
``ratio_n12``                          12.0005   12.0001   12.0008
``ratio_n14``                          14.0007   14.0002   no op
``fb_duty_pct``                        49.966    49.967    no op
``fb_duty_err_pct``                    0.034     0.033     no op
``fmax_ok`` (4.5 GHz)                  1         1         0 (op)
``fmin_ok`` (2.0 GHz)                  1         1         0 (op)
``self_start_ok``                      0         1         0 (op)
``ivdd_ua``, divider at 3.0 GHz        10.5      9.61      12.1
``ivdd_dummy_ua``, one dummy           3.32      3.10      3.86
``power_mw``, divider and 7 dummies    0.024     0.021     0.029
``delay_ps``                           64.9      86.2      50.9
CPU time of the bench (s)              106       112       68
====================================== ========= ========= =========

The ratios read slightly above N because the AC-coupled biases are still
settling by a fraction of a picosecond per period. The power is well inside the 0.6 mW allocation for the divider.

Open problems
-------------

The operating point of the bench is fragile, and the ff column is not a
pass. With its clock low, the TSPC counter has floating outputs and often no
DC solution, so the bench needs ``.options rshunt=1e10`` to hold a start
state with ``.ic``. At tt one start state (1101 at ratio 5, run 12) fails to
converge, so ``self_start_ok`` reads 0. At ff (-20 C) 12 of the 18 runs fail
to converge, including the 3.5 GHz run for N of 14 and every 4.5 GHz run, so
the ff figures marked "no op" or "(op)" were not measured and signoff voids
the ff run. Every run that converged, at every corner, divided correctly.
Whether a given start state converges changes with the order of the elements
in the deck. An earlier deck that differed only in the position of one
supply source converged in all 18 runs at ff and gave the same duty error
(0.030%), but failed other runs at tt. The self-correction itself is shown
at logic level for all 16 states of each ratio.

The crossings outside CI (ss at -20 C, ff at 105 C and 0.665 V, passives of
one extreme against transistors of the other, and wire loads doubled) were
not completed. ``signoff sim --at`` refuses ``res_scale``, ``cap_scale`` and
``wire_scale`` for this deck, which uses them only inside the cells.

Design failures
---------------

* The first bench drove the ring node with two plain inverters from a sine.
  At the operating point the node sat at a rail instead of its mean, so the
  AC-coupled input started 0.25 V off its bias and drifted over 20 ns. At ss
  the ratio for N of 14 read 13.984. A self-biased first inverter fixed it.
* The operating point failed for some start states at ss and -20 C, with NaN
  on every node, in the first crossing run. Other drives of the ring node
  (a piecewise-linear source and a sine through 200 Ohm) and setting the
  start state with the clock high were tried and converged less often. This
  is open.
