Charge pump (``cp``)
====================

The charge pump is a current-steering design. The UP source (PMOS) and the
DN source (NMOS) run all the time, and their currents are steered either into
``vctrl`` or into a dummy node ``dum``. A unity-gain buffer holds ``dum`` at
``vctrl``, so the drain of each source sits at the same voltage in both switch
positions and little charge is shared when the switches move. A quarter-size
replica of one pumping branch and a second amplifier set the gate of the UP
source, so that the UP current equals the DN current at the present ``vctrl``.

.. table:: Ports

   ============================ ========= =================================================
   Port                         Direction Description
   ============================ ========= =================================================
   ``up``, ``upb``              input     UP pulse and its complement from the detector
   ``dn``, ``dnb``              input     DN pulse and its complement from the detector
   ``vctrl``                    output    Pump output into the loop filter
   ``en``                       input     High enables the pump, low steers both currents to ``dum``
   ``gain0`` to ``gain2``       input     Gain code, ``gain0`` is the LSB
   ``vdd``, ``vss``             supply    0.7 V and ground
   ============================ ========= =================================================

Every control input swings 0 to VDD.

Operation
---------

The pump current follows

.. math::

   I_{cp} = 27.6\,\mu\mathrm{A} \cdot \frac{13 + 3\,g}{25}

where *g* is the gain code, so code 0 gives 0.52 and code 7 1.36 of the
mid-code current (code 4, 27.6 uA at tt). The band code does not scale the
pump, because the ring's gain over its division ratio is nearly the same in
every band at its lock point, and the gain calibration at each start takes up
the rest. The chain is built from mirrors:

#. A self-biased reference forces the difference between the gate-source
   voltages of a 4-fin and a 32-fin NMOS across ``Rref`` (17.55 kOhm times
   ``res_scale``). This gives about 4.4 uA, 1.1 uA a fin.
#. The gain DAC mirrors the reference into 13 fixed units plus 3, 6 and 12
   switched units and sums them into an 11-fin PMOS diode.
#. A fixed 11-fin mirror of that diode feeds the 16-fin NMOS diode that
   biases the DN source 1:1.

Each switched leg has a series NMOS switch, and each fixed leg has an
always-on switch of the same size, so all legs see the same drain drop.

Because the reference current is set by a resistor of the filter's kind, the
product of pump current and filter resistance does not follow the 20% passive
spread. The voltage across ``Rref`` is proportional to absolute temperature,
so I_cp times R is 21% above typical at ss (105 C) and 11% below it at ff
(-20 C), from the mid-code currents below. The loop's gain calibration at
start-up removes this, but drift after lock does not. VDD enters through the
4 MOhm start-up trickle and the output resistance of the mirrors.

``en`` gates the four switch drives through NAND and NOR gates. With ``en`` low
both sources feed ``dum`` and no current reaches ``vctrl``. The sources and
the replica loop stay biased, so the pump is ready as soon as ``en`` rises.

Sizing
------

The steering switches are 16-fin SLVT devices because the PMOS switch has
only about 0.2 V of gate drive at ``vctrl`` = 0.20 V and the NMOS switch only
about 0.25 V at 0.45 V. The sources use 40 nm channels for output resistance.
Both amplifiers have complementary input pairs, because a single pair does
not cover 0.20 to 0.45 V at 0.665 V. In the replica amplifier the NMOS pair
(SLVT) must keep its tail below ``vbp`` at the top of the window, and the PMOS
pair must keep its tail above ``vbp`` at the bottom. The PMOS pair is RVT for
that reason. The UP source has 16 fins, which keeps ``vbp`` between the two
limits over the codes and corners. The buffer uses SLVT pairs. The replica amplifier has 4 uA
tails and 2 pF on ``vbp`` as the dominant pole. The buffer has 12 uA tails
and 0.5 pF on ``dum``. That capacitor absorbs the 1 fC of a 40 ps pulse with a
step of about 2 mV. The buffer cannot follow long pulses during acquisition,
so ``dum`` droops then. This does not matter in lock.

Each of ``up``, ``upb``, ``dn`` and ``dnb`` drives one gate input of a NAND or
NOR (3 to 6 PMOS fins and 2 to 4 NMOS fins).

Results
-------

The figures come from ``make tb_cp`` (``signoff sim signoff/sahel.toml tb_cp
--corner CORNER``, schematic with junction areas) at tt, ss and ff. DC currents
are taken with ``vctrl`` forced at 0.325 V, at mid code (gain 4) unless stated.
The mismatch is the largest of three code settings (gain 4, 0 and 7) over
``vctrl`` from 0.20 to 0.45 V in 25 mV steps. The transient drives equal 40 ps
UP and DN pulses on every reference edge (every 2 ns) into the real filter.

.. table:: ``tb_cp`` results, schematic with junction areas

   ======================= ======== ======== ======== ===========================
   Figure                  tt       ss       ff       Note
   ======================= ======== ======== ======== ===========================
   ``iup_ua``              27.62    27.95    30.81    at 0.325 V
   ``idn_ua``              27.63    27.96    30.81    at 0.325 V
   ``mismatch_max_pct``    0.18     1.70     0.09     limit 3%
   ``ien_off_na``          0.01     0.23     0.02     ``en`` low, UP asserted
   ``i_gain0_ua``          14.98    15.65    16.59    ideal 0.52 of mid
   ``i_gain7_ua``          36.49    35.45    41.05    ideal 1.36 of mid
   ``qnet_fc``             -0.020   -0.046   -0.008   net charge per comparison
   ``ripple_mv``           0.060    0.039    0.123    ``vctrl`` peak to peak
   ``ivdd_ua``             131      135      145      pump supply, pulsing
   ======================= ======== ======== ======== ===========================

The charge of one 40 ps pulse is 1.1 fC, so the net charge is 1 to 4% of it.
``ien_off_na`` is the largest current into ``vctrl`` over the window with
``en`` low. It is below the bench's ``abstol`` of 0.1 nA at tt and ff, so
read it as an upper bound. At tt the supply current is 131 uA (92 uW). The
bench prints no CPU time, and each of the three runs took one to two minutes
of wall time beside other simulations.

The model bench (``make model``) takes the pump's currents for the eight gain
codes from the same netlist. With them and the present ring, the gain
calibration held every band and lock point within its tolerance at tt, ss and
ff, and the loop's bandwidth and peaking are those of ``doc/blocks/lf.rst``.

Open problems
-------------

* The DC operating point of the pump fails at -20 C on the FF models with
  ngspice's default options (NaN during gmin and source stepping). ``tb_cp``
  sets ``.options itl1=500 abstol=1e-10 vntol=1e-5 gmin=1e-11``, and a deck
  that holds the pump will need the same.
* The crossings of the corner ranges (ss or ff transistors with the other
  end of temperature and of the passive spread) have not been run with the
  present reference and without the band DAC. With the earlier ones the
  mismatch reached 2.99% with ss transistors at 0.665 V, 105 C and low
  passives, where the UP source has the least headroom.
* The gain steps are compressed (0.54 to 1.32 of mid at tt against 0.52 to
  1.36) by the drain-voltage differences of the mirrors.
* The stability of the replica loop was checked only in the tt transient,
  where ``vbp`` stays within 0.1 mV and ``dum`` within 0.2 mV of their
  levels. No loop-gain analysis has been run.
* No mismatch (``delvtrand``) run has been made.

Design failures
---------------

Start-up inverter held on
   The reference gave 35 uA instead of 25 uA, and changing ``Rref`` barely
   moved it. The start-up inverter settled at 0.32 V, so its pull-down kept
   drawing current from the PMOS gates. It also stalled the operating point at
   other codes. The inverter was replaced by a 4 MOhm trickle into the
   reference diode. Shown by the DC sweeps of ``tb_cp`` at tt.

Replica amplifier offset at the bottom of the window
   The replica node sat 15 to 26 mV above ``vctrl`` at 0.20 V, giving 1.8%
   mismatch. The NMOS mirror of the PMOS half sat at 0.25 V while the output
   was at 0.39 V. The mirror was changed to RVT devices, which sit near the
   output level. Shown by a scratch DC sweep at tt.

Amplifier output out of range
   With a 24-fin UP source, ``vbp`` rose to 0.44 V at gain 0, the PMOS input
   pair lost its drain headroom, and the mismatch reached 3.2% at 0.20 V. The
   UP source was cut to 12 fins. Shown by ``tb_cp`` at tt, code gain 0.

Mismatch at FF and 105 C
   With SLVT in the PMOS pair of the replica amplifier, ``tb_cp`` at ff and
   105 C gave 5.6% at gain 0 (3.3% with LVT). The low threshold at hot FF put
   the pair's tail too close to ``vbp``. The pair was changed to RVT and the
   UP source set to 16 fins (12 and 20 were worse at ss), which gave 1.6%.
   Shown by ``tb_cp --corner ff --at temp=105``.

Floating ``vctrl`` in the DC sweeps
   The DC sweeps failed with a singular matrix at the filter node of the
   transient pump, which floats in DC. The bench holds that node at 0.325 V
   through 10 MOhm, which draws well under 1 nA in the transient because
   ``vctrl`` stays near 0.325 V. Shown by ``tb_cp`` at tt. A deck that holds
   the pump must likewise give ``vctrl`` a DC value, by ``.ic`` or by the
   filter preset.

Operating point at -20 C
   ``tb_cp`` at ff failed before the first sweep point with NaN node voltages.
   Breaking the buffer loop removed the failure, but no circuit change that
   kept the buffer did. The bench options above were adopted. Shown by
   ``tb_cp`` at ff.
