Output buffer (obuf)
====================

The output buffer restores one ring node to a full VDD swing and drives the
sampling switches of one sub-ADC. Four buffers make the phases ``clk0``,
``clk90``, ``clk180`` and ``clk270``. The other four ring nodes each carry an
``obuf_dummy``, which presents the same input load, so all eight ring stages
see equal loads.

The ring node swings from 0 V to the starved ring rail, which lies between
0.35 and 0.50 V depending on band and corner, with 20 to 80% edges of 20 to
35 ps. The buffer runs from VDD. A 10 fF coupling capacitor passes the swing to
node ``x``, the input of the first inverter, and a 200 kOhm resistor from that
inverter's output back to ``x`` sets the bias, so the DC level of the ring node
has no effect on the output. Two further inverters drive the sampler. The
buffer has three inverting stages, so ``out`` is the complement of ``in``. Every
phase is inverted in the same way, which leaves the quadrature spacing
unchanged, but you must take ``clk0`` from ring node ``n4`` if it has to be in
phase with ``n0``.

Ports
-----

============ ========= ===================================================
Port         Direction Meaning
============ ========= ===================================================
``in``       input     Ring node, 0 V to a rail of 0.35 to 0.50 V, 2.4 to 3.6 GHz
``out``      output    Clock phase to one sampler, 0 V to VDD, inverted
``vdd``      supply    0.665 to 0.735 V
``vss``      supply    Ground
============ ========= ===================================================

``obuf_dummy`` has the ports ``in vdd vss`` and contains the same devices as
``obuf``. Its last inverter drives no sampler.

Sampler load
------------

Each phase drives the two sampling switches of a differential sub-ADC and the
clock route to them. The load is sized on these assumptions:

* Each sub-ADC samples at 3.0 GHz on 100 fF per side, with 8 bits of
  resolution and an input common mode of 0.25 V, plus or minus 0.1 V per side.
* The switch is an NMOS (``nmos_lvt``) whose gate the phase drives directly.
  About 150 ps of the 167 ps half period remain for tracking after the edges.
  Settling to half an LSB takes 6.2 time constants, so the time constant must
  stay under 24 ps. With 100 Ohm from the input driver, the switch must stay
  under 140 Ohm at the top of the input range (0.35 V).
* At ss, a 200-fin switch with its source at 0.35 V measures 114 Ohm (67 Ohm at
  tt), so each side has 200 fins and each phase drives 400.
* The route runs 100 um from the macro to the switches, on minimum-width
  intermediate metal at 0.2 fF/um. This is an estimate, because nothing is
  drawn, and it scales with ``wire_scale``.

============================================= ======= ======= =======
Part of the load                              tt      ss      ff
============================================= ======= ======= =======
Gate of 400 fins, source and drain at VDD/2   10.6 fF 9.8 fF  11.7 fF
Route, 100 um at 0.2 fF/um (``wire_scale`` 1) 20 fF   20 fF   20 fF
Total                                         30.6 fF 29.8 fF 31.7 fF
============================================= ======= ======= =======

With ``wire_scale`` = 2 the total is 50.6 fF at tt. The gate charge was taken
from a 0 to VDD ramp on the gate. The load of one phase is written as
follows (here ``clk0``)::

   Nsmp_clk0 vmid clk0 vmid 0 nmos_lvt l=20n nfin=400 asej={400*fin_area} adej={400*fin_area}
   + psej={400*fin_edge+end_edge} pdej={400*fin_edge+end_edge}
   Csmp_clk0 clk0 0 {20f*wire_scale}

``vmid`` is a source at VDD/2. Note that this reads the gate 15% low against
the 0.25 V common mode of the sampler (12.5 fF at tt), because less of the
channel forms with the source and drain at mid-rail. ``tb_obuf`` also drives a
second buffer into a load 5% heavier (420 fins and 21 fF), as a mismatch of
layout between two phases would give.

Operation and sizing
--------------------

Because ``x`` is AC-coupled, the feedback holds the mean of ``x`` at the mean
of the first inverter's output ``n1``, whose mean is VDD times its duty. The
loop has a gain below one, so it does not force 50%. The duty of ``n1`` comes
out at 50% only when the first inverter trips at VDD/2, and any offset of the
trip point is converted into time by the slope of ``x``. With the small and
slow swings of the starved ring, that slope is low, so the trip point of the
first stage sets most of the systematic duty error. The duty error of the
later stages adds to it directly. Stage 1 therefore mixes ``lvt`` and ``slvt``
PMOS fins: ``lvt`` alone gives a trip point that rises with temperature, and
``slvt`` alone one that falls and depends more on VDD. The ratio of stage 2
was then set so that ss and ff give the same duty.

========== ======= =================== =============================================
Stage      NMOS    PMOS                Reason
========== ======= =================== =============================================
1 (``x``)  25 fins 10 ``lvt`` fins and Trip point near VDD/2 with the least drift
                   15 ``slvt`` fins    over temperature and supply, threshold
                                       offsets sized for the falling-edge spacing
                                       (see Mismatch)
2          20 fins 38 fins             Duty centred on the ring's own edges (see
                                       Design failures)
3          90 fins 100 fins            Edges under 14 ps into the sampler at ss with
                                       wires doubled, 5% load step under 0.3 degrees
                                       at tt
========== ======= =================== =============================================

All devices are at the minimum length of 20 nm, and every other device is
``lvt``. The bias time constant is about 3 ns, and ``x`` keeps about three
quarters of the ring swing. The current through the resistor tilts ``x`` by
about 20 mV over each half-cycle, equally in both directions, so the tilt
moves neither edge relative to the other.

The dummy copies every stage of the buffer, so that the Miller charge of
each stage, which reaches ``x`` through the stages before it, is the same as
in the buffer. Only the sampler is left out. Its effect on the input load is
within 0.1% in every run below, while a copy of it would cost about 45 uW a
tap. A dummy with stage 3 left out as well draws 12.6 uW instead of 37 uW at
tt, but its input load is 0.14% low.

Testbench
---------

``tb_obuf`` drives the buffer from a 0 V to ``vring`` trapezoid at 3.0 GHz
through 500 Ohm. Its ramps last ``tring``/0.6, so that ``tring`` is the 20 to
80% edge of the ring node. ``tring`` is 35 ps and ``vring`` 0.45 V unless you
set them with ``--at``. The same drive feeds a second buffer with the 5%
heavier sampler and a dummy. All figures are taken after the bias has settled
(10 ns).

============================ ==================================================================
Figure                       Meaning
============================ ==================================================================
``rise_ps``, ``fall_ps``     20 to 80% edges of ``out``
``duty_out_pct``             Share of the period with ``out`` above VDD/2, at 3.0 GHz
``duty_out_2g4_pct``         Same at 2.4 GHz, ``_3g6`` at 3.6 GHz, ``_edge20`` with 20 ps ring
                             edges, ``_in48`` and ``_in52`` with a 48% and 52% input
``delay_ps``                 Mean of the rising and falling delays from ``in`` to ``out``
``load5_rise_ps``,           Shift of each output edge when the sampler load is 5% heavier
``load5_fall_ps``
``load5_deg``                Larger of the two shifts, in degrees at 3.0 GHz
``power_buffer_uw``,         Mean VDD power of one buffer and one dummy over six periods at
``power_dummy_uw``           3.0 GHz (``ivdd_ua`` and ``ivdd_dummy_ua`` are the currents)
``power_total_mw``           Four buffers and four dummies
``cin_ff``,                  Input load: the charge drawn from the source between the middle
``cin_dummy_ff``             of the low and high levels, over the swing
``cin_mismatch_pct``         Input load of the dummy against the buffer
``supply_sens_ps_per_mv``    Delay change for a 5 mV step of VDD, each way
``supply_jitter_pp_ps``      Peak-to-peak spread of output edge times over one period of a
                             5 mV, 100 MHz ripple on VDD
============================ ==================================================================

Every measurement starts from a value that no real measurement gives, and the
run stops with an error if any value is left unchanged, so a missed edge
never leaves an old value behind. The deck also measures fixed waveforms with
known answers in the same run (duty 48.8%, edges of 9 and 6 ps, a delay of
10 ps, edge shifts of 1 and 2 ps and of 3 and 1 ps so that each order of the
larger shift is tried, 70 uW at tt, and 1 fF), and it stops if any of them is
misread. Copies of the deck with one slip each were run once at tt (edge
thresholds swapped, rise and fall swapped, delay doubled, the smaller shift
taken as the larger, the sign of a shift flipped, charge over half the swing,
power without the supply voltage, duty from the wrong edge, ``<`` in place of
``lt`` in a check, ``{$name}`` inside the ``if`` of the larger shift, and a flat
known output with and without the starting values), and every copy stopped
with an error. A run with ``--at vring=0`` fails with "an output edge
was not found".

Results
-------

All figures below are from schematic simulations of ``tb_obuf`` with the
junction areas of ``circuits/junctions.inc`` on every device
(``signoff sim signoff/sahel.toml tb_obuf --corner CORNER``), with ``vring``
0.45 V, ``tring`` 35 ps and ``wire_scale`` 1, at the corner's own supply and
temperature, with the first stage of 10 and 4 plus 6 fins and 38 PMOS fins in
stage 2. Each run took 32 to 36 s of ngspice time.

===================================== ======= ======= =======
Figure                                tt      ss      ff
===================================== ======= ======= =======
Rise time, 20 to 80% (ps)             6.73    9.54    5.02
Fall time, 80 to 20% (ps)             5.51    7.48    4.28
Duty at 3.0 GHz (%)                   49.19   49.08   49.18
Duty at 2.4 GHz (%)                   49.35   49.27   49.32
Duty at 3.6 GHz (%)                   49.03   48.88   49.04
Duty, 20 ps ring edges (%)            49.11   48.90   49.18
Duty, 48% input (%)                   50.02   49.95   49.99
Duty, 52% input (%)                   48.36   48.20   48.37
Delay, input to output (ps)           25.8    32.5    20.4
Rising edge shift, load +5% (ps)      0.168   0.241   0.125
Falling edge shift, load +5% (ps)     0.171   0.226   0.134
Larger shift, load +5% (degrees)      0.184   0.260   0.144
Delay sensitivity to VDD (ps/mV)      0.034   0.040   0.026
Jitter, 5 mV at 100 MHz (ps pp)       0.73    0.91    0.53
Power, one buffer (uW)                89.2    76.6    111.4
Power, one dummy (uW)                 44.9    38.5    61.2
Power, four of each (mW)              0.536   0.460   0.690
Input load, buffer (fF)               1.162   1.086   1.238
Input load, dummy (fF)                1.162   1.087   1.239
Input load, dummy against buffer (%)  -0.03   0.02    0.07
===================================== ======= ======= =======

With the stage 1 of 25, 10 and 15 fins, 10 fF and 200 kOhm (commit 1fb17c2,
``signoff sim signoff/sahel.toml tb_obuf --corner tt,ss,ff``, 3.8 CPU-minutes
for the three runs), the same testbench reads:

===================================== ======= ======= =======
Figure                                tt      ss      ff
===================================== ======= ======= =======
Rise time, 20 to 80% (ps)             6.61    9.41    4.97
Fall time, 80 to 20% (ps)             5.39    7.34    4.16
Duty at 3.0 GHz (%)                   49.35   49.34   49.28
Delay, input to output (ps)           19.9    25.8    14.9
Larger shift, load +5% (degrees)      0.184   0.259   0.146
Power, one buffer (uW)                102.8   86.6    136.4
Power, one dummy (uW)                 57.9    48.0    85.5
Power, four of each (mW)              0.643   0.538   0.888
Input load, buffer (fF)               2.794   2.587   3.012
Input load, dummy against buffer (%)  0.02    -0.01   0.01
===================================== ======= ======= =======

The table above it is that of the earlier stage 1. Every edge stays under
half of the 20 ps limit. The duty on this testbench's
trapezoid drive reads 0.9 to 1.2% below 50%, as it did before the junction
areas were added, because stage 2 is centred on the ring's own slower edges
(see "Duty off centre on the ring's own edges" below). The systematic duty of
the phases is therefore judged by the ``osc`` bench, which has not been run
with the junction areas yet. Stage 2 moves the duty by about 0.1% a PMOS fin:
with 26 fins the same three runs read 49.96% (tt), 50.00% (ss) and 49.88% (ff).

At tt, four buffers and four dummies draw 0.54 mW at 3.0 GHz against the
2.0 mW allocation. A 2% error of input duty reaches the output as about
0.8%, so you must correct duty errors ahead of the buffer.

The ranges and the passives table below were taken before the junction areas
were added, with 26 PMOS fins in stage 2, and have not been rerun. The ranges
cover ``vring`` of 0.35, 0.45 and 0.50 V at the corner's own
supply and temperature and at -20 and 105 C with 0.665 and 0.735 V, which is
15 runs a corner (``--at temp=-20,105 --at vdd=0.665,0.735 --at
vring=0.35,0.45,0.5``). With ``wire_scale`` = 2 they cover the three swings at
the corner's own supply and temperature and the four ends at 0.35 V, which is
7 runs a corner. "Any duty" includes 2.4 and 3.6 GHz and 20 ps ring edges.

=============================== ============== ============== ==============
Figure                          tt             ss             ff
=============================== ============== ============== ==============
Duty at 3.0 GHz (%)             49.88 to 50.12 49.89 to 50.14 49.88 to 50.16
Any duty (%)                    49.78 to 50.14 49.74 to 50.16 49.81 to 50.19
Slowest edge (ps)               7.7            9.2            6.6
Larger shift, load +5% (deg)    0.22           0.26           0.19
Power, four of each (mW)        0.38 to 0.66   0.35 to 0.57   0.42 to 0.79
Input load, buffer (fF)         0.58 to 0.67   0.56 to 0.65   0.60 to 0.68
Dummy against buffer (%)        -0.06 to 0.08  -0.09 to 0.07  -0.08 to 0.05
Duty, wires doubled (%)         49.94 to 50.08 49.91 to 50.08 49.89 to 50.15
Any duty, wires doubled (%)     49.78 to 50.10 49.67 to 50.08 49.81 to 50.18
Slowest edge, wires doubled     10.9           13.4           9.0
(ps)
Larger shift, load +5%, wires   0.33           0.41           0.27
doubled (deg)
=============================== ============== ============== ==============

The slowest edges come at the smallest swing (0.35 V) and the highest
temperature. The supply-induced jitter is largest at ss, -20 C and 0.665 V with
0.35 V of swing (1.27 ps pp, 1.44 ps pp with wires doubled), and the delay
sensitivity there is 0.066 ps/mV.

The passives were also run against the transistors of the other extreme, on
the deck that ``signoff sim`` generated with ``res_scale`` and ``cap_scale``
edited, because ``--at`` refuses parameters that the deck itself does not use
(plain ``ngspice -b``, ``vring`` 0.35 V):

==================================== ====== ====== ===== ========
Case                                 Duty   Rise   Cin   Duty,
                                     (%)    (ps)   (fF)  20 ps
                                                         edges (%)
==================================== ====== ====== ===== ========
ss transistors, passives at 0.8      50.20  9.3    0.561 49.93
ff transistors, passives at 1.2      49.90  4.9    0.766 49.83
==================================== ====== ====== ===== ========

Mismatch
--------

The sampler samples on the falling edge of its phase, where the NMOS switch
turns off (about ``vmid`` + 0.2 V). The feedback of stage 1 holds the mean of
``n1`` at that stage's own trip point, so a threshold offset in stage 1 moves
the duty of the phase, and with it the falling edge against the rising one.
One percent of duty difference between adjacent phases moves their falling
spacing by 3.6 degrees.

The spread of the spacing was estimated from sensitivities. A scratch deck
held the ring at ss (105 C, 0.665 V) in band 2 at ``vctrl`` 0.32 V (3.04 to
3.09 GHz), with ``vreg`` from the regulator's DC output at 0.5 mA, and a real
buffer with its sampler on each of the eight ring nodes (``decks.oscillator``
with the dummies replaced). One device at a time was given a threshold offset
of three sigma (15 mV over the square root of its fins), and the rising edges
at VDD/2 and the falling edges at ``vmid`` + 0.2 V were timed against the
nominal run from 8.5 to 11 ns. The ring's devices were offset on ``n0`` only,
and the ring's rotation symmetry gives the other seven nodes. The spacing
variance is the sum of the squared one-sigma changes over every device of the
ring and the four buffers. Each run took 30 to 48 s of CPU, and a set of 19
runs about 11 CPU-minutes. These figures are schematic estimates, not
samples of the ``match`` bench.

.. table:: One-sigma shift of the clk0 buffer's own edges, ss (degrees and %)

   ======== ============================== ==============================
   Device   Stage 1 of 10, 4 and 6 fins    Stage 1 of 25, 10 and 15 fins
            rise, fall, duty               rise, fall, duty
   ======== ============================== ==============================
   ``Nn1``  +0.079, -0.515, -0.164         +0.081, -0.269, -0.098
   ``Np1``  -0.219, +0.058, +0.077         -0.097, +0.055, +0.042
   ``Np1s`` -0.288, +0.100, +0.109         -0.130, +0.087, +0.061
   ``Nn2``  -0.142, +0.042, +0.051         -0.124, +0.021, +0.040
   ``Np2``  +0.040, -0.093, -0.037         +0.019, -0.080, -0.029
   ``Nn3``  +0.012, -0.036, -0.015         +0.011, -0.032, -0.014
   ``Np3``  -0.040, +0.008, +0.014         -0.039, +0.007, +0.013
   ======== ============================== ==============================

.. table:: Sigma of each spacing and of the adjacent duty difference

   ============================== ======== ======== ======== ========
   Figure                         ss, old  ss, new  tt, new  ff, new
   ============================== ======== ======== ======== ========
   Rising spacing (degrees)       0.744    0.564    0.629    0.744
   Falling spacing (degrees)      0.857    0.570    0.543    0.645
   Adjacent duty difference (%)   0.333    0.223    0.220    0.240
   Ring's part, rise (degrees)    0.481    0.466    0.570    0.705
   Ring's part, fall (degrees)    0.393    0.379    0.415    0.542
   Buffers' part, rise (degrees)  0.567    0.316    0.266    0.238
   Buffers' part, fall (degrees)  0.762    0.426    0.351    0.351
   ============================== ======== ======== ======== ========

"Old" is the stage 1 of 10, 4 and 6 fins and the 256-fin header, "new" the
stage 1 of 25, 10 and 15 fins and the 2048-fin header (commit 1fb17c2). The
tt deck ran in band 4 at 0.34 V (25 C, 0.700 V) and the ff deck in band 4 at
0.3138 V (-20 C, 0.735 V). The tt and ff sets took 14.7 and 20.0
CPU-minutes.

With the old stage 1, ``Nn1`` gave 72% of the falling variance and the PMOS
pair of stage 1 47% of the rising variance. With the larger stage 1, the
main inverters of the ring (``Ninv_p`` and ``Ninv_n``) give 64 to 82% of the
rising variance and 41 to 64% of the falling variance over the three corners,
and ``Nn1`` 20 to 44% of the falling variance. The keepers, band capacitors
and reset devices give 3 to 8% together. The systematic spacing of the same
decks is at most 0.26 degrees rising and 0.40 degrees falling (ss), so the
mean plus three sigma of the worst spacing is at most about 2.23 degrees
rising (ff) and 2.11 degrees falling (ss) against 2.5 degrees. The adjacent
duty difference stays over its 0.17% budget. The ring alone gives
0.118%, so the buffers alone would need a stage 1 about six times the old one
to meet it. That size was not tried.

Coupling and speed
   The input load grows with stage 1, and ``Cc`` grows with it, so ``x``
   keeps the same share of the ring swing. ``Rfb`` keeps the bias time
   constant. In the same deck, eight buffers and the divider buffer drew
   1.170 mA from VDD against 1.004 mA before, at the same ``vctrl``. The
   input load slows the ring. At ss, -20 C and 0.665 V, band 0 at 0.3775 V
   ran at 3.977 GHz with the old circuits, 4.130 GHz with the wider header
   alone and 3.924 GHz with the larger buffers as well (scratch deck of the
   ring, buffers and samplers, 16 to 20 s of CPU each), so the buffers cost
   about 5% of the frequency.

Timing noise
------------

The edge noise bench (``make edge-noise CORNER=c``, schematic) holds each of
the three stages with its input at the level that puts its output at VDD/2,
with the sampler (``decks.SAMPLER``) on ``out``, and divides the output
noise, integrated from 100 kHz to 10 THz, by the square of the output slope.
The slopes come from the buffer on ``n4`` (``clk0``) in a 9 ns run of the
ring at the 3.0 GHz lock point with all its loads. The stages add in
root-sum-square.

.. table:: Output edges, edge noise bench, schematic (estimates)

   ============================== ======= ======= =======
   Figure                         tt      ss      ff
   ============================== ======= ======= =======
   ``edge_buffers_rise_fs``       156     255     109
   ``edge_buffers_fall_fs``       175     273     129
   ``edge_buffers_fs``            175     273     129
   ``edge_buffers_flicker_pct``   1.3     0.9     1.3
   ============================== ======= ======= =======

The sampling edge of a phase is its falling edge, which opens the NMOS switch,
but the source ``buffers`` (place OUTPUT) takes the worse of the two edges,
once a 3.0 GHz cycle (``edge_buffers_fs``). Most of it comes from the first
stage, whose input is the ring's slow edge. Thermal noise dominates. The
figures are estimates from simulated device noise and sensitivities. The ASAP7
cards carry no noise parameters, so the BSIM-CMG defaults set the flicker
noise. The estimate took 107, 103 and 91 s of CPU at tt, ss and ff (ngspice 45
through ``signoff sim``), and the whole bench with its lock point 209, 201 and
214 s.

Open problems
-------------

* The adjacent duty difference is estimated at 0.223% sigma at ss against the
  0.17% budget (see Mismatch). The falling and rising spacings meet their
  three-sigma share, but the estimate was not yet checked against the
  ``match`` bench's seeds with falling-edge timing.
* ``tb_obuf`` contains no mismatch. With slow ring edges, a threshold offset
  in stage 1 moves the duty more than it did with the 0.55 V ring of the first
  loop, so the ``match`` bench must show the random duty of the buffers against
  the 1.0% three-sigma allocation.
* The input load is 0.62 fF at tt. The ring bench models each buffer input as
  a 2-fin inverter gate, which draws 0.25 fF by the same measure, so the ring
  will run slower than its own bench shows.
* The delay is 30 ps at tt and the supply-induced jitter up to 1.44 ps pp,
  which the buffers share with the divider in the 2.0 ps pp allocation.
* The output duty follows the input duty at about 0.4 times. The buffer
  does not correct a duty error of the ring.
* After power-up, or in a transient that starts without an operating point,
  ``x`` needs several bias time constants of about 3 ns to reach its bias.
  Start such runs from the operating point.

Design failures
---------------

Slow edges into the sampler
   With the chain sized for the old 6 fF load (stage 3 of 15 and 16 fins), the
   30.6 fF sampler gave 28.5 and 24.1 ps edges at tt, a 5% load step cost
   0.98 degrees, and at ss with a 0.35 V swing the rise was 41.8 ps. Stage 3 was
   enlarged to 90 and 100 fins and stage 2 to 20 and 26, which gives 13.4 ps at
   ss with wires doubled and 0.20 degrees at tt, shown by ``tb_obuf --corner
   ss --at wire_scale=2``.

Duty drift with temperature
   With an all-``lvt`` stage 1 (4 and 5 fins), sizing runs of the bench gave
   duties from 49.79% at ff and -20 C to 50.45% at ss and 105 C over the swings
   and supply ends. The trip point of the first inverter rose by 6 to 7 mV from
   -20 to 105 C, and the slow ring edges turned that into duty. An ``lvt`` NMOS against an ``slvt``
   PMOS drifts the other way but moves more with VDD. Stage 1 now mixes 2
   ``lvt`` and 3 ``slvt`` PMOS fins against 5 ``lvt`` NMOS fins, which holds the
   duty within 49.88 to 50.16% at 3.0 GHz, shown by ``tb_obuf`` at every corner
   with ``--at temp=-20,105 --at vdd=0.665,0.735``.

Duty spread between ss and ff
   Centring the duty with stage 2 alone (18 PMOS fins against 20 NMOS) left ss
   0.2% above ff, because the slow edge of ``n1`` turns any imbalance of stage 2
   into time, in proportion to the corner's edge rate. The centring was moved
   to stage 1 (the third ``slvt`` fin), and stage 2 was kept at the ratio that
   gives ss and ff the same duty.

Transient stalled at ff and 105 C
   One sizing candidate with ``slvt`` devices in stage 1 never finished at ff,
   105 C and 0.665 V. The time step fell to 1e-17 s while every node stayed
   still. Raising the current tolerance from the default 1 pA to 0.1 nA cleared
   it, so the bench now sets ``abstol=1e-10``, as the deck header in
   ``sahel/spice.py`` does.

Measurements that failed silently
   In the first version of the extended bench, three slips gave wrong figures
   without an error. A failed ``meas`` kept the value of the previous run. A
   ``<`` inside ``let`` was read as a file redirection, so the known-answer
   check never evaluated. ``{$name}`` inside an ``if`` is not substituted, so
   the larger edge shift was always the rising one. Every value is now set
   before its ``meas`` and checked after it, the checks use ``lt`` in ``let``
   and plain vectors in ``if``, and the known answers catch each of these
   slips.

Edge shifts read to 0.01 ps
   A ``meas`` result keeps seven digits, so an edge time near 10 ns resolves
   only 0.01 ps, which is 5% of the shift for a 5% heavier load. The shift is
   now measured directly between the two outputs.

Duty off centre on the ring's own edges
   The ``osc`` bench at tt, with the ring driving the buffers, read 50.81 to
   51.20% on every phase over both ends of supply and temperature with 26 PMOS
   fins in stage 2, although this testbench read 49.88 to 50.16% with its
   trapezoid drive. The ring's node is near a sine at 0.37 V and 3 GHz, slower
   than the 20 to 35 ps edges of the testbench, and the ring node itself sits at
   49.7% at its mean. At tt, 105 C and 0.665 V, 22, 26 and 30 fins gave 51.50,
   50.98 and 50.49%. With 34 fins the ``osc`` bench of a clean-clone CI run read
   49.82 to 50.62% over the three corners and both ends of supply and
   temperature, highest at ff and -20 C. With 36 fins the same decks read
   50.48% at ff, -20 C and 0.665 V and 49.58% at ss, 105 C and 0.735 V, the two
   ends of that spread, so stage 2 now has 36 fins. The duty's spread over the
   corners, 0.9% with no mismatch, nearly fills the 0.5% systematic allocation
   on both sides. The figures of this section before this note were taken with
   26 fins, and with the trapezoid drive they now read about 1.2% lower.
