Ring regulator (ldo)
====================

The regulator supplies the ring oscillator rail ``vreg`` at 0.55 V from VDD
(0.665 to 0.735 V). A reference that does not follow VDD, temperature or the
passive spread sets the level. A five-transistor OTA drives a PMOS pass device
of 384 fins, and 200 pF on ``vreg`` inside the block sets the dominant pole of
the loop. The block is sized for the current-fed ring, which draws 0.27 to
1.01 mA from ``vreg`` through its header and its mirror (``osc`` bench at tt,
ss and ff, schematic with junction areas). The regulator holds
``vreg`` within 2% of 0.55 V from 0.2 to 1.0 mA at every corner and at both
ends of the temperature range, and it draws 38 to 60 uA itself.

Ports
-----

============ ========= ===================================================
Port         Direction Meaning
============ ========= ===================================================
``vreg``     output    Ring supply, 0.55 V, 0.2 to 1.0 mA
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
resistor ratio, it does not move with the passive spread. The flavour gap is
nearly constant over process and temperature in the kit's models. A fin ratio
of 3 to 2 between the two devices adds a small PTAT term that cancels the
body effect on the ``slvt`` device. The mirror is cascoded and biased by
``Rcas``, which leaves headroom at 0.665 V. A start-up branch (``Rsu``,
``Nsu1``, ``Nsu2``) pulls the cascode gate down while the core carries no
current and lets go once ``nb`` rises.

``vr`` passes through ``Rflt`` and ``Cflt`` (12.8 MOhm, 0.5 pF, a pole near
25 kHz) into the OTA. The pole takes the core's noise down by about 40 at
1 MHz. While ``fast`` is high, a transmission gate shorts ``Rflt``, so
``Cflt`` follows ``vr`` with a time constant near 16 ns. The logic holds
``fast`` high for the first 64 reference cycles (256 ns) after reset. When
``fast`` falls, the filter already holds the final value. Without the switch
the filter would need tens of microseconds.

The OTA has an ``slvt`` input pair at 60 nm with a tail mirrored from the
core (26 uA at tt, 22 to 32 uA over the corners). Its PMOS loads are 24 fins
at 100 nm, so they stay saturated when the pass gate ``gp`` rises to within
0.1 V of VDD at light load and high temperature. ``gp`` sits between 0.32
and 0.64 V over every load and corner, which keeps the amplifier's gain.
``fb`` is ``vreg`` divided by ``Rfa`` and ``Rfb`` (9 uA). ``Cff`` (2 pF)
across ``Rfa`` shunts the divider's thermal noise above 3 MHz.

The pass device runs in moderate inversion at the ring's current. At 0.665 V,
105 C and the slow corner it still carries 1 mA with 0.12 V across it, and
``gp`` stays above 0.33 V there. At the ring's load the output node sees the
pass device's output conductance (0.4 to 1.3 mS) and the ring's slope
conductance (about 0.5 mS above 1 MHz). The loop is compensated at the
output, so the 200 pF of ``Cout`` sets the dominant pole. A lag network from
``gp`` to VDD (``Ccomp`` 2 pF, ``Rz`` 30 kOhm) keeps the full gain of the
amplifier at low frequency, for the DC accuracy, and reduces it to gm times
``Rz`` above 2.7 MHz. This keeps the crossover below the pole at ``gp``. ``Rz`` ties the
pass gate to VDD at high frequency, so supply ripple does not reach the
gate-source voltage.

The supply ripple that the pass device lets through its output conductance is
rejected by the loop up to its crossover (3 to 153 MHz, depending on load and
corner) and by ``Cout`` above it. The cancellation branch of the earlier
design is not needed and has been removed.

Ring load
---------

The testbench loads the regulator with a Norton equivalent of the ring,
measured from short transients of ``circuits/ring.sp`` at each corner's own
temperature and supply. The ring ran with its output and divider buffer
inputs at ``vctrl`` 0.325 V in band 3, from a source that stepped ``vreg``
through 0.50, 0.53, 0.55 and 0.57 V. The current is averaged over the last
3 ns of each 6 ns step. The slope comes from 0.53 and 0.57 V. An earlier
version of the ring drew the same current in bands 0 and 7 within 0.1%.

====== ================= ================ ===================
Corner Current at 0.55 V Slope resistance ``vctrl`` range
====== ================= ================ ===================
tt     0.543 mA          1979 Ohm         0.409 to 0.695 mA
ss     0.474 mA          1879 Ohm         0.373 to 0.582 mA
ff     0.663 mA          1777 Ohm         0.488 to 0.870 mA
====== ================= ================ ===================

The last column is the current at ``vctrl`` 0.22 and 0.43 V. The ring's
``Cbias`` holds its bias divider over such short steps, so the slope is the
one seen above about 1 MHz, where the rejection and the noise matter. The
runs used ``circuits/ring.sp`` with md5 f0351ddc (``build/work/ldo/ringiv2``)
and took 47 to 63 s of CPU each. The bench picks the corner's values by
``res_scale`` (1.2 at ss, 0.8 at ff). The values must be measured again after
a change to the ring's bias, mirror or header.

The supply rejection and the noise are taken at the operating point with the
Norton load. The load sweep and the transient use a plain current load, which
gives the loop no damping from the ring. In the transient the ring is held in
reset at 0.05 mA until 2.4 us and then steps to its current at 0.55 V.

Results
-------

All figures come from schematic simulations of ``benches/tb_ldo.sp``, run
with ``signoff sim signoff/sahel.toml tb_ldo --corner CORNER -j 1``, with
``--at temp=-20,105`` and with ``--at vdd=0.665``. The ss corner already runs
at 105 C and 0.665 V, so those two runs repeat it and are not listed. Each
run takes 2 to 4 s of CPU.

======================== ======= ======= ======= ======= ======= ======= ======= ======= =======
Run (schematic, tb_ldo)  tt      tt      tt      tt      ss      ss      ff      ff      ff
Temperature, C           25      -20     105     25      105     -20     -20     105     -20
VDD, V                   0.700   0.700   0.700   0.665   0.665   0.665   0.735   0.735   0.665
======================== ======= ======= ======= ======= ======= ======= ======= ======= =======
``vreg_v``, V            0.5498  0.5520  0.5515  0.5467  0.5486  0.5494  0.5531  0.5522  0.5476
``iload_ma``             0.542   0.544   0.543   0.541   0.473   0.474   0.665   0.665   0.662
``iq_ua``                47.1    46.8    48.1    46.7    39.6    38.5    58.9    60.4    58.1
``psrr_1mhz_db``         40.5    42.8    35.0    36.3    27.6    37.2    43.8    39.3    40.2
``psrr_10mhz_db``        38.2    41.2    32.5    33.4    26.7    35.8    43.4    36.3    36.7
``psrr_100mhz_db``       39.8    40.4    38.6    36.2    36.8    38.9    40.6    38.1    35.6
``psrr_min_db``          33.9    34.2    31.9    31.7    25.6    34.5    32.3    31.2    28.6
``noise_1mhz_nv`` (a)    37.1    33.9    42.2    36.9    39.6    32.1    38.2    47.2    38.1
``noise_10mhz_nv`` (a)   12.1    10.9    14.2    12.1    12.7    10.0    12.6    16.4    12.6
``noise_100mhz_nv`` (a)  5.43    5.77    4.43    5.11    2.96    4.39    6.53    6.28    6.41
``vreg_0p05ma_v``, V     0.5540  0.5546  0.5653  0.5511  0.5614  0.5521  0.5558  0.5675  0.5504
``vreg_0p2ma_v``, V      0.5517  0.5533  0.5559  0.5487  0.5527  0.5506  0.5545  0.5574  0.5491
``vreg_1ma_v``, V        0.5483  0.5510  0.5487  0.5450  0.5440  0.5477  0.5526  0.5506  0.5468
``dropout_vreg_v``, V    0.5450  0.5477  0.5448  0.5450  0.5440  0.5477  0.5468  0.5441  0.5468
``vreg_line_pct``        1.03    1.01    1.11    1.03    1.14    1.03    1.01    1.10    1.02
``vreg_temp_pct``        0.40    0.10    0.10    0.41    0.13    0.13    0.17    0.17    0.26
``vreg_settle_ns``       254     252     285     258     419     370     161     186     165
``vreg_at_2us_err_pct``  -0.003  -0.002  -0.002  0.000   -0.091  -0.006  -0.013  -0.016  -0.006
``release_dip_mv``       10.9    8.0     21.2    11.3    20.9    8.3     8.3     22.5    8.7
``release_shift_mv``     -4.4    -2.7    -14.0   -4.6    -12.9   -2.8    -2.8    -15.5   -3.0
======================== ======= ======= ======= ======= ======= ======= ======= ======= =======

(a) Output noise density in nV/rtHz from ``.noise`` at the loaded operating
point. The ASAP7 model cards carry no noise parameters, so the flicker noise
comes from the BSIM-CMG defaults.

The figures mean the following:

- ``vreg_v``, ``iload_ma`` and ``iq_ua`` are the operating point with the
  Norton load. ``iq_ua`` is the supply current less the load current.
- The rejection is an AC analysis from VDD to ``vreg``. ``psrr_min_db`` is
  the least rejection from 0.1 to 1000 MHz. It falls at 100 kHz, where the
  reference's own supply sensitivity passes the 25 kHz filter.
- ``vreg_0p05ma_v``, ``vreg_0p2ma_v`` and ``vreg_1ma_v`` are operating points
  with a plain current load at the run's supply. ``dropout_vreg_v`` is the
  same with 1 mA at 0.665 V.
- ``vreg_line_pct`` is the whole change of ``vreg`` from 0.665 to 0.735 V with
  the Norton load. ``vreg_temp_pct`` is the spread of ``vreg`` at the run's
  own temperature, -20 C and 105 C with the Norton load, so it means most in
  the runs at 25 C and at the corner's own temperature.
- ``vreg_settle_ns`` is the last time before the ring's release at which
  ``vreg`` is more than 1% from its operating point at 0.05 mA, counted from
  the start of a 10 ns supply ramp with reset released together with VDD.
  ``vreg_at_2us_err_pct`` is the error at 2 us.
- ``release_dip_mv`` is the dip when the ring's current steps in, and
  ``release_shift_mv`` the change of ``vreg`` that remains 0.7 to 0.8 us later.

Across these runs ``vreg`` stays between 0.5440 and 0.5574 V from 0.2 to
1.0 mA, which is within 1.1% of 0.55 V. With 0.05 mA it rises to at most
0.5675 V (ff, 105 C). At 0.665 V with 1 mA it is at least 0.5440 V. The
rejection is at least 26.7 dB at 1 and 10 MHz and 35.6 dB at 100 MHz.

The measurements of the testbench were checked once outside CI against a
stand-in of two resistors and a capacitor with known answers, run in
``build/work/ldo/known``. Every figure matched its calculation, the least
rejection was found at both ends of the sweep in two stand-ins, and a
shortened transient, a noise grid without 1 MHz and a misspelt node each
stopped the run with an error.

Loop gain
---------

The loop gain was measured in a copy of the regulator with the loop broken at
``fb``, with the Norton load and with plain loads of 0.05, 0.2 and 1 mA, at
the three corners and at both ends of temperature (28 points).

============================== ============ ============= ============
Load                           Crossover    Phase margin  Gain margin
============================== ============ ============= ============
Norton, every corner           25 to 128    66 to 88      41 to 53
                               MHz          degrees       dB
1 mA                           31 to 153    60 to 88      38 to 51
                               MHz          degrees       dB
0.05 mA                        3 to 22      88 to 94      no -180
                               MHz          degrees       degree point
============================== ============ ============= ============

The least margin is 59.6 degrees at ff, -20 C and 1 mA, where the pass
device's gm is highest.

Start-up in other decks
-----------------------

A deck whose operating point fails falls back on a 1 ns transient operating
point (``optran 0 0 0 1p 1n 0``). Started from zero, that leaves the
regulator dead, because its start-up node rises with a time constant of 26 to
58 ns over the corners. You can start any deck that holds the regulator in its
running state by seeding every node of the regulator, as ``.nodeset`` or
``.ic``, from the regulator's own operating point with a DC load equal to the
ring's current at the deck's corner and supply. This is what
``sahel/decks.py`` computes in ``ldo_states`` and writes with ``ldo_ic``. The
transient operating point keeps both forms.

The check ran the regulator with the transistor ring (md5 f0351ddc), its
buffer inputs, ``vctrl`` at 0.325 V, band 3 and ``fast`` low, through the
transient operating point and then 12 ns at 2 ps steps
(``build/work/ldo/start``). Only the regulator was seeded.

============== ============ ============ ============= ============ =======
Corner         Seed         ``vreg`` at  ``vreg``      Ring current CPU s
                            0.1 ns, V    10 to 12 ns,  10 to 12 ns
                                         V
============== ============ ============ ============= ============ =======
ff, -20 C      none         0.0004       0.0004        0            16
ff, -20 C      ``.nodeset`` 0.5528       0.5678        0.278 mA     27
ff, -20 C      ``.ic``      0.5528       0.5678        0.278 mA     26
ss, 105 C      ``.nodeset`` 0.5484       0.5565        0.208 mA     25
tt, 25 C       ``.nodeset`` 0.5494       0.5601        0.229 mA     25
============== ============ ============ ============= ============ =======

The seeded runs start within 0.1% of the regulator's own operating point
(0.5498, 0.5487 and 0.5532 V at tt, ss and ff). The filter node ``vf`` comes
out of the transient operating point 0.2 to 0.5% high and returns with the
filter's time constant (6.4 us), so a short deck carries that offset. The
ring's bias node ``vbias`` was not seeded. Its 10 pF ``Cbias`` starts empty
(2 mV at 0.1 ns, 23 mV at 12 ns at tt), so the ring draws less than half its
current and ``vreg`` rises 1 to 3% above its level at the ring's load. A deck
must therefore seed the ring's ``vbias`` as well.

A deck may instead ramp the supply. The regulator then settles within 1% in
161 to 419 ns (``vreg_settle_ns`` above), provided ``fast`` is high for the
first 256 ns and the ring is held in reset while ``vreg`` comes up. With
``fast`` held low, the filter alone needs several microseconds.

Open problems
-------------

- The output noise at 1 to 10 MHz (10 to 47 nV/rtHz, flicker from the
  BSIM-CMG defaults) is well above the 5 nV/rtHz of the jitter budget. At
  1 MHz the thermal noise of ``Rfa``, ``Rfb`` and ``Rflt`` dominates (about
  20 nV/rtHz each at tt), and at 10 MHz the divider and the input pair. A
  larger ``Cff`` lowers the 1 MHz figure but leaves a slow tail after
  start-up (see the failures below). The model has to confirm the effect on
  the integrated jitter.
- At ss and 105 C the rejection is 27.6 dB at 1 MHz and 26.7 dB at 10 MHz,
  the least of all corners, because the pass device has only 0.115 V across
  it and its output conductance rises.
- With 0.05 mA and 105 C, ``vreg`` rises by up to 17.5 mV (ff), because the
  amplifier's output is near VDD there. It stays under 0.58 V.
- The flavour gap is constant in the kit's models because their corners
  shift every flavour together. On silicon the implants of the two flavours
  would spread separately, and ``vreg`` would need a trim.
- The Norton load was measured at each corner's own temperature only, and the
  runs at the other temperature end use it unchanged.
- The crossings of the ranges (passives against transistors) were not run
  again for this sizing.

Design failures
---------------

- The first cut sized the pass device (4800 fins) for a 3 mA stand-in load,
  while the ring drew 0.52 mA. The pass device sat deep in subthreshold and
  the amplifier's output near VDD, where its gain collapsed when hot. With
  the ring's own load the rejection was 21.5, 8.3 and 29.6 dB at 1, 10 and
  100 MHz at tt, and unloaded at 105 C ``vreg`` rose to 0.59 V. The bench
  now loads the regulator with the ring's Norton equivalent, and the pass
  device and amplifier are sized for 0.2 to 1.0 mA.
- Compensated at the output with 256 pass fins and no lag network, the loop
  crossed over at up to 222 MHz with 29 degrees of margin (ff, -20 C, 1 mA,
  loop broken at ``fb``). The amplifier's full gain times the pass device's
  gm put the crossover above the pole at ``gp``. The lag network
  (``Ccomp``, ``Rz``) was added, which gives at least 59.6 degrees.
- With 256 pass fins, ``vreg`` fell to 0.5366 V (-2.4%) at ss, 105 C and
  1 mA, because ``gp`` dropped to 0.27 V and the input pair left saturation.
  384 fins keep ``gp`` above 0.33 V and ``vreg`` at 0.5440 V.
- Loads of 8 fins at 100 nm lowered the amplifier's gain instead of raising
  it. At the light-load end, hot, they ran near triode with ``gp`` close to
  VDD (output conductance 18.6 uS against 14.1 uS for 8 fins at 40 nm).
  24 fins keep them in subthreshold.
- With ``Cff`` at 10 pF and ``Cflt`` at 1 pF (chosen for noise), ``vreg`` was
  3.2% low at 2 us at ss (``tb_ldo --corner ss``). ``Rref`` with ``Cflt``
  left ``vf`` 3% short when ``fast`` fell, and after the start-up slew
  ``Cff`` recharged through ``Rfa`` with a 380 ns time constant. ``Cff`` was
  cut to 2 pF and ``Cflt`` to 0.5 pF, which gives 419 ns and -0.09%.
- The first transient started from a DC load of 1 mA at zero supply, which
  drove ``vreg`` to -1.96 V before the supply ramp (``tb_ldo --corner tt``).
  The bench clears the load's DC value before the transient.
- The first reference added a PTAT voltage from a subthreshold beta
  multiplier to the gate-source voltage of a diode. ``vreg`` followed the
  threshold and the resistor-set current, from 0.528 to 0.592 V in the
  crossing runs. It was replaced by the threshold-difference core.
- The first threshold-difference core, with equal fins, drifted 3.4% from
  -20 to 105 C at tt. The cause was the body effect on the ``slvt`` device.
  A fin ratio of 3 to 2 cancels it.
- At ff the transient once stopped at 5 ns with a time step too small on
  ``vdd``, when the core switched on during the supply ramp with only wire
  loads on its nodes. 50 fF on ``pb`` and ``nb`` fixed it. At tt and -20 C a
  stop at 13 ns, when the start-up device let go of ``pc``, was fixed by
  20 fF on ``su`` and ``pc``.
- In the bench, ngspice read ``<`` and ``>`` in ``let`` lines as
  redirections and wrote stray files. The comparisons use ``lt`` and
  ``gt``. Vectors made with ``let`` belong to the plot of the analysis that
  was current, so values carried between analyses are kept in ``set``
  variables.
