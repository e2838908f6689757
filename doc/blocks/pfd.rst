Phase-frequency detector (``pfd``)
==================================

The detector is the dual-edge triggered tri-state phase-frequency detector of
S. I. Ahmed and R. D. Mason, "A dual edge-triggered phase-frequency detector
architecture", Proceedings of the 2003 IEEE International Symposium on
Circuits and Systems (ISCAS 2003). Every edge of ``ref``, rising or falling,
sets UP, and every edge of ``fb`` sets DN. When both are set, a delayed reset
clears both. The loop therefore gets two phase comparisons in each 4 ns
reference period, one on the rising edges and one on the falling edges.

.. table:: Ports

   ================ ========= ======================================================
   Port             Direction Description
   ================ ========= ======================================================
   ``ref``          input     250 MHz reference from the duty corrector, VDD level
   ``fb``           input     250 MHz feedback from the divider, VDD level
   ``up``           output    High while ``ref`` leads, plus the reset pulse
   ``upb``          output    Complement of ``up``
   ``dn``           output    High while ``fb`` leads, plus the reset pulse
   ``dnb``          output    Complement of ``dn``
   ``vdd``, ``vss`` supply    0.7 V and ground
   ================ ========= ======================================================

Operation
---------

The ``ref`` and ``fb`` halves are identical. Each input drives a line of five
inverters (``d1`` to ``d5``). An AOI22 gate pulls the active-low set node
``setb`` down while ``d2`` and ``d5`` are both high, which happens only after a
rising edge, or while ``d1`` and ``d4`` are both high, which happens only after
a falling edge. Each input edge therefore gives one set pulse, three slow
inverter delays long (14 to 19 ps at tt).

The set pulse drives a set-dominant latch made of two NAND gates,
``q = NAND(setb, x)`` and ``x = NAND(q, rstb)``. A NAND of ``ref_q`` and
``fb_q`` followed by two inverters produces the active-low reset ``rstb``.
When both latches are set, ``rstb`` falls, ``x`` rises in both halves and both
latches clear. The time from the later set to the clear is the reset pulse,
which appears on both UP and DN. It keeps both pump switches fully on for
every comparison, so a phase error of 1 ps still gives 1 ps of net UP or DN
charge and there is no dead zone.

``up`` is driven from ``q`` through two inverters. ``upb`` is driven through an
always-on pass gate and one inverter, whose delay stands in for the first
inverter. The complementary edges cross within 0.6 ps of each other at every
corner, so the two switches of a current-steering pump are never both off.

Because the falling edges are compared as well, a duty error on ``ref`` or
``fb`` becomes a phase error on every falling comparison. With a 45% reference
and a 50% feedback aligned on their rising edges, the rising comparisons give
no net output and each falling comparison gives 200 ps of UP, so the loop sees
a mean error of 100 ps. The duty corrector must therefore run before the loop
is closed.

The latches have no reset pin, so the state at power-up is not defined. A
latch left set reads as one slipped comparison, which the frequency action of
the detector removes. Testbenches that need a known start must put ``.ic`` on
``xpfd.ref_q`` and ``xpfd.fb_q`` (0 V).

Changes from the original architecture
--------------------------------------

The original detector replaces each flip-flop of the conventional tri-state
detector by a dual-edge-triggered flip-flop with D tied high. In SAHEL the
following was changed for the ASAP7 FinFET process:

* Each dual-edge flip-flop is an edge-pulse generator feeding a set-reset
  latch. With D tied high, a flip-flop only has to be set on any clock edge
  and cleared by the reset, which one static gate and one latch do. The form
  with two latches of opposite clock phase and an output multiplexer was not
  used because its transparent latch, fed from a D tied high, fights the
  reset and needs a ratioed or gated reset path. There are no dynamic nodes,
  which would have to hold for 2 ns with SLVT leakage at 105 C. Rising and
  falling edges pass through the same latch and output stage, so both
  comparisons see the same delay.
* The reset delay is two inverters with 40 nm channels, sized so that the
  reset pulse stays between 30 and 50 ps at every corner with the junction
  areas of ``circuits/junctions.inc`` on every device. Gate delay in ASAP7
  spreads about 1.5 to 1 between ss and ff, which leaves under 2 ps of margin
  at each end of that window. SLVT devices are used throughout because their
  delay spreads least over the corners of the three flavours.
* The detector drives complementary outputs, with matched delay, because the
  pump steers its currents with complementary switch pairs.
* Every device except the input inverter is four times the size first
  chosen, so that the 0.15 fF wire load of each net is a small part of its
  capacitance. This also brings the small-signal gain within 4.8% of the
  large-signal gain (see the design failures below).

Sizing
------

The input inverter has 2 fins, which keeps the load on the duty corrector and
the divider near 0.25 fF. The set gate, latches and output drivers have 8 fins.
The last three inverters of each delay line have 40 nm channels, so that the
set pulse lasts until the latch has settled. The set pulse still ends 10 to
20 ps before ``rstb`` falls, so it never holds a latch against the reset at
zero error. The reset NAND and delay inverters have 4 fins. Each output drives 7 or 8
gate fins of the pump (``circuits/cp.sp``, about 0.2 fF) and 0.15 fF of wire.
The testbench loads each output with a 1.5 fF stand-in instead, so that the
pump's input stage can grow without resizing the detector.

Results
-------

The figures below are from the ``tb_pfd`` testbench, a schematic simulation
with estimated wire loads and the junction areas of ``circuits/junctions.inc``
on every device, run with ``signoff sim signoff/sahel.toml tb_pfd --corner tt``
(and ``ss``, ``ff``).
The testbench drives ``ref`` and ``fb`` at 250 MHz through 200 Ohm with 20 ps
edges. Each output drives a 56-fin NMOS gate (about 1.5 fF) in place of the pump's
switch gates. One more detector at zero error drives the real pump (mid band
and gain) and filter. The net output is the mean of (UP width minus DN width)
over two rising and two falling comparisons. The gain is taken between
-100 and +100 ps. The linearity is the largest deviation of the gain at a
smaller offset, measured from the zero point, from that gain. The dead zone
is the smallest tested offset (100, 20, 5 or 1 ps) at which the output and
every larger output has the right sign, is monotonic and has a gain within
25% of the large-signal gain. The CPU time of each run is in the last row,
taken on a shared machine.

.. table:: Results from ``tb_pfd`` (schematic simulation with junction areas)

   ============================================ ========= ========= =========
   Figure                                       tt        ss        ff
   ============================================ ========= ========= =========
   Reset pulse at zero error (ps)               37.1      47.8      30.8
   Reset pulse, shorter comparison (ps)         37.1      47.7      30.8
   Reset pulse, longer comparison (ps)          37.1      47.9      30.9
   Reset pulse into the real pump (ps)          36.8      47.5      30.4
   UP and DN skew (ps)                          0.10      0.13      0.08
   Complementary output skew (ps)               0.69      0.85      0.67
   Net output at zero error (ps)                0.14      0.17      0.12
   Net output at +1 / -1 ps (ps)                1.19 /    1.21 /    1.16 /
                                                -0.92     -0.87     -0.92
   Net output at +5 / -5 ps (ps)                5.36 /    5.39 /    5.32 /
                                                -5.04     -5.00     -5.04
   Net output at +20 / -20 ps (ps)              20.53 /   20.63 /   20.46 /
                                                -20.20    -20.23    -20.17
   Net output at +100 / -100 ps (ps)            100.65 /  100.83 /  100.54 /
                                                -100.28   -100.37   -100.20
   Gain (ps per ps)                             1.005     1.006     1.004
   Gain linearity (%)                           4.8       3.8       3.7
   Dead zone (ps)                               1         1         1
   45% ref, net on rising comparisons (ps)      0.14      0.17      0.12
   45% ref, net on falling comparisons (ps)     200.7     200.8     200.6
   45% ref, mean net (ps)                       100.4     100.5     100.3
   fb at 240 MHz, UP high (%)                   60.1      60.7      59.8
   fb at 240 MHz, DN high (%)                   1.8       2.3       1.5
   Frequency detection                          pass      pass      pass
   Supply current at zero error (uA)            19.6      19.8      22.9
   Power at zero error (mW)                     0.014     0.013     0.017
   ``ref`` input capacitance (fF)               0.25      0.22      0.29
   CPU time of the run (s)                      314       313       348
   ============================================ ========= ========= =========

The supply current includes the charging of the 1.5 fF stand-in loads. The
detector uses about 3% of the 0.5 mW that the detector, pump and duty
corrector share.

The reset pulse lies 0.4 ps inside the 30 ps limit into the real pump at ff
and 2.1 ps inside the 50 ps limit at ss. The spread of the reset loop from ff
to ss, about 1.56 to 1, leaves little more than 1 ps to share between the two
ends of the window.

The same testbench was run outside CI at the crossings of the corners, by
editing the generated deck where signoff does not offer the setting. These
runs were made before the junction areas were added, on the earlier reset
delay of four 30 nm inverters, and have not been repeated.

.. table:: Reset pulse at the corner crossings (schematic simulation)

   ====================================== =================== ================
   Condition                              Reset pulse (ps)    Dead zone (ps)
   ====================================== =================== ================
   ss, 0.665 V, -20 C                     41.3                1
   ff, 0.665 V, 105 C                     38.8                1
   ss, wire loads doubled                 53.8                1
   ff, wire loads doubled                 35.0                1
   ====================================== =================== ================

Timing noise
------------

The detector adds timing noise between an input edge and the UP or DN edge
that it sets. The edge noise bench (``make edge-noise CORNER=c``, schematic)
estimates it stage by stage. Each stage is held with its input at the level
that puts its output at VDD/2 and the other inputs of its devices at their
levels of that instant, and ``.noise`` of its output is integrated from
100 kHz to 10 THz, well above its output pole (the run fails if a 1/f^2 tail
beyond 10 THz would add 1%). This noise over the square of the output slope
at VDD/2 is the stage's spread, and the stages of a path add in
root-sum-square. The slopes come from a transient of the detector under
``ref`` and ``fb`` edges 20 ps apart, with the 20 to 80% times of the
corrector's and the divide-by-2's outputs in the same bench. A rising input
passes ``d1``, ``d2``, ``setb``, ``q``, ``up_n`` and ``up``, and a falling
input ``d1``, ``setb`` through its own stack, ``q``, ``up_n`` and ``up``. The
``fb`` side is the same with ``dn``. Each output drives a stand-in for the
pump's NAND input (3 PMOS and 4 NMOS fins). The reset edge that ends UP and
DN is common to both and is left out.

.. table:: Detector edges, edge noise bench, schematic (estimates)

   ================================ ======= ======= =======
   Figure                           tt      ss      ff
   ================================ ======= ======= =======
   ``edge_detector_ref_rise_fs``    182     255     137
   ``edge_detector_fb_rise_fs``     188     257     139
   ``edge_detector_ref_fall_fs``    222     343     158
   ``edge_detector_fb_fall_fs``     225     339     159
   ``edge_detector_rise_fs``        262     362     196
   ``edge_detector_fall_fs``        316     482     225
   ``edge_detector_fs``             290     426     211
   ``edge_detector_flicker_pct``    0.9     0.7     0.8
   ================================ ======= ======= =======

A comparison's error is the reference path's against the feedback path's, so
the two add in root-sum-square. The source ``detector`` (place REFERENCE)
takes the rising and falling comparisons in turns at 500 MHz. The stages
``q``, ``up_n`` and ``up`` (``dn`` on the feedback side) switch the same way on
both edges, so they are folded once for both (``edge_detector_common_fs``), and
the input stages stay with each kind (doc/noise.rst, "Edges at both
comparisons"). Thermal noise dominates, and flicker is under 1% of the variance.
The figures are estimates from simulated device noise and sensitivities. The
ASAP7 cards carry no noise parameters, so the BSIM-CMG defaults set the
flicker noise. The estimate took 107, 103 and 91 s of CPU at tt, ss and ff
(ngspice 45 through ``signoff sim``), and the whole bench with its lock point
209, 201 and 214 s.

Open problems
-------------

* The reset pulse has not been run at the crossings of the corners or with
  wire loads doubled since the junction areas were added. With 0.4 ps of
  margin at ff and 2.1 ps at ss, doubled wires will take ss over 50 ps, as
  they did before (53.8 ps). Mismatch has not been simulated for this block.
* An edge that arrives while the reset is active is lost. This blind zone is
  about one reset pulse plus one set pulse wide and lies near half a
  reference period of phase error. Before the junction areas were added,
  the frequency case at ss lost one comparison this way (UP high 44% of the
  time against 60% at tt). With the present reset delay it loses none at any
  corner, and the loop starts well inside this range.
* The net output at zero error is 0.12 to 0.17 ps, from the input order of
  the reset NAND. It is small against the 25 ps static phase error limit.
* The inputs were tested with 20 ps edges. Slower edges from the duty
  corrector or divider have not been tried.

Design failures
---------------

* Operating point at -20 C. The first version used a static complex gate as
  the latch, with a three-high PMOS stack in its clear path. At tt and ff at
  -20 C the operating point returned NaN and ngspice stopped with "Transient
  op failed". The reset feedback around the latch left Newton without a
  convergent path. The NAND latch replaced the complex gate, and it converges
  at every corner without any ``.ic``. Shown by the development decks that
  preceded ``tb_pfd``, at tt and ff with -20 C.
* Reset pulse spread. The first version gave 41.5 ps at ff and 71.8 ps at ss.
  Its clear path through the three-high PMOS stack slowed 2.1 times from ff to
  ss. The NAND latch, SLVT devices and short stacks brought the ratio of the
  whole loop to about 1.5. Shown by the same development decks at ss and ff.
* Falling comparisons too long. With 1-fin inverters in the delay line, the
  reset pulse of the falling comparisons was 1.5 ps longer than that of the
  rising comparisons at ss, 51.3 ps against 49.8 ps. The falling set pulse
  ended while ``q`` was still rising. The last three inverters were given
  longer channels, which made the two comparisons equal within 0.1 ps. Shown
  by ``tb_pfd`` at ss.
* Wire load sensitivity. With 1-fin and 2-fin devices, doubling the wire
  loads lengthened the reset pulse at ss from 48.4 to 65.1 ps. The small-signal
  gain was also 10 to 13% above the large-signal gain, from coupling through
  the reset NAND while both latches switch together. All devices except the
  input inverter were made four times larger. This gave 53.8 ps with doubled
  wires and a linearity of 3.3% or better. Shown by ``tb_pfd`` at ss with
  ``wire_scale`` = 2.
* Slipped first comparison. At ss and -20 C the +100 ps case read
  -1901 ps, because the operating point left the DN latch set. The testbench
  now starts every latch cleared with ``.ic``. Shown by
  ``signoff sim signoff/wip_pfd.toml tb_pfd --corner ss --at temp=-20``.
* Operating point with the pump. When the pump and filter were added to the
  testbench, the operating point at ff failed. Raising ``itl1`` to 1000 fixed
  it. Shown by ``tb_pfd`` at ff.
* Reset pulse with junction areas. With the junction areas on every device,
  the reset delay of four 30 nm inverters gave 43.3 ps at tt and 55.7 ps at
  ss. The four inverters now have 20 nm channels and the last three 6 fins.
  Two 40 nm inverters met the window too, but the operating point of
  ``tb_pfd`` failed at ff. Shown by ``tb_pfd`` at tt, ss and ff
  (doc/design_failures.rst, "Detector reset pulse too long with junction
  areas").
