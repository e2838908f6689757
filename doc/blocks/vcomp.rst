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
   ``vctrl``        input     Loop filter node, loaded by two gates only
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

The high comparator has an NMOS SLVT input pair, which keeps 0.15 V across its
tail at a 0.43 V input. The low comparator has a PMOS SLVT pair for the same
reason at 0.22 V and 0.665 V. Each pair has a current-mirror load and drives a
second stage whose device is twice the mirror device at the mirror's gate
voltage, so both stages balance at the trip point and the systematic offset
stays under 1 mV. An inverter restores each output to VDD level. One resistor
of 600 kOhm from VDD sets the bias of all six current sources, which run at
0.5 to 1 uA. The input pairs have 32 fins at 80 nm, which gives about 3.8 mV
of offset sigma under the kit's 15 mV over the root of the fin count.

``vctrl`` sees only the gates of ``Nh_in`` and ``Nl_in``. The comparators have
no designed hysteresis. Near a threshold the ripple of ``vctrl`` may make a
flag chatter, which is harmless because the logic needs 64 consecutive cycles
with a flag high before it acts.

Results
-------

The figures are from ``signoff sim -j 3 signoff/sahel.toml tb_vcomp --corner
tt,ss,ff`` (``make tb_vcomp CORNER=c``), a schematic simulation with junction
areas and wire loads. The project row runs every corner at -20 and 105 C and
at 0.665 and 0.735 V, twelve runs in all. ``vctrl`` is ramped from 0.15 to
0.50 V and back in 10 us each way through the filter's 4 kOhm onto its 1.4 pF.
Each output is loaded by the D pin of the logic's flip-flop (see
``doc/blocks/lockwin.rst``). The block is run with ``vreg`` at 0.55 V, and two
more copies with ``vreg`` at 0.5440 and 0.5574 V, the lowest and highest level
of ``tb_ldo`` over its corners, temperatures and ring loads
(``doc/blocks/ldo.rst``). ``threshold_error_mv`` is the largest distance of
any trip point of the three copies from 0.43 or 0.22 V.

.. table:: Trip points with ``vreg`` at 0.55 V, ``tb_vcomp`` (schematic)

   ================ =========================== ===========================
   Corner           Upper, rising / falling (V) Lower, falling / rising (V)
   ================ =========================== ===========================
   tt, -20 C, 0.665 0.43044 / 0.42959           0.22039 / 0.21962
   tt, -20 C, 0.735 0.43051 / 0.42952           0.22037 / 0.21965
   tt, 105 C, 0.665 0.43050 / 0.42984           0.22052 / 0.22006
   tt, 105 C, 0.735 0.43050 / 0.42971           0.22056 / 0.22012
   ss, -20 C, 0.665 0.43049 / 0.42952           0.22042 / 0.21959
   ss, -20 C, 0.735 0.43058 / 0.42945           0.22040 / 0.21963
   ss, 105 C, 0.665 0.43053 / 0.42977           0.22059 / 0.22011
   ss, 105 C, 0.735 0.43054 / 0.42966           0.22063 / 0.22018
   ff, -20 C, 0.665 0.43038 / 0.42966           0.22035 / 0.21966
   ff, -20 C, 0.735 0.43045 / 0.42959           0.22034 / 0.21969
   ff, 105 C, 0.665 0.43046 / 0.42991           0.22047 / 0.22005
   ff, 105 C, 0.735 0.43045 / 0.42977           0.22050 / 0.22010
   ================ =========================== ===========================

With ``vreg`` fixed, the trip points move by less than 0.2 mV from 0.665 to
0.735 V and from -20 to 105 C, and stay within 0.63 mV of 0.43 and 0.22 V. A
rising and a falling trip differ by 0.4 to 1.0 mV, the comparators' delay on
the ramp. In the macro the thresholds follow ``vreg``: 0.78 and 0.40 of its
change, so the regulator's range moves the 0.43 V threshold by -4.3 to
+6.3 mV and the 0.22 V threshold by -2.1 to +3.6 mV.

.. table:: Worst figures over the twelve runs, ``tb_vcomp``

   ============================================ ============ =================
   Figure                                       Worst        Where
   ============================================ ============ =================
   ``threshold_error_mv`` (row at most 10)      6.35         ss, -20 C, 0.735
   ``nominal_error_mv`` (``vreg`` at 0.55 V)    0.63         ss, 105 C, 0.735
   ``supply_ua`` (from VDD)                     5.99         ff, 105 C, 0.735
   ``vreg_load_ua`` (ladder)                    0.62         ff
   ``total_current_ua``                         6.61         ff, 105 C, 0.735
   ``leak_022_pa`` (0.215 and 0.225 V)          3.82         ff, 105 C, 0.735
   ``leak_043_pa`` (0.425 and 0.435 V)          3.01         ff, 105 C, 0.665
   ============================================ ============ =================

The leakage is read 5 mV either side of each threshold, because at the
threshold itself the comparator sits at its balance point. At ff and 105 C it
is 2.7 to 3.8 pA, about 1e-7 of the 25 uA pump, so it moves the static phase
error by well under 0.01 ps. The current from VDD is 2.9 to 6.0 uA over all
runs, and 6.6 uA with the ladder at worst.

The 12 runs took 6 minutes of wall time on four cores (``signoff sim -j 4
signoff/sahel.toml tb_vcomp``, each run with ``trtol`` 1). The bench damps the
trapezoidal rule (``xmu`` 0.1) and holds the truncation error to a seventh of
ngspice's default (``trtol`` 1), without which the run at ss, -20 C and 0.735 V
stopped with "Timestep too small" on ``vctrl`` as a comparator tripped (see
"Comparator trip at -20 C" in ``doc/design_failures.rst``).

Limit of the row
----------------

The ``osc`` bench keeps the farthest lock points at least 13.8 mV inside the
0.22 to 0.43 V window over supply and temperature (``drift_margin_mv``,
doc/design_review.rst). A comparator that trips that far inside the window
restarts a good lock. The row ``vctrl_window_trip`` therefore holds the worst
trip point within 10 mV of its nominal level, which leaves 3.8 mV of the drift
margin. The comparators' own offset under mismatch (about 3.8 mV sigma per
pair) is outside this row, because the kit has no mismatch models.

Open problems
-------------

* Mismatch has not been simulated. At three sigma the pair offset alone is
  about 11 mV, which exceeds the row, so the input pairs may need to grow or
  the thresholds to move outward once the match bench covers this block.
* In ``circuits/sahel.sp`` the block is ``Xvc vctrl vc_hi vc_lo vreg vdd vss
  vcomp``. Its outputs are macro pins for the logic; the loop bench's settling
  run, whose oscillator is behavioural, has no ``vreg`` and so no comparators.
