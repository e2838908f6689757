Mismatch bench (match)
======================

The mismatch bench gives every FinFET of the ring, the output buffers, the
divider buffers and the duty corrector its own threshold offset, drawn from a
fixed seed, and measures what the offsets do to the four phases and to the
corrected reference at the 3.0 GHz lock point. It holds the quadrature, duty and
reference duty rows of the specification (binding rows, "over the fixed-seed
mismatch run"). ASAP7 has no mismatch models, so the bench draws the offsets
itself and writes them on the device lines of per-seed copies of the blocks.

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

Mismatch model
--------------

The offset is a threshold shift of 15 mV sigma for a device of one fin, scaled
by one over the square root of the fin count (1.9 mV for the 64-fin mirror
diode, 0.94 mV for the 256-fin header). It is given to the BSIM-CMG model as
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
================== ====================================================== =======

The regulator, the detector and the sampler loads carry no offsets. The ring deck holds 214
offsets and the corrector deck 33.

Runs
----

The bench first finds the corner's 3.0 GHz lock point as the loop bench does
(``blocks.lock_point``: band search, the chosen band swept over the window, and
the regulator's DC level at the ring's current there). Then each seed and the
circuit without mismatch get two decks.

The ring deck holds the ring, the four output buffers with their sampler loads,
the divider buffer and every dummy, as the ``phases`` run of the ``osc`` bench
does. The rail comes from a source at the regulator's level through 0.5 Ohm,
and ``vctrl`` sits at the nominal lock point. The phases are read from 8.5 to
11 ns, after the buffers' self-bias has settled (see below). At 11 ns ``vctrl``
steps to the top of the window (0.43 V) and the rail source to the regulator's
level at the ring's current there, and the header headroom ``vreg`` -
``vhigh`` and the header's saturation voltage (the model's ``vdssat``) are
averaged over the last 0.5 ns of the 2 ns step. The run takes 2 ps steps.

The offsets move the ring's frequency with each seed (by 1.3% for seed 7 at tt),
because the mirror, V-I and floor devices set the ring's current. The
spacing and duty are read as fractions of the ring's own period, and in the
closed loop the loop pulls ``vctrl`` back by a few millivolts to restore
3.0 GHz, which moves the systematic spacing and duty far less than the offsets
do. The bench prints the frequency of every seed (``freq_ghz``), so you can see
how far it went.

The corrector deck runs the duty corrector on the 45% reference into the load
of the detector's ``ref`` input. The corrector is first settled without
mismatch for 500 ns from its enable at 2 ns, and each seed's deck starts from
that settled state, at the phase of the reference at which the deck starts
(``loop.corrector_state``), and runs 440 ns at 5 ps steps. The residual
``ref_duty_error_pct`` is the largest distance from 50% of the corrected
reference's duty, read over the last 40 ns (ten cycles). In place of the whole
detector, which took about 60% of the deck's time, the deck carries the
detector's first ``ref`` delay stage and the stage that it drives, copied from
``circuits/pfd.sp``. Only the first stage's gates sit on ``ref``.

The corrector settles with an underdamped swing of about 160 ns period. The
bench knows that a seed's residual has settled from two checks over the last
two 40 ns windows: the duty may move by no more than 0.01%, and the mean of
``vint`` by no more than 0.5 mV. A seed that misses either stops the bench. The
changes are printed for every seed (``ref_duty_change_pct``,
``vint_change_mv``).

Figures
-------

A seed whose run fails or whose figure cannot be read stops the bench, and no
worst figure is printed.

============================ ==========================================================
Figure                       Meaning
============================ ==========================================================
``quad_error_deg``           Largest spacing error of the four phases, worst seed
``duty_min_pct``             Least duty of any phase, worst seed
``duty_max_pct``             Greatest duty of any phase, worst seed
``ref_duty_error_pct``       Largest distance from 50% of the corrected reference, worst seed
``headroom_min_mv``          Header headroom ``vreg`` - ``vhigh`` at 0.43 V, worst seed
``vdssat_max_mv``            Header saturation voltage at 0.43 V, worst seed
``freq_min_ghz``             Ring frequency at the lock point, lowest seed
``freq_max_ghz``             Ring frequency at the lock point, highest seed
``quad_error_sys_deg``       ``quad_error_deg`` without mismatch
``duty_sys_min_pct``         ``duty_min_pct`` without mismatch
``duty_sys_max_pct``         ``duty_max_pct`` without mismatch
``ref_duty_error_sys_pct``   ``ref_duty_error_pct`` without mismatch
``headroom_sys_mv``          ``headroom_min_mv`` without mismatch
``header_vdssat_mv``         Header saturation voltage at 0.43 V without mismatch
``dcc_settled_duty_pct``     Duty of the corrector's settled run without mismatch
``cpu_s``                    CPU seconds of the bench and every simulation it ran
============================ ==========================================================

Results
-------

RESULTS

Header headroom row
-------------------

HEADROOM

Cost
----

COST
