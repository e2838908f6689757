SAHEL quadrature clock generator
================================

SAHEL multiplies a 250 MHz reference by 10, 12 or 14 and drives four clock phases,
90 degrees apart, into the samplers of a four-way time-interleaved ADC. It is a
type-II charge-pump PLL on the ASAP7 0.7 V predictive models. Its detector compares
both edges of the reference and the feedback, so the loop corrects its phase twice
in every reference period, and an integrating duty-cycle corrector removes the
reference duty error that such a detector would otherwise turn into phase error.
The four-stage differential ring is fed by one current, set by ``vctrl`` and
mirrored from the regulated rail into the ring's own rail, so both edges of every
stage follow one control quantity. It is tuned coarsely by eight capacitor bands and
finely by ``vctrl``, and gives the four phases from taps 0 and 2 and their
complements.

Every figure in this datasheet comes from a schematic simulation in ngspice, with
0.15 fF of estimated wire load on every local net (``wire_scale`` = 1). On ASAP7
nothing analog is drawn, so a run with doubled wire loads (``make wires2x``) is to
stand in for layout. That run has not been made yet, and it stands in
``signoff/pending``.

Every FinFET is simulated with source and drain junctions under one per-fin rule
(``circuits/junctions.inc``, included in every deck). Each source or drain is the
diffusion between two gates, 34 nm long (the 54 nm gate pitch less the 20 nm gate,
ASAP7 Design Rule Manual, section 3.4) and one 27 nm fin pitch wide for each fin
(section 3.3). A folded layout shares each diffusion between the two fingers beside
it, so every terminal carries half of one.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Per fin
     - Per terminal
   * - ``asej``, ``adej`` (area)
     - 27 nm x 17 nm
     -
   * - ``psej``, ``pdej`` (perimeter)
     - 27 nm
     - plus 34 nm

The perimeter counts the gate edges, because the ASAP7 cards leave the gate-edge
junction (``cjswgs``) and the outer fringe (``cfs``, ``cfd``) at zero. The cards set
no junction parameters either, so the junction capacitances are the BSIM-CMG
defaults: 0.5 fF/um^2 of area and 0.5 fF/um of perimeter, about 14 aF a fin on each
terminal.

Pins
----

The IP is the analog macro with the control logic beside it. These are the pins
that its user connects; the codes between the logic and the macro stay inside
(Macro ports below, and ``doc/logic.rst`` for the logic's own ports).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level and timing
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 0.665 to 0.735 V
     - Supply of the macro and the logic, and ground
   * - ``ref_in``
     - input
     - VDD levels, 250 MHz, duty 45 to 55%
     - Reference; the logic runs on it, ahead of the duty corrector
   * - ``rst_n``
     - input
     - VDD levels, asynchronous
     - Reset, active low; the sequence starts when it rises
   * - ``addr[3:0]``, ``wdata[7:0]``, ``we``
     - input
     - Sampled on the rising edge of ``ref_in``
     - Register write port (``doc/logic.rst``, Registers)
   * - ``rdata[7:0]``
     - output
     - Registered on ``ref_in``
     - Register read data
   * - ``lock``
     - output
     - VDD levels
     - High after 32 reference cycles with both comparisons inside the lock
       window; low at once when a watchdog on the feedback clock sees the
       reference stop (``doc/logic.rst``)
   * - ``clk0``, ``clk90``, ``clk180``, ``clk270``
     - output
     - VDD levels, 2.5, 3.0 or 3.5 GHz
     - The four phases, each into one sampler of about 30.6 fF with its route at
       tt (``decks.SAMPLER_LOAD``)

Macro ports
-----------

The macro ``circuits/sahel.sp`` holds the analog blocks. Its codes and enables come
from the control logic (``rtl/``, Control logic below) at VDD levels, and the lock
window and ``vctrl`` comparator outputs go back to it. The transistor benches drive
the codes from sources; the loop's settling run reads the lock window through the
logic's own lock detector.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V plus or minus 5%, and ground
   * - ``ref_in``
     - input
     - 250 MHz reference, duty 45 to 55%
   * - ``clk0``, ``clk90``, ``clk180``, ``clk270``
     - output
     - The four phases, each into one sampler
   * - ``nsel1``, ``nsel0``
     - input
     - Divider select: 00 for N = 10, 01 for 12, 10 for 14
   * - ``band2`` to ``band0``
     - input
     - Ring band. A bit high switches its capacitors in, so code 0 is the fastest
       band.
   * - ``gain2`` to ``gain0``
     - input
     - Pump gain, 12% steps, mid code 4
   * - ``dcc_en``
     - input
     - High runs the duty-cycle corrector
   * - ``pump_en``
     - input
     - High enables the charge pump
   * - ``preset``, ``p25``, ``p75``
     - input
     - Preset of ``vctrl`` to 25, 50 or 75% of the 0.22 to 0.43 V window
   * - ``fast``
     - input
     - Fast start of the regulator's reference filter
   * - ``ring_rst``
     - input
     - Holds the ring out of its equal-pair latch until ``vreg`` has settled
   * - ``win1``, ``win0``
     - input
     - Lock window code: 00 for 20 ps, 01 for 40, 10 for 80, 11 for 160
   * - ``late``
     - output
     - High when the last comparison's UP or DN outlasted the reset pulse plus
       the window
   * - ``vc_hi``, ``vc_lo``
     - output
     - ``vctrl`` above 0.43 V, below 0.22 V

Loop
----

The detector gain is I_cp / pi per radian of reference phase, because the detector
makes two comparisons per period. The filter is R = 4.0 kOhm in series with
C1 = 25 pF, with C2 = 1.4 pF across. The pump gives 27.6 uA at mid gain, referenced
to a resistor of the filter's kind, and a 3-bit pump gain is chosen at every start
from a two-point count of the ring frequency, so that I_cp K_vco / N stays near
120 uA GHz/V over 12. The pump current does not follow the band code, because the
ring's gain over N is nearly the same in every band at its lock point. The filter
and the pump's mid current were chosen from the ring and pump runs of all three
corners, so that the calibrated loop holds 10 to 25 MHz and 2 dB in every band with
the widest margin (the design review, N2).

The ``model`` bench measures the ring in every band (regulator, buffers and divider
loads included) and the pump at every gain code, then runs the phase-domain model
of ``sahel/model.py`` at 25, 50 and 75% of every band's window after the
calibration. At the 3.0 GHz lock point it also estimates the integrated jitter
from device noise and simulated sensitivities (Jitter below).

Results
-------

The figures at the typical corner, each with the run that made it, are in the
results table of the README. The sign-off report (``build/signoff/sahel/``) holds
every row at every corner, and ``signoff/pending`` lists what is not met yet.

The closed loop is judged in two runs, because a whole transistor loop that settles
from a 200 ps error needs far more than 30 minutes a corner (see the design review,
F2). The settling run holds the corrector, detector, pump and filter on transistors,
with the ring and dividers as a behavioural block fitted to the ring runs of the same
corner. It starts 200 ps behind at 3.0 GHz with a 45% reference and runs 400 ns. The
lock window on transistors feeds the control logic's lock detector (``sahel_lockdet``,
run by Icarus through ngspice's ``d_cosim``), whose flag must rise and stay high to the
end; the same rule judged from the edges (32 reference cycles inside the 80 ps window,
the frequency within 0.1% over the last 128 ns) is printed beside it as
``settle_edge_locked``.

The transistor run holds every block on transistors. Before it, the transistor
regulator and ring run open loop at two ``vctrl`` levels, 12 mV below and 2 mV above
the table's lock point, over the span of the judged cycles after the same lead-in
and pre-roll. The straight line through the two gives ``vctrl`` for 3.0 GHz; the
band's fitted curvature gives an estimate of the line's error
(``trim_line_bound_pct``), which must stay under 0.01%, or check runs follow until
the ring is within 0.02%.

The reference of the transistor run plays its regular train from the first instant
of the run. Its first edge is the first of the train whose ramp ends after zero, so
no level lasts longer than the same level in the corrector's settled run, and every
net of the corrector (detector filters, integrator and edge nodes alike) starts at
its value in that settled run at the same phase of the reference. The corrector
then sees the input it saw there, and its output keeps its settled duty from the
first cycle. Where the train alone would leave the detector pairing each feedback
edge with the wrong reference edge, one of the detector's latches is preset, which
stands for one earlier edge of that input. The run starts at the trimmed
``vctrl`` with the pump off, the regulator and the ring's bias are seeded from
their own operating points, and the run goes at 2.5 ps steps (1.67 ps up to commit
ede02b8; the comparison at ss is in ``benches/loop.py``). Reference and ``fb``
edges are aligned two reference cycles before the wake, from a placing run.

This start is not the loop's own lock. The transistor loop settles a few ps from
the aligned offset, and the pump wakes six reference cycles before the ten judged
ones so that it can move there. The offsets at the wake are printed as
``wake_offset_rise_ps`` and ``wake_offset_fall_ps``, and the open-loop frequency
handed to the loop, over the last two reference cycles before the wake, as
``open_loop_frequency_error_pct``. The following checks apply to the run:

- The open-loop frequency handed to the loop must be within 0.02% of N times
  250 MHz, the trim's own tolerance (``open_loop_ok``). The judged cycles are
  shorter than the loop's slow closed-loop pole, so a ring handed over further off
  is still being pulled in there, and its offsets can lie flat enough to read as
  settled (the design review, G1).
- The duty of the corrected reference must stay within 0.05% of its first cycle
  from the wake to the end of the judged cycles (``ref_duty_change_pct``).
- Every period of the transistor divider's ``fb`` must hold exactly 12 output
  cycles.
- The per-cycle mean offset must drift by at most 1 ps a cycle, and the last
  cycle's mean offset must stay within 25 ps.
- At least four of the last judged cycles must have mean offsets within 1 ps of
  each other in all (``settled_cycles``). The static phase error is the mean over
  those cycles.

The spurs are read from ``clk0`` over an even number of the settled cycles, at
least two, and the same fit is made at 375 and 625 MHz, where no reference harmonic
falls. The higher of those two readings is the floor of the record, and a level
under it is given as the floor and flagged (``spur_250_below_floor``,
``spur_500_below_floor``). The power comes from the judged cycles.

The run then goes on for four more cycles as the base of the step run. This is a
second run from the same state and plan, at the same time step, in which the
reference moves 40 ps later at the start of the judged cycles and which runs 14
cycles after that. The step's own response is the stepped run's offsets and filter
voltages less the base run's, comparison by comparison (``judge.superposed``), so
the loop's own settling after the hand-over drops out. The two runs' difference
over the last two pre-roll cycles is taken as its zero. The change of the filter's
charge over the first four periods after the step must have the right sign and lie
within 0.7 to 1.4 times the pump charge that the offsets imply. The response is
held against the model's step response to the applied 40 ps, taken at the same
rising and falling comparisons and averaged over each reference cycle in the same
way (``step_mismatch_pct``). The loop counts as locked only when the settling
run locked and every check of the transistor runs passed.

The whole settling run (``make loop-full``, outside CI) holds every block on
transistors, with the lock window feeding the logic's lock detector as in the
settling run. It is placed as the transistor runs are, with ``ref`` and ``fb``
aligned, and every reference edge from halfway through the low level before the
wake then comes 200 ps earlier (``judge.lead_step``), so the pump wakes 200 ps
behind at the trimmed ``vctrl``. It runs 400 ns from the wake at the transistor runs'
step (2.5 ps, 1.67 ps up to commit ede02b8) and
prints the lock detector's flag and its rise after the wake (``full_lock_flag``,
``full_lock_ns``), the start of the 32 in-window cycles judged from the edges
(``full_edge_lock_ns``) and the static phase error over the settled cycles among
the last twenty (``full_static_phase_error_ps``). Placed at the 200 ps error
itself, the run had stopped after its placing run (``doc/design_failures.rst``,
"Whole transistor run placed at the 200 ps error").

Its run at tt (``make loop-full CORNER=tt`` with ``SAHEL_JOBS=4``, in a clean
clone of commit 38bc5fb, schematic) locked: the detector's flag rose 152.5 ns
after the wake (``full_lock_ns``), the edges settled into the window from
14.7 ns (``full_edge_lock_ns``), and over the 15 settled cycles among the last
twenty the static phase error was 2.82 ps, with ``fb`` ahead
(``full_signed_static_phase_error_ps`` = -2.82 ps; the last offset -2.55 ps).
The frequency was 0.043% from its target, ``vctrl`` ended at 0.3096 V against the
trimmed 0.3096 V, and the reference duty moved by -0.15 points. Band 3, gain code
1 (18.2 uA) and the 80 ps window code were those of the two-run form. The single
transient took 4386 CPU-s (73 minutes) and the whole bench 5086 CPU-s, in 80
minutes of wall time beside the doubled-wire sweep and the crossings, which held
the other cores. The two-run form's figures at tt are in the README's results.

The ``osc`` bench runs the ring with its output and divider buffers and the
divider, every band at five ``vctrl`` levels, at both ends of supply and temperature
of each corner. The ring runs from a source at the transistor regulator's DC output
for the ring's load, found by an operating point at the same supply and temperature,
because the band table then needs no regulator start-up in each of its runs. The
error of this substitution is measured in the ``loop`` bench, where the open-loop
trim with the transistor regulator lands ``trim_fit_error_mv`` away from the table's
lock point (see the results in the README). The range is taken at 25% and 75% of the 0.22 to 0.43 V window, where
the band search can place a lock point, and the overlap over the whole window. The
bench also starts the ring from its equal-pair latch, and prints the systematic
quadrature and duty of the four phases at the 3.0 GHz lock point without mismatch.

Design failures met while closing the loop are noted in ``doc/design_failures.rst``,
and those of each block in its own section below. The findings of the design
reviews, with the test or run that covers each, are in ``doc/design_review.rst``.

Jitter
------

The integrated jitter from 100 kHz to 125 MHz at 3.0 GHz is 2.53 ps (tt),
2.46 ps (ss) and 2.52 ps (ff) against the 5 ps row and its 4 ps stretch
(``model`` runs of the CI of 9e34d70, schematic). It is an estimate: the
``model`` bench takes every source's noise from ``.noise`` of its own block and
its sensitivity from charge kicks or short transients at the corner, and carries
each through the phase-domain model. The ASAP7 model cards carry no noise
parameters, so flicker noise comes from the BSIM-CMG defaults. The largest source
is the ring's bias chain (1.8 to 2.0 ps), then the filter resistor and the ring's
own devices (about 1 ps each). ``doc/noise.rst`` gives the method, every source
and the known-answer check of the ring's method, and ``doc/phase_noise_tt.png``
the output phase noise by source at tt.

Supply rejection
----------------

A 5 mV, 100 MHz sine on the VDD pin gives 0.97 ps (tt), 1.12 ps (ss) and
0.75 ps (ff) peak-to-peak at the outputs through the loop, against the 5 ps row
(``supply`` runs of the CI of 9e34d70, schematic). The output buffers on VDD give
most of it, because the regulator rejected 37 to 40 dB at 100 MHz. These
figures predate the present regulator, which rejects 31 to 36 dB at 100 MHz
(its section below), and the ``supply`` bench has not been run on it. At 10 MHz the
same ripple gives up to 3.3 ps, and at 1 MHz up to 1.6 ps, by a small-signal
route, because the ring's floor current follows its rail below the bias tap's
pole and the loop's error transfer is still 0.9 at 10 MHz. ``doc/supply.rst`` gives the
supply network assumed and the method.

Control logic
-------------

The logic runs on the reference ahead of the corrector. After reset it holds the
regulator's fast start for 64 cycles, lets it settle for 512 with the ring held,
releases the ring, runs the corrector for 256, searches the band by counting
feedback edges over 64 cycles a trial, counts the ring's gain at the 25% and 75%
presets over 1024 cycles each to set the pump gain, then opens the preset and
enables the pump. Lock is declared after 32 reference cycles with both
comparisons inside the window and one feedback edge a cycle, and dropped after four
cycles outside or at once when a watchdog on the feedback clock sees the reference
stop. ``vctrl`` outside its window for 64 cycles, a write to N or to the band, or
the restart bit restart the sequence from the band search. ``doc/logic.rst`` gives
the registers, the sequence and the clock crossings, and ``doc/logic_bench.rst``
the self-checking bench that closes the logic around the loop model at tt, ss and
ff (``make logic``) with its cases and their results. From reset to lock at 3.0 GHz
the model's cold start takes 14.23 us (tt), 14.24 us (ss) and 14.27 us (ff)
(``model`` bench at the logic bench's commit bc66813, model).

Mismatch
--------

Over 20 fixed seeds of threshold mismatch (15 mV for one fin, over the square
root of the fin count) on every device of the ring, output and divider buffers
and duty corrector, the worst spacing error of the four phases is 1.83 degrees
(tt), 1.68 (ss) and 2.07 (ff) against 2.5, and the duty of every phase lies
within 49.17 to 51.18% against 48 to 52% (``match`` runs of the CI of 9e34d70,
schematic). The corrector leaves at most 1.08% (tt), 0.84% (ss) and 1.76% (ff)
of reference duty error, against the 1% stretch row. At the top of the ``vctrl``
window the ring's header has too little headroom to stay saturated at ss, with
or without mismatch, which stands in ``signoff/pending``. ``doc/match.rst``
gives the seeds and every figure.

Doubled wire loads
------------------

On ASAP7 nothing analog is drawn, so doubled wire loads stand in for layout.
``make wires2x`` ran every bench that a row reads (``loop``, ``osc``, ``match``,
``model``, ``supply``, ``tb_lockwin``, ``tb_vcomp``) at tt, ss and ff with
``wire_scale`` = 2, on the schematic netlists of commit 9e6babb, seven runs at a
time beside the whole transistor settling run and the crossings; it took
23,079 CPU-s and 83 minutes. ``doc/wires2x.rst`` (generated by
``sahel/wires2x.py``) holds every row, met or not. Every row of the specification
and of the project holds at every corner but one: the lock window misses at ss,
27.0, 37.1, 38.9 and 38.1% of window error for the 20, 40, 80 and 160 ps codes
against 25% (``H11`` in ``signoff/pending``). The corrector's reference duty
stretch row misses at tt (1.07%) and ff (1.75%), as it does with single wire
loads. Among figures without a row, the detector's reset pulse reads 52.18 ps at
ss against its 50 ps bound (40.12 at tt, 32.83 at ff; ``H12``). With doubled
wires the fastest band still reaches 3.840 GHz at ss (at least 3.6), the slowest
2.024 GHz (at most 2.4), the loop locks at every corner with at most 1.22 ps of
static phase error, and the header keeps 12.8 mV of headroom at ss.

Planted faults
--------------

Besides the logic's planted fault (``doc/logic_bench.rst``), two slips in circuits
are ``[[fault]]`` entries of ``signoff/sahel.toml``, each a patch under
``tests/faults/`` that sign-off applies to a copy, aimed at the shortest bench
whose row it moves:

* ``filter_c1_tenth.patch`` writes the filter's C1 as 2.5 pF where 25 pF is
  meant. The ``model`` bench takes R, C1 and C2 from ``circuits/lf.sp``
  (``decks.filter_passives``, ``tests/test_filter_passives.py``), so the zero
  moves from about 1.6 to about 16 MHz. Applied to a clone and run with ``make
  model CORNER=tt`` (schematic, model, 653 CPU-s), the peaking read 9.17 dB
  against the 2 dB row, with the bandwidth at 18.39 to 21.61 MHz.
* ``vcomp_half_load.patch`` draws the upper comparator's first-stage output load
  with 96 fins where its diode has 192. Run with ``signoff sim signoff/sahel.toml
  tb_vcomp --corner tt --at temp=105 --at vdd=0.665`` on a patched clone
  (schematic), the worst trip error read 32.60 mV against the 10 mV row.

A pump whose current mirror is off by a factor of two is no fault that a row
catches, because the gain calibration absorbs it: with the DN source's diode
drawn at 32 fins where 16 are meant (the pump at about half its current at every
code), ``make model CORNER=tt`` on a patched clone met every model row (bandwidth
15.75 to 19.08 MHz, peaking 1.10 dB, one band point whose code missed its target).

.. include:: blocks/dcc.rst
.. include:: blocks/pfd.rst
.. include:: blocks/cp.rst
.. include:: blocks/lf.rst
.. include:: blocks/ldo.rst
.. include:: blocks/ring.rst
.. include:: blocks/divbuf.rst
.. include:: blocks/div57.rst
.. include:: blocks/div2.rst
.. include:: blocks/obuf.rst
.. include:: blocks/lockwin.rst
.. include:: blocks/vcomp.rst
