Mismatch bench (match)
======================

The mismatch bench gives every FinFET of the ring, the output buffers, the
divider buffers, the duty corrector, the regulator and the ``vctrl`` window
comparators its own threshold offset, drawn from a fixed seed, and measures what
the offsets do to the four phases, to the corrected reference and to the
comparators' trip points at the 3.0 GHz lock point. It holds the quadrature, duty
and reference duty rows of the specification (binding rows, "over the fixed-seed
mismatch run"), and project rows for the tails of the same seeds, the comparators
and the ring's header. ASAP7 has no mismatch models, so the bench draws the
offsets itself and writes them on the device lines of per-seed copies of the
blocks.

Running the bench
-----------------

You run the fixed set of 20 seeds (1 to 20) at one corner, or one seed, with:

::

   make match CORNER=tt
   make match CORNER=tt SEED=7

Without ``SEED`` the bench runs the seeds of ``SEEDS`` in ``benches/match.py``.
A seed that is not a non-negative integer stops the bench. Every seed's runs
and the same runs without mismatch go side by side, up to ``SAHEL_JOBS`` at a
time, in ``build/signoff/sahel.sim.match/spec/match/CORNER/``.

To find which part of a seed's offsets moves the phases, you run its ring deck
twice, once with the ring's offsets alone and once with the buffers' alone:

::

   make match-split CORNER=tt SEED=12

This prints the spacing, duty and frequency of each and runs no corrector deck.

To see the tails, you run 200 seeds (1 to 200) at one corner, outside CI:

::

   make match-many CORNER=ss

This runs the ring deck, the regulator and the comparators of every seed, leaves
the corrector out (its decks would cost more than all the others), and prints
percentiles, a histogram and the count of seeds past the limit for each seed's
worst spacing on each edge, least and greatest duty, trip errors and header
margin.

Mismatch model
--------------

The offset is a threshold shift of 15 mV sigma for a device of one fin, scaled
by one over the square root of the fin count (0.66 mV for the 512-fin mirror
diode, 0.33 mV for the 2048-fin header). It is given to the BSIM-CMG model as
its instance parameter ``delvtrand``. Note that a positive ``delvtrand`` raises
the current of an NMOS in these models, which does not matter for a
distribution symmetric about zero.

``sahel/mismatch.py`` copies each varied block once for every instance in the
deck and names the copy after the block and the instance (``obuf_xob2``,
``divbuf_dummy_xdbd5``), so that every copy of ``obuf`` gets its own offsets.
The copies are written into the deck in the run folder, and the committed
circuits stay as they are. Each instance draws from a numpy generator seeded by
the seed and a checksum of its name, so its offsets depend on the seed alone,
never on which runs or instances came before. A device line without exactly one
``nfin``, a line that already carries an offset, or a line the module cannot
read stops the run.

================== ====================================================== =======
Block              Instances in the decks                                 Devices
================== ====================================================== =======
``ring``           ``Xring``, with its mirror, V-I and floor branches     110
``obuf``           ``Xob0``, ``Xob2``, ``Xob4``, ``Xob6``                 7 each
``obuf_dummy``     ``Xobd1``, ``Xobd3``, ``Xobd5``, ``Xobd7``             7 each
``divbuf``         ``Xdb0``                                               6
``divbuf_dummy``   ``Xdbd1`` to ``Xdbd7``                                 6 each
``dcc``            ``Xdcc``                                               33
``ldo``            ``Xldo`` of the regulator's operating points           all
``vcomp``          ``Xvc`` of the comparator deck                         all
================== ====================================================== =======

The detector and the sampler loads carry no offsets.

Runs
----

The bench first finds the corner's 3.0 GHz lock point as the loop bench does
(``blocks.lock_point``: band search, the chosen band swept over the window, and
the regulator's DC level at the ring's current there). Then each seed and the
circuit without mismatch get two decks.

Each seed first gets its regulator and its comparators. The regulator's DC
operating points are solved with the seed's offsets on every device of
``ldo``, and its level at the lock point's ring current feeds the comparator
deck, whose divider takes ``vreg`` (``sahel/comparators.py``: a DC sweep of
``vctrl`` in 0.1 mV steps about each tap, the trip where each output crosses
VDD/2). The trip errors are taken against 0.43 and 0.22 V, so the regulator's
offset counts in them. The highest upper trip point over the seeds and the run
without mismatch is the window top at which the header is judged.

The ring deck holds the ring, the four output buffers with their sampler loads,
the divider buffer and every dummy, as the ``phases`` run of the ``osc`` bench
does. The rail comes from a source at the regulator's level through 0.5 Ohm,
and ``vctrl`` sits at the nominal lock point. The phases are read from 8.5 to
11 ns, after the buffers' self-bias has settled (see below). At 11 ns ``vctrl``
steps to the window top and the rail source to the seed's regulator level at
the ring's current at 0.43 V, and the header headroom ``vreg`` - ``vhigh`` and
the header's saturation voltage (the model's ``vdssat``) are averaged over the
last 0.5 ns of the 2 ns step. The run takes 2 ps steps. The phases are taken at
the nominal regulator level, because the loop moves ``vctrl`` to 3.0 GHz
whatever the regulator's level.

Each phase's sampler is an NMOS switch that samples as it turns off, on the
falling edge of its phase. The bench times the spacing twice: on the rising
edges at VDD/2, and on the falling edges at the switch's turn-off level. That
level is the extrapolated threshold of the sampler's own 400-fin device with
its source and drain at ``vmid`` (``decks.sampler_turn_off``): 0.572 V at tt,
0.534 V at ss and 0.599 V at ff. The spacing error of a seed is the worse of
the two edges. One percent of duty difference between adjacent phases moves
their falling spacing by 3.6 degrees.

The offsets move the ring's frequency with each seed (2.95 to 3.13 GHz at tt),
because the mirror, V-I and floor devices set the ring's current. This does not
matter for the spacing and duty, which are read as fractions of the ring's own
period. In the closed loop, ``vctrl`` would move back by up to about 22 mV
(seed 12 at tt, at the band's 5.7 GHz/V) to restore 3.0 GHz, and over so small
a step the systematic spacing and duty change far less than the offsets move
them (0.04 degrees and 50.06 to 50.09% without mismatch at tt). That change was
not run. The bench prints the frequency of every seed (``freq_ghz``).

The corrector deck runs the duty corrector on the 45% reference into the load
of the detector's ``ref`` input. The corrector is first settled without
mismatch for 500 ns from its enable at 2 ns, and each seed's deck starts from
that settled state, at the phase of the reference at which the deck starts
(``loop.corrector_state``), and runs 440 ns at 5 ps steps. The residual
``ref_duty_error_pct`` is the largest distance from 50% of the corrected
reference's duty, read over the last 40 ns (ten cycles). In place of the whole
detector, which took about two thirds of the deck's time at tt, the deck carries the
detector's first ``ref`` delay stage and the stage that it drives, copied from
``circuits/pfd.sp``. Only the first stage's gates sit on ``ref``.

The corrector settles with an underdamped swing of about 160 ns period. The
bench knows that a seed's residual has settled from two checks over the last
two 40 ns windows of a run: the duty may move by no more than 0.01%, and the
mean of ``vint`` by no more than 0.5 mV. A seed that misses either goes on in a
new 160 ns run from its own state at the end of the last one, taken at the
matching phase of the reference, and a seed still moving after twelve such runs
(2.36 us in all) stops the bench. Until commit ede02b8 each further run lasted
440 ns and five runs stopped it; at ss (``make match CORNER=ss`` at d10c2d2) the
same ten seeds went on, seed 2 over eight further runs where it had taken two,
and every row read as in the clean-clone CI of e6294fb but for the comparator rows
and the header's headroom, judged at the upper comparator's worst trip point, whose
comparators were resized after that CI. The changes and the number of runs are printed for every seed
(``ref_duty_change_pct``, ``vint_change_mv``, ``dcc_runs``).

Without mismatch the settled run reads 50.028% duty at tt, against 50.04% in
the loop bench's settling run, which then took 1.67 ps steps and the whole
detector (it now settles at 5 ps and reads its last 80 ns at the transistor runs'
2.5 ps).

Figures
-------

A seed whose run fails or whose figure cannot be read stops the bench, and no
worst figure is printed.

============================ ==========================================================
Figure                       Meaning
============================ ==========================================================
``quad_error_deg``           Largest spacing error on the worse edge, worst seed
``quad_rise_deg``            The same on the rising edges at VDD/2
``quad_fall_deg``            The same on the falling edges at the turn-off level
``quad_3sigma_deg``          Greatest fitted abs(mean) + 3 sigma of the eight spacings
``quad_rise_3sigma_deg``     The same over the four rising spacings
``quad_fall_3sigma_deg``     The same over the four falling spacings
``duty_min_pct``             Least duty of any phase, worst seed
``duty_max_pct``             Greatest duty of any phase, worst seed
``duty_3sigma_min_pct``      Least fitted mean - 3 sigma of any phase's duty
``duty_3sigma_max_pct``      Greatest fitted mean + 3 sigma of any phase's duty
``ref_duty_error_pct``       Largest distance from 50% of the corrected reference, worst seed
``trip_error_mv``            Largest trip error of either comparator, worst seed
``trip_3sigma_mv``           Greatest fitted abs(mean) + 3 sigma of the two trip errors
``vreg_sigma_mv``            Sigma of the regulator's level over the seeds
``window_top_v``             Highest upper trip point, where the header is judged
``headroom_min_mv``          Header headroom ``vreg`` - ``vhigh`` at the top, worst seed
``vdssat_max_mv``            Header saturation voltage at the top, worst seed
``headroom_margin_min_mv``   Headroom less the saturation voltage at the top, worst seed
``freq_min_ghz``             Ring frequency at the lock point, lowest seed
``freq_max_ghz``             Ring frequency at the lock point, highest seed
``sampler_turn_off_v``       Turn-off level of the sampler's switch
``*_sys_*``                  The same figures without mismatch
``dcc_settled_duty_pct``     Duty of the corrector's settled run without mismatch
``cpu_s``                    CPU seconds of the bench and every simulation it ran
============================ ==========================================================

The fits take the sample mean and sigma of each figure over the seeds, so with
20 seeds they are estimates of the tails, not bounds. The many-seed run shows
the tails themselves.

Results
-------

All figures below are from the ``match`` runs of the clean-clone CI of commit
9e34d70 (``signoff run``), schematic, with the 20 seeds, at each corner's own
supply and temperature (tt at 0.7 V and 25 C, ss at 0.665 V and 105 C, ff at
0.735 V and -20 C). The output buffer's first stage has 10 NMOS and 4 plus 6
PMOS fins in these runs.

=============================== ======= ======== ======== ========
Figure                          Limit   tt       ss       ff
=============================== ======= ======== ======== ========
Spacing error, worst seed (deg) 2.5     1.83     1.68     2.07
Least duty of any phase (%)     48      49.55    49.17    49.75
Greatest duty of any phase (%)  52      50.78    50.49    51.18
Reference duty error (%)        1       1.08     0.84     1.76
Spacing, no mismatch (deg)              0.04     0.24     0.001
Least duty, no mismatch (%)             50.11    49.76    50.39
Greatest duty, no mismatch (%)          50.13    49.92    50.39
Ref. error, no mismatch (%)             0.03     0.01     0.13
Header headroom, worst (mV)             158.9    158.9    163.7
Headroom, no mismatch (mV)              164.1    163.5    169.1
Header vdssat, worst seed (mV)          160.6    206.6    134.3
Header vdssat, no mismatch (mV)         157.5    203.2    131.3
Headroom margin, worst (mV)     0       -1.7     -47.6    29.5
Headroom margin, no mismatch            6.6      -39.6    37.9
Lowest ring frequency (GHz)             2.952    2.987    2.928
Highest ring frequency (GHz)            3.147    3.123    3.157
Lock band and ``vctrl`` (V)             3, 0.312 2, 0.319 4, 0.312
CPU seconds                             1745     1928     1670
=============================== ======= ======== ======== ========

The spacing and duty rows are met at every corner. Seed 12 is still the worst for
spacing at every corner. The reference duty, a stretch row, misses at tt and ff on
seed 10.

The first runs of this bench, with the output buffer's first stage at 5 NMOS and
2 plus 3 PMOS fins, read 2.59, 2.51 and 2.76 degrees on seed 12 at tt, ss and ff.
With only the ring's offsets of seed 12 the spacing error read 1.02 degrees at tt,
and with only the buffers' offsets 1.59 degrees (``make match-split CORNER=tt
SEED=12``, 141 CPU seconds). At ff the two read 1.41 degrees (ring) and 1.33
degrees (buffers) (``make match-split CORNER=ff SEED=12``, 183 CPU seconds).
Doubling the first stage brought seed 12 to the figures above
(doc/design_failures.rst, "Spacing error on the worst mismatch seed").

The seeds at tt in the same CI, one line each. Runs counts the corrector decks that the seed
needed to settle.

==== ======= ====== ====== ======= ======== ====== ===== ====
Seed Spacing Least  Most   Ref.    Headroom vdssat Freq. Runs
     (deg)   duty % duty % error % (mV)     (mV)   (GHz)
==== ======= ====== ====== ======= ======== ====== ===== ====
1    1.15    49.62  50.19  0.15    162.9    158.2  3.042 1
2    0.77    50.04  50.31  0.27    161.5    158.8  3.071 3
3    0.91    49.89  50.46  0.84    163.2    158.0  3.044 2
4    0.72    49.70  50.15  0.04    160.6    159.7  3.099 1
5    0.56    49.62  50.38  0.40    165.1    156.9  2.990 1
6    1.20    49.84  50.42  0.08    166.5    155.9  2.952 1
7    0.79    50.22  50.50  0.06    162.6    158.5  3.060 1
8    1.21    49.66  50.04  0.05    165.2    157.1  3.010 1
9    0.42    50.30  50.46  0.17    165.2    156.6  2.976 1
10   0.76    49.83  50.43  1.08    163.9    157.4  3.018 1
11   0.73    50.05  50.77  0.24    167.3    155.8  2.961 1
12   1.83    49.55  50.11  0.16    159.0    160.6  3.147 3
13   0.67    49.62  50.25  0.02    165.4    156.5  2.986 1
14   0.50    49.89  50.12  0.51    160.0    159.9  3.117 1
15   1.38    49.67  50.11  0.80    158.9    160.3  3.132 1
16   0.60    50.01  50.55  0.46    163.7    157.8  3.027 1
17   1.40    49.98  50.19  0.60    162.6    158.4  3.074 1
18   0.63    49.94  50.34  0.35    165.2    157.1  3.008 1
19   0.69    50.02  50.78  0.73    166.2    156.3  2.987 1
20   1.57    49.92  50.29  0.30    166.0    156.4  2.974 1
==== ======= ====== ====== ======= ======== ====== ===== ====

Seeds 2 and 12 swung far when the corrector's offsets were switched on from the
state without mismatch: seed 2 reached 62.4% duty after 80 ns and 43.5% after
180 ns, and was still moving 0.73% over its last 40 ns at 440 ns. In the part,
the corrector starts from its enable and settles before the loop is closed, so
this swing is a matter of the bench's start, not of operation. The swing itself
shows that the corrector's loop is underdamped at large errors, which is open.

Header headroom row
-------------------

The header is the 2048-fin PMOS that carries the ring's current from ``vreg``
into ``vhigh``. It stays a current source only while ``vreg`` - ``vhigh``
exceeds its saturation voltage, and the least headroom comes at the top of the
window, where the ring draws most current. The bench reads the saturation
voltage from the BSIM-CMG model's operating-point output ``vdssat`` of
``Nheader`` (``@n.xring.nheader[vdssat]``), saved with the transient and
averaged over the same 0.5 ns as the headroom. It reads 157.5 mV without
mismatch at tt and 203.2 mV at ss, and 155.7 to 160.6 mV and 201.5 to
206.6 mV over the seeds. At ff they read 131.3 mV and 129.5 to
134.2 mV.

The project row ``header_headroom`` in ``signoff/sahel.toml`` holds the
headroom less the saturation voltage of the same seed
(``match.headroom_margin_min_mv``) at 0 mV or more. In the runs above it fails
at tt and ss and is met at ff.
The headroom is about 0.16 V at each corner (158.9, 158.9 and 163.7 mV at tt, ss
and ff on the worst seed), because the ring draws its current with ``vhigh`` near
0.39 V. At tt, seeds 12 and 15 leave the header below its own saturation voltage
(159.0 against 160.6 mV and 158.9 against 160.3 mV), and seed 14 within 0.1 mV of
it. These are the seeds whose offsets raise the ring's current most (3.12 to
3.15 GHz at the lock point). At ss every seed, and the circuit without
mismatch, leaves the header about 40 mV under its saturation voltage. At ff the
header keeps about 30 mV above it on every seed. The row stands in
``signoff/pending``. No change to the ring has been tried for it yet.

Cost
----

At tt one seed with the runs without mismatch took 281 CPU seconds. In the CI
of 9e34d70 the 20 seeds took 1745 CPU seconds at tt, 1928 at ss and 1670 at ff
(28 to 32 minutes), against an aim of 15 minutes a corner, so the aim is not met.
Each ring deck takes about 25 s and each corrector deck about 35 s, and the lock
point with the corrector's 500 ns settled run takes about 130 s. The rest is the
corrector decks of seeds that had not settled after 440 ns. The split run of one
seed took 141 CPU seconds at tt.
