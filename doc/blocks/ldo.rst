Ring regulator (ldo)
====================

The regulator supplies the ring oscillator rail ``vreg`` at 0.55 V from VDD
(0.665 to 0.735 V). The ring frequency is proportional to ``vreg``, so the
rail is set by a reference that does not follow VDD, temperature or the
passive spread. A resistive divider of VDD would move ``vreg`` by 10.5% over
the supply range, so it is not used. A five-transistor OTA drives a PMOS
pass device, and 100 pF on ``vreg`` inside the block absorbs the ring's
current spikes. One NMOS branch beside them cancels part of the supply
ripple that the pass device lets through.

Ports
-----

============ ========= ===================================================
Port         Direction Meaning
============ ========= ===================================================
``vreg``     output    Ring supply, 0.55 V, 2 to 5 mA
``fast``     input     Fast start, VDD level, high shorts the filter resistor
``vdd``      supply    0.665 to 0.735 V
``vss``      supply    Ground
============ ========= ===================================================

The ``fast`` input presents about 0.3 fF (three small gates) to the logic.

Operation
---------

The reference is the threshold difference between an ``nmos_rvt`` and an
``nmos_slvt`` device. The two devices form a self-biased loop with a PMOS
mirror, and the difference of their gate-source voltages appears across
``Rdvt``. This sets a current of 1.2 uA per branch. A copy of 9.6 uA into
``Rref`` gives 0.31 V at ``vr``. Because ``vr`` is a current times a
resistor ratio, it does not move with the passive spread. The flavour gap
is nearly constant over process and temperature in the kit's models (128 to
130 mV at 0.3 uA per fin over every corner and -20 to 105 C). The body
effect on the ``slvt`` device, whose source sits at 0.12 V, adds a drift of
its own. A fin ratio of 3 to 2 between the two devices adds a small PTAT
term that cancels it. The mirror is cascoded and biased by ``Rcas``, which
keeps 0.12 V across the mirror devices and leaves headroom at 0.665 V. A
start-up branch (``Rsu``, ``Nsu1``, ``Nsu2``) pulls the cascode gate down
while the core carries no current and lets go once ``nb`` rises.

``vr`` passes through ``Rflt`` and ``Cflt`` (6.4 MOhm, 0.5 pF, a pole near
50 kHz) into the OTA. While ``fast`` is high, a transmission gate shorts
``Rflt``, so ``Cflt`` follows ``vr`` with a time constant near 20 ns. The logic holds
``fast`` high for the first 64 reference cycles (256 ns) after reset. When
``fast`` falls, the filter already holds the final value and ``vreg`` stays
where it is. Without the switch the filter would need several microseconds.
A run with ``fast`` held low left ``vreg`` at 0.32 V after 2.8 us.

The OTA has an ``slvt`` input pair with an 8.4 uA tail mirrored from the
core. It compares ``vf`` with ``fb``, which is ``vreg`` divided by ``Rfa``
and ``Rfb`` (9 uA). The pass device is 4800 fins of ``pmos_slvt`` at
``l=40n``. At 3 mA it runs below threshold, which keeps its output
conductance near 0.9 mA/V per mA, and it still carries 5.4 mA at 0.665 V
and 105 C at the slow corner. The dominant pole is set by ``Ccomp`` (10 pF
from the pass gate to VDD). The same capacitor holds the pass gate to VDD at
100 MHz, so supply ripple does not reach the gate-source voltage. ``Cff``
across ``Rfa`` adds a zero near 6 MHz for phase margin at light load.

Supply ripple still reaches ``vreg`` through the output conductance of the
pass device. An NMOS (``Ncan``, 100 uA) from ``vreg`` to ground has its gate
AC-coupled to VDD by ``Ccan`` and biased through ``Rcan``. When VDD rises it
draws extra current that cancels the extra current through the pass device.
Its gm (2.4 mA/V) is matched to the pass device output conductance at 3 mA.
Above the coupling corner near 0.8 MHz this raises the rejection at 100 MHz
from about 25 dB to 42 dB at tt.

Results
-------

All figures are schematic simulations of ``benches/tb_ldo.sp``, run with
``signoff sim signoff/wip_ldo.toml tb_ldo --corner CORNER``. The load is a
transistor stand-in for the ring (a diode-connected NMOS drawing 3 mA at
0.55 V, with about 90 Ohm incremental resistance, like a ring). The supply ramps from 0 V in
10 ns through 0.5 Ohm, and ``fast`` is high until 256 ns. The final value of
``vreg`` is the operating point. Supply rejection is an AC analysis at that
point. Line regulation and dropout are operating points at 0.665 and
0.735 V. The temperature figure is the spread of ``vreg`` at -20 C, the
corner's own temperature and 105 C.

============================== ======== ======== ======== =============
Figure                         tt       ss       ff       Unit
============================== ======== ======== ======== =============
``vreg_v``                     0.5500   0.5512   0.5528   V
``iload_ma`` (stand-in)        2.93     2.23     3.94     mA
``iq_ua``                      145      121      183      uA
``vreg_settle_ns`` (1%)        447      648      297      ns
``vreg_at_2us_err_pct``        -0.004   -0.077   -0.017   %
``vreg_line_pct``              0.97     1.02     0.98     % (0.665 to 0.735 V)
``vreg_temp_pct``              0.59     0.33     0.15     % (-20 to 105 C)
``dropout_err_pct``            -0.35    -0.64    -0.28    % at 0.665 V
``iload_full_ma``              7.1      5.4      9.4      mA
``psrr_1mhz_db``               32.7     17.1     37.7     dB
``psrr_10mhz_db``              31.1     12.6     32.0     dB
``psrr_100mhz_db``             42.3     26.0     37.3     dB
``load_step_mv`` (1 mA)        52.6     45.7     54.9     mV
``load_reg_mv`` (1 mA)         0.53     2.12     0.37     mV
``spike_ripple_mv``            2.2      2.0      3.9      mV peak to peak
============================== ======== ======== ======== =============

The corners are tt (0.7 V, 25 C, nominal passives), ss (0.665 V, 105 C,
passives +20%) and ff (0.735 V, -20 C, passives -20%). The line regulation
is the whole change of ``vreg`` from 0.665 to 0.735 V, so every corner lies
within plus or minus 0.6%. The dropout figure is the change of ``vreg`` at
0.665 V when the load rises from the nominal stand-in to ``iload_full_ma``.
The spike figure is taken with 6 GHz current pulses added to the load
(about 2 mA on average). The bench takes about 15 s of CPU at each corner.

The same bench was run once at the crossings of the ranges, with the
passive and temperature values edited in a copy of the deck. ``vreg`` stays
between 0.544 and 0.557 V in all of them. With ``--at temp`` at -20, 25 and
105 C, each process corner gives ``vreg`` between 0.548 and 0.554 V, and
the rejection at 100 MHz is under 30 dB only at ss and 105 C.

=========================================== ======== ======== ==========
Crossing                                    vreg V   PSRR     Settle ns
                                                     100 MHz
                                                     dB
=========================================== ======== ======== ==========
ss, -20 C, 0.665 V                          0.5494   35.7     698
ff, 105 C, 0.665 V, passives -20%           0.5480   19.2     283
ss transistors, passives -20%               0.5440   26.1     302
ff transistors, passives +20%               0.5570   70.0     638
=========================================== ======== ======== ==========

The loop gain was measured in a copy of the regulator with the loop broken
at ``fb``. Between 2 and 7 mA of load the phase margin is 79 to 98
degrees at every corner, and the unity-gain frequency is 1.2 to 13.5 MHz.
Near 0.8 mA (0.6 to 1.1 mA, depending on the corner) the margin is 58 to
78 degrees. At 0.1 mA it falls to 30 degrees at tt and 29 degrees at ff.
The load steps in the bench show no ringing.

The output noise at tt is 315 nV/rtHz at 100 kHz, 50 nV/rtHz at 1 MHz,
13 nV/rtHz at 10 MHz and 0.6 nV/rtHz at 100 MHz (``.noise`` at the operating
point). Below 1 MHz it comes mostly from ``Rflt`` and the reference. The
model cards have no noise parameters, so the flicker part comes from the
BSIM-CMG defaults.

Open problems
-------------

- Supply rejection at 100 MHz is met at tt and ff, but not at 0.665 V and
  105 C (26.0 dB at ss, 19.2 dB at ff with 0.665 V and 105 C). At that
  point the pass device has only 0.115 V across it, so it is close to the
  triode region and its output conductance doubles. The cancellation
  branch does not scale with it.
- The output noise at 1 to 10 MHz (13 to 50 nV/rtHz) is well above the
  5 nV/rtHz of the jitter budget. The loop response suppresses most of it.
  The model has to confirm its effect on the integrated jitter.
- Between 0.8 and 0.1 mA of load the phase margin falls from about 60 to
  about 30 degrees (49 at ss). The ring is expected to draw 2 to 5 mA, but the ring
  cell as it stood drew under 1 mA, and a ring held in reset draws almost
  nothing.
- A 1 mA load step moves ``vreg`` by about 50 mV. Most of it recovers
  within 50 ns and the rest within about 150 ns. This comes from the
  100 pF with a loop bandwidth near 5 MHz. A running ring changes its
  current only slowly, so the design has been left as it is.
- The flavour gap is constant in the kit's models because their corners
  shift every flavour together. On silicon the implants of the two flavours
  would spread separately, and ``vreg`` would need a trim.
- The bench loads the regulator with a stand-in, not with the ring cell.
  One 500 ns run with the ring cell as it stood during this work (tt, no
  bands, ``vctrl`` at 0.325 V) regulated ``vreg`` at 0.5524 V while the
  ring ran at 4.9 GHz and drew less than 1 mA.

Design failures
---------------

- The first reference added a PTAT voltage from a subthreshold
  beta multiplier to the gate-source voltage of a diode. It was flat in
  temperature (0.37% at tt), but ``vreg`` followed the threshold and the
  current, which is set by a resistor. ``vreg`` ranged from 0.528 V (ff,
  passives +20%) to 0.592 V (ss, passives -20%) in the crossing runs of
  ``tb_ldo``. The reference was replaced by the threshold-difference core,
  which holds 0.544 to 0.557 V in the same runs.
- The first threshold-difference core, with equal fins, drifted 3.4% from
  -20 to 105 C at tt in an operating-point sweep. The cause was the body
  effect on the ``slvt`` device. A fin ratio of 3 to 2 cancels it (0.59%).
- With 2400 pass fins the supply rejection at 100 MHz was 24 to 26 dB at
  tt (``tb_ldo``). The output conductance of the pass device (3.7 mA/V at
  3 mA) set it, against 63 mA/V of the output capacitor. Doubling the fins
  to 4800 and adding the cancellation branch raised it to 42 dB.
- The loop-gain run showed 14 degrees of phase margin at 0.1 mA and
  39 degrees at 0.8 mA. The output pole falls with the load while the
  unity-gain frequency does not. ``Ccomp`` was doubled to 10 pF and ``Cff``
  was added, which gives 30 and 63 degrees at tt.
- At ss, ``vf`` was 0.8% short when ``fast`` fell, and the rest settled with
  the 4.6 us filter constant (``tb_ldo --corner ss``). The reference output
  had 79 kOhm behind the 0.6 pF of ``Cflt``. The output current was doubled
  to 9.6 uA and ``Rref`` halved.
- At ff the transient stopped at 5 ns with a time step too small on ``vdd``
  (``tb_ldo --corner ff``). The core switched on during the supply ramp with
  only wire loads on its nodes. Adding 50 fF on ``pb`` and ``nb`` fixed it.
- A larger cancellation device (120 fins instead of 85) raised the
  rejection at 100 MHz at ss from 26.0 to 27.5 dB but lowered it at ff
  from 37.3 to 27.6 dB (``tb_ldo`` at the three corners). The pass device
  output conductance does not scale the same way at the two corners, so
  85 fins were kept.
- At tt and -20 C the transient stopped at 13 ns with a time step too small
  (``tb_ldo --corner tt --at temp=-20``), when the start-up device let go
  of ``pc``. Adding 20 fF on ``su`` and on ``pc`` fixed it, and all nine
  process and temperature points then ran.
- In the bench, ngspice read ``<`` and ``>`` in ``let`` lines as
  redirections and wrote stray files. The comparisons use ``lt`` and
  ``gt``.
