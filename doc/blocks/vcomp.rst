vctrl window comparators (``vcomp``)
====================================

Two comparators watch the loop filter's control node. ``vc_hi`` is high while
``vctrl`` is above 0.43 V and ``vc_lo`` while it is below 0.22 V, the window of
the filter preset and the ring's tuning. The logic restarts the band search
after 64 consecutive reference cycles with either flag high.

The thresholds are taken from ``vreg`` by a resistor ladder, because the
regulator holds ``vreg`` within about 1% over supply and temperature while VDD
moves by 10%. A ladder of VDD, as in the filter preset, would move the 0.43 V
threshold by 21 mV at 0.665 V, more than the drift margin of the farthest lock
points.

.. table:: Ports

   ================ ========= =====================================================
   Port             Direction Description
   ================ ========= =====================================================
   ``vctrl``        input     Loop filter node, loaded by two 256-fin gates only
   ``vc_hi``        output    High while ``vctrl`` is above 0.43 V, VDD level
   ``vc_lo``        output    High while ``vctrl`` is below 0.22 V, VDD level
   ``vreg``         input     Ring supply from the regulator, 0.55 V, 0.5 uA load
   ``vdd``, ``vss`` supply    0.7 V and ground
   ================ ========= =====================================================

Operation
---------

A ladder of 1.1 MOhm from ``vreg`` gives 0.43 V (``ref_hi``) and 0.22 V
(``ref_lo``). The ratios hold over the passive spread, because all three
resistors scale together.

The high comparator has an NMOS SLVT input pair, which keeps about 0.19 V across
its tail at a 0.43 V input. The low comparator has a PMOS SLVT pair for the same
reason at 0.22 V and 0.665 V. Each pair has a current-mirror load and drives a
second stage whose device is the mirror device's size at the mirror's gate
voltage and carries half the tail current, so both stages balance at the trip
point and the systematic offset stays under 0.6 mV. An inverter restores each
output to VDD level. One resistor of 600 kOhm from VDD sets a bias of about
0.75 uA at tt. The tails run at twice that and the second-stage sinks at the
bias itself.

Every device is at 80 nm except the output inverters. The sizes are set by
mismatch (next section). The input pairs and the mirror loads set the trip
sigma, because all of them work in weak inversion and a load's offset reaches
the input at 0.7 to 0.8 of its size.

.. table:: Device sizes (fins, 80 nm unless noted)

   ============================== ============= =============
   Device                         Upper (``h``) Lower (``l``)
   ============================== ============= =============
   Input pair, SLVT               2 x 256 NMOS  2 x 256 PMOS
   Mirror load, LVT               2 x 192 PMOS  2 x 192 NMOS
   Second stage, LVT              192 PMOS      192 NMOS
   Tail                           16 NMOS       16 PMOS
   Second-stage sink              8 NMOS        8 PMOS
   Output inverter, 20 nm         2 + 2         2 + 2
   Bias diodes and mirror         8 each        8 each
   ============================== ============= =============

``vctrl`` sees only the gates of ``Nh_in`` and ``Nl_in``, a few fF against the
filter's 1.4 pF. The comparators have no designed hysteresis. Near a threshold
the ripple of ``vctrl`` may make a flag chatter, which is harmless because the
logic needs 64 consecutive cycles with a flag high before it acts.

Mismatch
--------

The inputs and loads were first sized at 128 and 96 fins. The ``match`` bench
gives the regulator its offsets too, and the regulator's ``vreg`` (1.95 mV
sigma) reaches the trips through the ladder at 0.78 and 0.40 of itself. With
that share, the first sizes read a fitted mean plus three sigma of the trip
error of 9.63, 9.50 and 10.07 mV at tt, ss and ff in the clean-clone CI of
e6294fb, against the 10 mV row. The inputs and loads were then doubled to 256
and 192 fins, which takes each device's share down by root 2. The tables below
that follow were taken on the first sizes, and the device sensitivities scale
by 0.71. On the doubled sizes, the regulator and comparators of the ``match``
bench's seeds 1 to 20 (``match.regulator_and_comparators`` at each corner's lock
point, schematic) read the fitted trip errors given in the README.

Each FinFET takes a threshold offset of 15 mV over the root of its fin count
(``sahel/mismatch.py``). ``sahel.comparators.trip_points`` places the block
alone at a ``vreg`` level and the corner's VDD, gives every device its own
offset under a seed, and sweeps ``vctrl`` at DC in 0.1 mV steps over 60 mV
either side of each ladder tap. It returns the static trips (``vc_hi`` rising
and ``vc_lo`` falling through VDD/2, both read with ``vctrl`` rising, which is
the same trip because there is no hysteresis) with the ladder's taps at that
``vreg``. A sweep that stops early, an output that does not reach 10% and 90%
of VDD at the ends of its sweep, or a trip not found once raises
``TripError``. One seed takes about 1.3 s of CPU.

The sensitivity of each trip to a one-sigma offset on each device, one device
at a time, was summed in quadrature in scratch runs of the same deck
(schematic, ``vreg`` at 0.55 V). The input pairs give 1.3 mV a device, the
loads 1.1 to 1.2 mV, the tails, second stages and sinks 0.1 mV or less.

.. table:: Trip sigma, quadrature sum of the device sensitivities (mV)

   ======================== ===== =====
   Corner                   Upper Lower
   ======================== ===== =====
   tt, 25 C, 0.70 V         2.81  2.92
   tt, -20 C, 0.665 V       2.76  2.91
   ss, 105 C, 0.665 V       2.82  2.97
   ss, -20 C, 0.665 V       2.80  2.91
   ss, -20 C, 0.735 V       2.80  2.90
   ff, -20 C, 0.735 V       2.77  2.87
   ff, 105 C, 0.735 V       2.85  2.92
   ======================== ===== =====

With the former sizes (4-fin loads, 32-fin pairs) the sum was 9.09 and 10.66 mV
at tt.

.. table:: Trip error over seeds 1 to 20, ``sahel.comparators.trip_points`` (schematic)

   ========================== =========================== ===========================
   Corner, ``vreg``           Upper: mean, sigma, worst   Lower: mean, sigma, worst
   ========================== =========================== ===========================
   tt, 0.5498 V               +0.19, 1.88, -4.75 mV (17)  +0.52, 2.15, +4.05 mV (3)
   ss, 0.5487 V               +0.54, 1.90, -4.35 mV (17)  +0.69, 2.11, +4.12 mV (3)
   ff, 0.5532 V               +0.17, 1.89, -4.84 mV (17)  +0.50, 2.16, +4.05 mV (3)
   ========================== =========================== ===========================

The error is the trip less the ladder's tap at that ``vreg``. Each corner ran
at its own temperature and VDD (tt 25 C and 0.70 V, ss 105 C and 0.665 V, ff
-20 C and 0.735 V) and at the regulator's own operating point there
(``doc/blocks/ldo.rst``). The header of these runs held what ``signoff`` puts in
a command bench's (the corner's models, ``.temp``, ``vdd``, unit passive and
wire scales, ``circuits/junctions.inc``). The 60 runs took 98 s of ngspice
CPU time. The worst seed is given in parentheses.

The 20 seeds understate the spread. Their sample sigma is 1.9 to 2.2 mV where
the quadrature sum gives 2.8 to 3.0 mV. The sum is the better estimate, because
the trips are linear in the offsets: with the former sizes the sum over the
same 20 draws predicted a sample sigma of 5.59 and 7.88 mV and a worst of
-16.12 mV (seed 17) and +15.50 mV (seed 3), and the runs gave 5.60 and 7.81 mV,
-16.15 and +15.25 mV. The draws of these seeds happen to be small on the input
pairs and loads. Three sigma of the sum is 8.3 to 8.9 mV.

Results
-------

The figures are from ``signoff sim -j 1 signoff/sahel.toml tb_vcomp --corner
c`` for c in tt, ss and ff (``make tb_vcomp CORNER=c``), a schematic
simulation with junction areas and wire loads, on the sizes above. The project
row runs every corner at -20 and 105 C and at 0.665 and 0.735 V, twelve runs in
all. ``vctrl`` is ramped from 0.15 to 0.50 V and back in 10 us each way through
the filter's 4 kOhm onto its 1.4 pF. Each output is loaded by the D pin of the
logic's flip-flop (see ``doc/blocks/lockwin.rst``). The block is run with
``vreg`` at 0.55 V, and two more copies with ``vreg`` at 0.5440 and 0.5574 V,
the lowest and highest level of ``tb_ldo`` over its corners, temperatures and
ring loads (``doc/blocks/ldo.rst``). ``threshold_error_mv`` is the largest
distance of any trip point of the three copies from 0.43 or 0.22 V. No copy
carries mismatch.

.. table:: Trip points with ``vreg`` at 0.55 V, ``tb_vcomp`` (schematic)

   ================ =========================== ===========================
   Corner           Upper, rising / falling (V) Lower, falling / rising (V)
   ================ =========================== ===========================
   tt, -20 C, 0.665 0.43129 / 0.42877           0.22105 / 0.21897
   tt, -20 C, 0.735 0.43145 / 0.42875           0.22100 / 0.21904
   tt, 105 C, 0.665 0.43141 / 0.42977           0.22118 / 0.21952
   tt, 105 C, 0.735 0.43133 / 0.42965           0.22116 / 0.21953
   ss, -20 C, 0.665 0.43145 / 0.42862           0.22115 / 0.21888
   ss, -20 C, 0.735 0.43162 / 0.42860           0.22109 / 0.21895
   ss, 105 C, 0.665 0.43149 / 0.42966           0.22124 / 0.21939
   ss, 105 C, 0.735 0.43142 / 0.42955           0.22121 / 0.21940
   ff, -20 C, 0.665 0.43112 / 0.42894           0.22095 / 0.21908
   ff, -20 C, 0.735 0.43126 / 0.42891           0.22090 / 0.21914
   ff, 105 C, 0.665 0.43129 / 0.42985           0.22112 / 0.21966
   ff, 105 C, 0.735 0.43121 / 0.42973           0.22110 / 0.21966
   ================ =========================== ===========================

A rising and a falling trip differ by 1.4 to 3.0 mV, the comparators' delay on the
ramp, against 0.4 to 1.0 mV with the former sizes. The static trips of the
DC sweeps lie within 0.55 mV of the taps. In the macro the thresholds
follow ``vreg``: 0.78 and 0.40 of its change, so the regulator's range moves
the 0.43 V threshold by -4.7 to +5.8 mV and the 0.22 V threshold by -2.4 to
+3.0 mV.

.. table:: Worst figures over the twelve runs, ``tb_vcomp``

   ============================================ ============ =================
   Figure                                       Worst        Where
   ============================================ ============ =================
   ``threshold_error_mv`` (row at most 10)      7.39         ss, -20 C, 0.735
   ``nominal_error_mv`` (``vreg`` at 0.55 V)    1.62         ss, -20 C, 0.735
   ``supply_ua`` (from VDD)                     9.02         ff, 105 C, 0.735
   ``vreg_load_ua`` (ladder)                    0.62         ff, 105 C, 0.665
   ``total_current_ua``                         9.64         ff, 105 C, 0.735
   ``leak_022_pa`` (0.215 and 0.225 V)          14.9         ff, 105 C, 0.735
   ``leak_043_pa`` (0.425 and 0.435 V)          10.7         ff, 105 C, 0.665
   ============================================ ============ =================

The leakage is read 5 mV either side of each threshold, because at the
threshold itself the comparator sits at its balance point. The bench reaches
those points by DC sweeps of 1 mV steps from 0.3 V (see "Leakage operating
point of the resized comparators" in ``doc/design_failures.rst``). At worst it
is 14.9 pA, about 6e-7 of the 25 uA pump, so it moves the static phase error by
well under 0.01 ps.

The twelve runs took 2143 s of CPU on one core (706, 762 and 675 s at tt, ss
and ff). The bench damps the trapezoidal
rule (``xmu`` 0.1) and holds the truncation error to a seventh of ngspice's
default (``trtol`` 1), without which a run at -20 C stopped with "Timestep too
small" on ``vctrl`` as a comparator tripped (see "Comparator trip at -20 C" in
``doc/design_failures.rst``). A trial with the bias doubled (300 kOhm) stopped
that way at tt, -20 C and 0.735 V even with these options, so the bias stays at
600 kOhm.

Limit of the row
----------------

The ``osc`` bench keeps the farthest lock points inside the 0.22 to 0.43 V
window over supply and temperature (``drift_margin_mv``, row ``drift_window``).
A comparator that trips inside a farthest lock point restarts a good lock. The
least drift margin was 13.8 mV on the former ring header and reads 9.89 mV (ss,
-20 C, 0.735 V) on the 2048-fin header in the clean-clone CI of e6294fb. The
row ``vctrl_window_trip`` holds the worst trip point without mismatch within
10 mV of its nominal level, and the ``match`` rows ``vctrl_window_trip_seeds``
and ``vctrl_window_trip_three_sigma`` hold the trips under mismatch to the same
10 mV.

Open problems
-------------

* The 10 mV of the rows is wider than the least drift margin (9.89 mV). No row
  judges a trip point against the lock point of the same corner, supply and
  temperature, so a part with the worst trip, the highest ``vreg`` and the
  farthest lock point on one side is not covered by a run.
* ``make loop CORNER=ss`` on commit e19824a ran the whole transistor deck with
  the 256-fin comparators and locked (``locked`` 1). ``make slice`` and ``make
  loop-full`` have not been run with them. Their operating point converges less
  readily at -20 C than the former one (``doc/design_failures.rst``, "Leakage
  operating point of the resized comparators").
* In ``circuits/sahel.sp`` the block is ``Xvc vctrl vc_hi vc_lo vreg vdd vss
  vcomp``. Its outputs are macro pins for the logic; the loop bench's settling
  run, whose oscillator is behavioural, has no ``vreg`` and so no comparators.
