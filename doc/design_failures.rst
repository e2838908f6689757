Design failures in the loop benches
===================================

These notes cover failures met while closing the loop. The failures of each block
are noted in its own section of the datasheet.

Behavioural feedback at mid-rail stops the operating point
-----------------------------------------------------------

Symptom
   The settling deck found no operating point ("Transient op failed, timestep too
   small", trouble at ``xdcc.a1``) whenever the behavioural divider output started
   near mid-rail or low, or when its source read ``v(vdd)``.
Cause
   The behavioural output stage then sits in the high-gain region of its inverters,
   and a source whose value follows a supply node adds a Newton path that gmin and
   source stepping could not walk.
Fix
   The behavioural block takes its level from the corner's ``vdd`` parameter, and its
   phase starts 0.75 output cycles in, so that ``fb`` sits high at the operating
   point. Shown by ``make loop CORNER=tt``, settling run.

Duty-corrector preset on its capacitor alone
--------------------------------------------

Symptom
   With only the integrator node ``vint`` preset, ``vint`` moved 150 mV in the first
   nanosecond of the settling run and the reference stopped toggling.
Cause
   The operating point is taken with a static reference, so the integrator's
   amplifier sits far from its working point and the preset charge on the
   integrating capacitor is not its own.
Fix
   Every inner net of the corrector that holds still to 50 mV in the settled run is
   preset from its mean there. Nets that switch are left free, because presetting
   them at their mean made a false reference edge at the start. Later replaced by
   the phase-matched preset of the next note.

Corrector handed over at its means
----------------------------------

Symptom
   In the transistor runs the corrected reference's duty moved through the judged
   cycles: at ff it read 52.2% in the first cycle, 48.4% three cycles later, and
   came back to the settled 50.04% only after about 80 ns; at tt it went from
   51.1% to 48.9% and was still at 49.9% after 100 ns. The judged cycles (38 to
   78 ns) ran with the corrector recovering.
Cause
   The corrector was preset from the means of its nets over its settled run's
   last 40 ns. Its duty detector ripples by 0.25 V (first pole) and 0.13 V
   (second pole) over a reference cycle and its integrator by 54 mV (ff, -20 C),
   so the means are not the state at any one instant, and the detector read a
   false duty error until the integrator had worked it off.
Fix
   The corrector's nets are taken from its settled run at the instant whose
   phase matches the start of the run they seed: as long before a reference edge
   of the same kind as the run's first edge comes (``judge.state_at_phase``,
   tested). ``signoff sim`` of the ``loop`` bench at ff: the corrected reference
   read 50.04% from its first cycle in the placing runs.

First comparison paired with the wrong edge
-------------------------------------------

Symptom
   The settling run started with offsets of -930 ps and slipped cycles before
   locking, and the step comparison read 125%.
Cause
   The dual-edge detector pairs each feedback edge with the reference edge that
   follows it when a feedback edge arrives before any reference edge. A late first
   edge from the duty corrector, just after the operating point, was enough.
Fix
   The reference starts with its first edge after 100 ps, ahead of the partner of
   the first feedback edge, and the pump wakes only after that first feedback edge
   has cleared the detector. Reference edges before the partner only hold UP.
   The reference now plays its train from zero, and a detector latch preset
   takes the place of an early edge (see "Reference started off the corrector's
   settled train").

Operating points that fail for one control voltage in a thousand
----------------------------------------------------------------

Symptom
   The open-loop trim stopped at its third step: no operating point at
   ``vctrl`` = 0.35281 V, where 0.35264 V and 0.35282 V converged.
Cause
   The divider's counter outputs float while its clock is low, so the operating
   point of a deck with the divider rests on the shunt conductance and converges or
   not by chance. Options for gmin, source stepping, tolerances and the shunt did
   not change the outcome.
Fix
   Decks with the divider set a legal counter state by ``.ic`` and the shunt, and a
   failed operating point is tried again with ``vctrl`` moved by 20 uV (at most
   40 uV, about 0.007% of frequency). Each run prints the move it needed.

Pump idle after the operating point
-----------------------------------

Symptom
   The settling run drifted away from lock, and ``vctrl`` dipped by 0.17 mV during
   each 200 ps UP pulse instead of rising by several millivolts.
Cause
   The operating point of the settling deck fell back to a short transient, in which
   the pump's band mirror node, with its 1 pF filter capacitor, did not charge. The
   pump then delivered almost no current for tens of nanoseconds.
Fix
   The loop decks preset every inner net of the pump from a plain operating point of
   the pump alone, at the lock point's band, gain and ``vctrl``. Shown by
   ``make loop CORNER=tt``, where the step comparison came back to 5.5%.

Regulator drift in the ten-cycle run
------------------------------------

Symptom
   The ring period moved from 332.4 to 333.9 ps and back over the first 40 ns of the
   transistor run, and the corrector's duty started at 51.7%.
Cause
   The regulator starts from its DC state at the ring's mean load, which is not its
   state with the ring's current spikes, and its 5 MHz loop takes tens of
   nanoseconds to settle. The corrector was kicked by the one short reference pulse
   that clears the detector of the divider's first edges.
Fix
   The pump wakes only after a 40 ns lead-in, and the open-loop trim measures the
   frequency over the same span as the ten cycles.

Regulator unstarted at ff and -20 C
-----------------------------------

Symptom
   At ff the open-loop trim found no operating point with any nudge, and the
   transient operating point that followed left ``vreg`` collapsing, so the ring
   stopped and the loop bench ended without its ten-cycle run.
Cause
   The regulator's start-up and reference nodes were not all seeded, and a
   transient operating point leaves every unseeded capacitor with a slow charge
   path empty. It keeps ``.ic`` and ``.nodeset`` seeds (tested at ff -20 C, ss
   105 C and tt with the regulator and the transistor ring).
Fix
   Every deck that holds the regulator seeds all of its nodes from its own
   operating point at the ring's load, and every deck with the ring seeds the
   ring's 10 pF bias tap, which otherwise starves the ring for hundreds of
   nanoseconds. Shown by ``make loop CORNER=ff``.

No operating point for the whole transistor deck
------------------------------------------------

Symptom
   At tt the whole transistor deck found no operating point with any nudge of
   ``vctrl`` (dynamic and true gmin stepping and source stepping all failed, with
   every node NaN), although the trim deck (regulator, ring, buffers and divider)
   and the settling deck (corrector, detector, pump and filter) each converged.
   The runs fell back to a transient operating point, which leaves the
   regulator's 6.4 us reference filter off by about 1 mV, and the judged cycles
   drifted 6 ps a cycle.
Cause
   The corrector's inverter chain and the detector's ``ref`` delay line were left
   to the solver. Taken apart, the deck converged without the corrector and
   without the divider, and with every block once these logic nodes were seeded
   at the level of the reference at time zero. A start with ``uic`` was tried and
   dropped: ngspice then keeps the ``.ic`` levels of the kit's OSDI devices only
   in part (the regulator's ``vr`` started at 0.07 V against 0.31 V), and
   ``vreg`` was still moving by 2 mV at 80 ns.
Fix
   The loop decks seed ``a1`` to ``a3`` and ``ref`` of the corrector and
   ``ref_d1`` to ``ref_d5`` of the detector at the levels that the reference's
   first value sets (``reference_path_ic``, tested in ``tests/test_benches.py``).
   The seeds are the levels the circuit settles to, so they move no operating
   point.
Not enough at ff
   At ff and -20 C (clean-clone CI of commit bc59f2a) the trim decks, which hold
   no corrector, and the whole transistor deck found no plain operating point
   with any nudge. From the transient start the judged cycles drifted -5.9 ps a
   cycle, the first correction read -0.37 of its expected size and the step
   differed from the model by 144%. See the next note.

No operating point at ff and -20 C with Sparse 1.3
--------------------------------------------------

Symptom
   At ff and -20 C the open-loop trim deck (regulator, ring, buffers and divider)
   found no plain operating point at vctrl 0.3267 V or 20 uV either side: every
   node went NaN through dynamic and true gmin stepping and source stepping, with
   "singular matrix" warnings on the inner nodes of the band capacitors and the
   samplers. Seeding every ring and divider node with ``.ic`` or ``.nodeset``
   did not help, and neither did more gmin or source steps or more iterations.
   A transient operating point with a supply ramp and the regulator's fast start
   did converge, but took 157 to 362 CPU-s and left the ring's 10 pF bias tap 2
   to 4% low.
Cause
   Taken apart, the deck converged once the divider (``div57``) was left out, or
   its clock held low, and the divider alone converged too: the dynamic counter's
   floating nodes, with the rest of the deck, defeat Sparse 1.3's pivoting at
   cold. KLU converged on the same deck at seven vctrl values from 0.25 to
   0.40 V, each by gmin stepping, while it fails the regulator's and the pump's
   small ``.op`` decks there, which Sparse 1.3 solves.
   With KLU alone and the counter left out, the first loop run at ff still
   read trim frequencies 3e-4 apart for 0.13 mV of ``vctrl``: the log showed
   that ngspice 45, once gmin and source stepping fail, falls back on its own to
   a 10 us transient operating point, which the bench had taken as a plain one.
   Seeding the eight ring nodes at the state that ``ring_rst`` holds let KLU
   converge on the trim deck at all six vctrl values tried from 0.31 to 0.34 V,
   where it had found a plain point at none of them (``.nodeset`` in their
   place did not).
Fix
   ``spice.run`` runs every deck with KLU first and Sparse 1.3 second, then the
   nudges with KLU, then the bench's own transient operating point. A run that
   ngspice moved to its own transient operating point counts as failed. Every
   deck with the ring seeds its nodes at the reset state
   (``decks.ring_reset_ic``). The counter also left the decks of the ring's band
   runs, the quadrature runs and the trim, where it only loads the divider
   buffer's output: in band 5 at ff and -20 C the five frequencies and ring
   currents agreed within 1e-5 with and without it, and the run took 47% less
   CPU (40 against 75 s with KLU; Sparse 1.3 took 90 s). The quadrature run at
   tt, -20 C and 0.735 V (clean-clone CI of 806e852) read 0.1093 degrees of
   systematic spacing error without the counter and 0.1093 with it. The trim runs four
   points in one round and takes ``vctrl`` from their least-squares quadratic
   (``judge.trim_from_bracket``, tested), where the straight line through three
   needed two more runs in series at ff. ``loop.py`` run outside signoff at ff:
   every deck converged on its plain operating point at the first try, and the
   quadratic's residual was 4.4e-6.

Corrector settling from the rail
--------------------------------

Symptom
   The corrector's settling run took 500 ns, and its integrator sat at the rail
   for the first 150 ns.
Cause
   The corrector was enabled at time zero, so its operating point held a DC
   reference and saturated the integrator.
Fix
   The enable rises at 2 ns, as the sequencer raises it, so the integrator starts
   from ``vref``. At tt its mean over the last 40 ns of a 300 ns run was 0.49488 V
   against 0.49486 V after 500 ns from the rail, and the duty 49.911% against
   49.910%. The bench fails where the mean moves more than 0.5 mV between the last
   two 40 ns spans (``dcc_vint_change_mv``). In the clean-clone CI of commit
   bc59f2a, 300 ns served at tt (0.04 mV) and ff (0.004 mV) but not at ss
   (1.22 mV), which stopped the ss loop bench, so the run is 500 ns again, now
   from ``vref``. That length has not been run at ss.

Finished runs read as cut short
-------------------------------

Symptom
   The whole tt transistor run stopped with "run ended at 1.248e-07 s, before
   1.248e-07 s" after reaching its end.
Cause
   ngspice's ``echo`` prints six significant digits, so an end time such as
   124.7724 ns reads 124.772 ns, 3e-6 short of the stop time, against a 1e-6
   tolerance.
Fix
   The runner accepts an end within 1e-5 of the stop time. A collapsed time step
   ends a run far earlier.

Judged cycles drifting after the hand-over
------------------------------------------

Symptom
   In the tt transistor run the per-cycle offsets fell by 2.7 ps a cycle over the
   ten judged cycles, from the hand-over toward -7.4 ps, and the drift check
   failed.
Cause
   With the ring and divider on transistors, the loop settles at a static offset
   about 6.6 ps from that of the behavioural settling run (-0.8 ps), because the
   real ``fb`` edges meet the detector with other delays, and the hand-over
   started at the behavioural offset plus 10 ps.
Fix
   The hand-over starts with ref and ``fb`` aligned, and the pump wakes six
   reference cycles before the judged ones so that the loop can move toward its
   own offset first. That start is not the loop's own lock. What is left at the
   wake and through the judged cycles is printed as ``wake_offset_rise_ps``,
   ``wake_offset_fall_ps`` and ``settled_cycles`` (see "Reference started off the
   corrector's settled train" and "Ring still settling at the wake").

Trim aimed outside its bracket
------------------------------

Symptom
   At ss all three trim points ran above 3.0 GHz, the interpolation clamped to
   the lowest point, and two more sequential runs were needed.
Cause
   The open-loop regulator and ring at 1.67 ps steps needed 3.5 mV (tt) to
   7.4 mV (ss) less ``vctrl`` than the band table, which runs from an ideal
   source at 2 ps steps, and ``numpy.interp`` does not extrapolate.
Fix
   The bracket leans low (-10, -4 and +2 mV around the table's lock point), and
   ``vctrl`` comes from the straight line through the three points. This was
   later replaced by one round of four points (-11, -5, +1 and +7 mV) and their
   quadratic (see the note on the operating point at ff), and then by two points
   (-12 and +2 mV) and their straight line, whose error the band's fitted
   curvature estimates (see the note on the CI time).

Transistor loop too slow for CI
-------------------------------

Symptom
   At tt, a 125 ns transistor run with the judged cycles and the phase step took
   over 30 minutes of CPU, behind a 600 ns settling run and two trim rounds. Later,
   the clean-clone CI of 806e852 took 75.7 minutes (about 526 CPU-minutes: loop
   5987 to 6564 CPU-s a corner, oscillator 873 to 985 a run, model 473 to 574).
Cause
   The bench ran every stage in series. In the later CI the work itself was the
   bound: 526 CPU-minutes need 66 minutes on 8 cores even when packed. In every
   long deck the time step is held at its maximum (16 ns of the whole loop deck
   took 10523 time points at 1.67 ps), and 92% of the run is device evaluation
   (ngspice ``rusage all``), so only fewer simulated nanoseconds or fewer Newton
   iterations save CPU.
Fix
   The settling run and the trim run side by side, the trim is one round, and the
   judged cycles (1.67 ps steps) and the phase step (2 ps steps) run side by side
   from one hand-over. Each bench prints its CPU time. Later: the trim takes two
   points instead of four; the loop bench runs each band at the middle of the
   window only (3.5 ns) to pick its band, and sweeps that band alone, since the
   ``model`` bench prints the figures of every band; the corrector's settling run
   goes on beside the ring runs and the trim, which need nothing from it; the
   phase step comes at the start of the judged cycles instead of two cycles in;
   and the oscillator and model runs take the lowest scheduling priority, so that
   the loop bench's chain goes first and they fill the cores that it leaves.
   Later still: the settling run was cut from 600 to 400 ns, once the lock
   window's transistors and the co-simulated lock detector had made it the
   longest chain of the sign-off (1833 to 1954 s a corner in the clean-clone CI
   of 577f113, whose whole run took 65 minutes in the landing CI of e938410).
   The detector's flag rises about 150 ns after the pump wakes, so 62 reference
   cycles of held lock remain. The CI was still CPU-bound: signoff ran eight benches at
   once and each asked for up to four simulations, so up to 32 ngspice runs
   shared the eight cores, and a 4 ns slice of the whole deck took 34.3 s of
   CPU a copy with 8 copies at once, 36.9 s with 16 and 40.8 s with 24. Every
   ngspice run of the command benches now takes one of eight slots
   (``sahel/slots.py``, tested in ``tests/test_slots.py``), the oscillator and
   model benches leaving one of them to the others, and the lock-window bench
   runs each code on its own (75 ns a run in place of 288 ns for a corner), so
   that its runs fill the last cores. In the clean-clone CI of d942e1f the
   oscillator runs took 277 to 313 CPU-s against 389 to 468, the loop bench
   3241 to 3576 against 4705 to 5320, and the whole CI 58.2 minutes.
Tried and dropped
   ``reltol`` 1e-3 in place of 1e-4 for every loop run at ff (``loop.py
   --reltol 1e-3`` beside a run at 1e-4): the corrector's 500 ns run took 486
   against 484 s, the trim runs 406 to 416 against 444 to 456 s and the placing
   run 126 against 163 s, with trimmed ``vctrl`` 0.326011 against 0.326015 V; the
   gain was too small to keep a looser tolerance. A 3, 4, 5 or 10 ps largest
   step for the corrector's run (60 ns slices at ff, with trap and with gear):
   ngspice stopped with "timestep too small" at the first reference edge, at node
   ``ref_in``, where 2 ps runs. Saving only the written vectors (``.save``) in a
   16 ns slice of the whole loop deck: no gain to find, as device evaluation takes
   the time.

Two edges in the slowest band's window
--------------------------------------

Symptom
   In the clean-clone CI of 806e852 the oscillator run at ss, -20 C and 0.665 V
   stopped: band 7 at 0.22 V left two rising edges in its 1.75 ns window, and
   every ``osc`` row lacked its value there.
Cause
   The band runs at 1.67 GHz give about 2.9 periods in the window, and the
   frequency read (``measure.period_and_frequency``) needs three edges. The ring
   seeds moved the first edges so that only two fell inside.
Fix
   ``decks.step_frequencies`` takes one whole period from two edges and still
   fails with one (tests in ``tests/test_benches.py``). On that run's waveform it
   reads 1.666 GHz, in line with the band's 1.889 GHz at 0.2725 V. ``signoff
   sim`` of ``osc`` at ss after the fix (four runs, outside CI): every ``osc`` row
   met, the failed run giving fmin 1.889 GHz, overlap 32.38% and duty up to
   50.216%. Not yet through CI.

Phase step read with the loop's own settling
--------------------------------------------

Symptom
   In the clean-clone CI of 806e852 the transistor loop's response to the 40 ps
   phase step differed from the model's by 23.1% at ff (9.8% at tt, 5.6% at ss),
   over the 20% row, and the first correction read 1.29 of the expected charge.
   The measured response overshot to +16 ps where the model went to +6.6 ps.
Cause
   Not the model. The transistor loop was still settling from its hand-over when
   the step came: in the unstepped run at ff the per-cycle offsets went from
   +32 ps (4 cycles after the pump woke) through -15 ps (at the step) to -7.6 ps
   eight cycles later, and that motion was read as part of the step's response.
   Fitting the model to the measured response called for a third of C1, which the
   filter does not have; a pole in the ring's tuning path did not fit either.
Fix
   The unstepped run lasts as long as the stepped one, and the step's response is
   the difference of the two, comparison by comparison, with the filter voltages
   taken the same way (``judge.superposed``, tested with a base run that settles on
   its own, both orders, a missing and a shared comparison, and garbled input). On
   the waveforms of that ff run, over the 28 ns both runs covered, the mismatch
   fell to 2.2%. ``signoff sim`` of the ``loop`` bench at ff after the change,
   with the step still two cycles into the judged ones: 2.30% over 54 ns of
   response, first correction 0.94 of expected.

Reference started off the corrector's settled train
---------------------------------------------------

Symptom
   In the tt transistor run of the clean-clone CI of 0cb0d89 the high time of the
   corrected reference was 2047 ps (51.2%) at 8 ns and 2037 ps at the wake, and
   came down to 1998 ps with a time constant near 20 ns through the judged cycles,
   while ``ref_in`` held 1800 ps. The falling offsets started at -47 to -41 ps
   against +0.5 to +2.0 ps rising, and the judged cycles carried the loop's
   response to that (drift -0.98 ps a cycle, static phase error 1.7 ps).
Cause
   The corrector was handed over at the phase of the run's first edge as if its
   input had followed the settled train up to then, but the plan of the run could
   hold the first level longer than any level of the settled run, by starting the
   grid later or after a preamble edge, and a preamble also cut short the level
   that followed it. The detector and integrator then took in a false duty error
   in the first nanoseconds and worked it off with the integrator's time
   constant. A corrector and detector run at tt from the settled state shows the
   size: with the reference held low 3.5 ns before its first rise, the output
   started at 57.9% and was still at 50.09% 72 ns later, and from a plan that
   plays the settled train it held 49.912% within 0.0003% over 80 ns (ngspice 45,
   2 ps steps, schematic). The CI run's own plan is not kept. On the present tt
   deck the old planning picks the same plan as the new one, a first rise 0.27 ns
   in, so that run cannot show which start the CI run had.
Fix
   The reference of every loop run plays its regular train from zero, its first
   edge being the first whose ramp ends after zero (``judge.align_reference``).
   Where the detector would be left pairing the wrong edges, one of its latches is
   preset in place of a preamble. Every net the corrector drives, its edge nodes
   and ``ref`` included, is taken from the settled run at that phase, and the
   settled run goes at the transistor runs' time step. The bench fails where the
   duty of ``ref`` moves more than 0.05% from the wake to the end of the judged
   cycles. Tested on a synthetic corrector at 45, 50 and 55% reference duty and six
   start phases over a period (``tests/test_handover.py``, moves under 0.00001%),
   and ``signoff sim`` of ``loop`` at tt on 0.7 V, 25 C (schematic, junction
   areas): ``ref_duty_change_pct`` 0.0006% over 16 cycles.

Ring still settling at the wake
-------------------------------

Symptom
   In the same ``signoff sim`` of ``loop`` at tt the offsets at the wake were
   +23.9 ps rising and +29.4 ps falling, eight nanoseconds after ref and ``fb``
   were aligned. The loop pulled them in through the judged cycles (drift
   -2.27 ps a cycle, final offset -11.0 ps), only the last two cycles lay within
   1 ps of each other, and ``locked`` read 0.
Cause
   The ring runs slow after its start and is still speeding up. Over the last two
   reference cycles before the wake it ran 0.31% slow
   (``open_loop_frequency_error_pct``), -0.54% at 4 ns and -0.21% at 16 ns, with
   ``vctrl`` and ``vreg`` flat to 1 uV. The trim runs show the same motion, from
   2.930 GHz at 2 ns to 2.957 GHz at 70 ns (trim0), still 0.015% a 10 ns at the
   end, so the trim, taken over the judged span, cannot cover the wake. At ss
   (band 0) the same start settles within 8 ns and stays within 0.003% from 16
   to 70 ns in the trim run, and the loop there wakes within 5 ps. The CI of
   0cb0d89, before the junction areas, woke at tt with rising offsets of +0.5 to
   +2 ps.
Fix
   The band bank on driven lines, which has no floating node. The old bank's off
   bits left each capacitor's source and drain floating behind a switch, at a level
   that the ring's swing moves through the junctions and that settles only by
   leakage. That is the likely cause, because the same start settled within 8 ns
   at 105 C (ss), where leakage is far larger, but no node was isolated. With the
   new bank the ``loop`` bench at tt (``signoff sim``, commit 2725922, schematic
   with junction areas) read the ring 0.0055% from its target before the wake and
   woke at -0.7 ps rising and -3.5 ps falling, and all ten judged cycles were
   settled. The ring's start state in the decks was not changed.

Model read a quarter period apart
---------------------------------

Symptom
   Fed the model's own exact response, ``step_mismatch`` read 4.54% (2.7 to 5.6%
   for loops of 9 to 23 MHz). A loop with 0.65 times the model's gain read 19.9%,
   where like for like it reads 22.5%, and one with 1.4 times read 22.7% against
   18.6%.
Cause
   The cycle means of the offsets, stamped at the rising comparison, were held
   against the model at the rising instant alone, and the model was scaled to the
   first measured mean instead of the applied step. The stepped run also went at
   2.0 ps steps against 1.67 ps in its base run.
Fix
   The model is taken at every rising and falling comparison, averaged over each
   cycle in the same way, and scaled to the applied step, and both runs go at one
   time step. Tested against the closed-form response (``tests/test_step_model.py``):
   the model against itself reads 0.0000%, loops at 0.5 and 2 times its gain read
   35.75% and 38.96%, equal to their like-for-like figures. ``signoff sim`` of
   ``loop`` at tt: 4.15% for the 40 ps step, 4.57% for the settling run.

Frequency error at hand-over read from the closed loop
------------------------------------------------------

Symptom
   On a perfectly trimmed synthetic ring, offsets drifting -0.98, +0.04 and
   -0.18 ps a cycle read +0.0245%, -0.0010% and +0.0045% of frequency error.
Cause
   The figure was taken over the judged cycles, where the loop holds the ring,
   so it was the change of the offsets over the span.
Fix
   The bench prints ``open_loop_frequency_error_pct``, the ring's error against
   3.0 GHz over the last two reference cycles before the wake, with the loop
   still open (tested in ``tests/test_judge.py``). At tt it reads -0.31%; see
   "Ring still settling at the wake".

Spurs read on an unsettled record
---------------------------------

Symptom
   The spur fit took 120 edges of the judged cycles while the loop was still
   settling. On synthetic records a loop-shaped transient alone read -55.0 dBc
   at 250 MHz, and a 22 fs tone, the tt figure of -73.5 dBc, read -54.0 dBc with
   it. An FFT of the same tt record read -80.2 and -92.1 dBc against the bench's
   -73.5 and -78.5 dBc.
Cause
   The quadratic trend of the fit leaves the curvature of a ringing transient,
   which leaks into the tone, and the fit gave no floor to hold a level against.
Fix
   The spurs are read over an even number of the settled cycles at the end of the
   judged span, and the same fit at 375 and 625 MHz, where no reference harmonic
   falls, gives the floor of that record. A level under the floor is given as the
   floor and flagged (``spur_250_below_floor``). Tested with 8 ps of 25 MHz
   ringing that decays with 15 ns (``tests/test_measure.py``): over its first ten
   cycles it reads -60.3 dBc alone, and over the 32 settled cycles a 22 fs tone
   reads -73.6 dBc against its -73.7 dBc, with the floor at -107.9 dBc.

Settling run ended on a repeated time point
-------------------------------------------

Symptom
   The first ``signoff sim`` of ``loop`` at ss after the hand-over change stopped
   after its transistor runs with "t is not strictly increasing".
Cause
   ngspice wrote the settling run's last time point (600 ns) twice, and the
   crossing search refuses a time axis that does not rise.
Fix
   The loop bench drops an exactly repeated time point from every waveform it
   reads and still fails where time goes back (``read_waves``, tested in
   ``tests/test_benches.py``).

Detector reset pulse too long with junction areas
-------------------------------------------------

Symptom
   With the junction areas of ``circuits/junctions.inc`` on every device, the
   detector's reset pulse at zero error grew from 37.8 to 43.3 ps at tt and from
   47.8 to 55.7 ps at ss, over the 50 ps limit (``tb_pfd`` at tt and ss,
   schematic with junction areas, before the change).
Cause
   The reset delay was four inverters of 4 fins with 30 nm channels. The two
   drains of such an inverter add about 0.14 fF of junction at zero bias, mostly
   sidewall, against about 0.5 fF of 30 nm gate and wire on the node, so the whole
   loop slowed by about 15%. The window had been met with only 2 ps to spare.
Fix
   The four delay inverters have 20 nm channels, and the last three have 6 fins so
   that the wire load is a smaller share of each node. Two inverters with 40 nm
   channels gave 48.7 ps at ss and 31.6 ps at ff, but the operating point of
   ``tb_pfd`` at ff then failed ("Transient op failed, timestep too small"), so the
   four-stage loop was kept. The results are in the detector's section.

Divider bench at ff after the detector's reset delay changed
------------------------------------------------------------

Symptom
   ``tb_div`` at ff lost 3 of its 24 cases. The operating point read 6e20 A from
   ``vdl``, the supply of the detector and output buffers, and the transient
   stopped at its first step ("Timestep too small; initial timepoint: trouble
   with node ringb"). The same case with the earlier detector ran.
Cause
   The bench seeds the detector's latches and ``rstb`` but left the three inner
   nodes of the reset delay free. With the 20 nm delay inverters of 6 fins,
   Newton found no path from that start at ff and -20 C in some start states
   of the counter.
Fix
   ``tb_div`` seeds ``rst_d1`` to ``rst_d3`` at the levels of a cleared detector,
   and the five nodes of each of the detector's ``ref`` and ``fb`` delay lines at
   the levels that the held inputs give. The reset-delay seeds alone cleared one
   case, and with the delay lines seeded too all 24 cases at ff divided correctly.

Corrector edge made from a thousand electrons
---------------------------------------------

Symptom
   The corrector moved its edge on a slow ramp of very little charge. In a run
   of the corrector alone at tt with a 45% reference through 100 Ohm and 20 ps
   edges, ``vint`` was at 0.495 V and ``ref`` at 49.9% after 240 ns, and
   ``a1`` fell (20 to 80%) in 43.6 ps and rose in 517 ps. With 0.43 to 0.58 fF
   on ``a1``, the charge to mid-rail was 1.5 to 2.0e-16 C, or 940 to 1270
   electrons. Their shot noise of about 3% put 12 to 14 ps rms on every
   corrected edge from the output starve device alone, and 17 to 20 ps with
   its diode. The detector compares both edges at 500 MHz, so this is in-band
   reference noise of 2.2 to 4.5 ps rms at the output over loops of 13 to
   21 MHz. The jitter budget gives the corrector, divider and detector 0.7 ps
   together.
Cause
   The starve devices had 1 fin and 3 uA at balance, sized for the delay
   alone, and ``a1`` had no capacitance of its own. A ramp of N electrons
   built in a time T crosses with a spread of about T / sqrt(N), and at 45%
   the slow edge had both a long T and a small N.
Fix
   ``a1`` carries 50 fF, and 64-fin starve devices run at 32 times the current
   of their diodes through a 20 kOhm and 500 fF filter on each gate, about
   0.15 mA at balance (tt). The slow edge of a 45% input now holds about 18 fC
   at mid-rail. ``tb_dcc`` estimates every corrected edge from ``.noise`` of
   the held ramp (``edge_noise_*``). The slow edges at 45% and 55% carry 1.16
   to 1.35 ps rms and the fast ones 0.12 to 0.32 ps over tt, ss and ff
   (``signoff sim`` of ``tb_dcc`` at each corner, schematic, estimates with
   the BSIM-CMG default flicker noise because the ASAP7 cards carry no noise
   parameters).

Corrector diodes too small for the tail
---------------------------------------

Symptom
   With the starve mirrors of the previous note on 1-fin diodes, the 42% case
   stopped at 49.1% with ``vint`` at 0.63 V on the SS models at 0.7 V and 25 C
   (exploration run of the 42% and 58% cases, 400 ns). A DC sweep of ``vint``
   there showed the pull-up current stopping at 46 uA instead of falling
   toward zero.
Cause
   The 12 uA tail needed a gate-source voltage of about 0.49 V on a 1-fin PMOS
   diode there, which left the pair's drain at 0.21 V and pushed its ``vint``
   side into triode. The tail node could not rise, and the ``vref`` side kept
   conducting.
Fix
   The diodes and the PMOS mirror have 2 fins and the starve devices 64, which
   keeps the 32:1 ratio. The pull-up current then falls to 8 uA at 0.65 V, and
   the 42% case reached 50.01% in the same exploration run.


Band ratio lost to junction areas
---------------------------------

Symptom
   Once every FinFET carried junction areas (``circuits/junctions.inc``), the
   ring's fastest band fell from 4.63 to 3.51 GHz and its slowest from 2.40 to
   2.26 GHz (tt, 0.325 V, the oscillator deck of ``sahel/decks.py`` with an
   ideal 0.549 V rail), so the ratio of band 0 to band 7 fell from 1.93 to
   1.55. The ``osc`` bench on that ring (``signoff sim`` at ss with ``--at
   temp=105 --at vdd=0.665``, schematic) read fmax 3.328 GHz, under the
   3.6 GHz row, and at ff, 105 C and 0.735 V fmin 2.230 GHz and overlap
   18.23%.
Cause
   Each bit's capacitors had their sources and drains on a node that a series
   switch tied to a rail. With the bit off that node floated, and the two
   junctions of the capacitor and the drain junction of its switch stayed in
   series with the gate, about 0.9 fF at zero bias for every 24-fin capacitor
   at 75 nm by the junction rule. The
   off bank therefore still loaded every node, on top of the new drain
   junctions of the inverters, keepers and reset devices. Longer capacitors
   with fewer fins did not restore the ratio while the switches stayed: at
   300 nm with a quarter of the fins the ratio stayed 1.55, and with the
   switches also cut to a quarter it reached 1.64.
Fix
   The switches are gone. The capacitors' sources and drains sit on one line
   per bit and polarity, which an inverter on ``vreg`` drives to the rail that
   turns the capacitor off when the bit is low, so no junction is left in
   series with a gate. The capacitors are 300 nm long (9 NMOS and 6 PMOS fins
   per LSB), which gives more gate capacitance for the same overlap. This alone
   gave a ratio of 1.83 (7 fins each side, tt). The PMOS share and a stronger
   main NMOS (108 fins against 96) then centred the phases' duty, which had
   read 49.48% at ss, 105 C and 0.735 V with equal shares. ``signoff sim`` of
   ``osc`` at tt, ss and ff after the fix, schematic with junction areas: every
   ``osc`` row met, with fmax 3.947 GHz (ss, 105 C, 0.665 V), fmin 2.295 GHz
   and overlap 14.10% (ff, 105 C, 0.735 V), drift margin 14.9 mV or more and
   duty 49.58 to 50.38%. Shown again with the junction areas halved and
   doubled in ``doc/blocks/ring.rst``.


Pump noise analysis without an operating point
----------------------------------------------

Symptom
   The pump's ``.noise`` deck at its lock bias (tt, ``vctrl`` 0.33 V, UP and DN
   on, Sparse 1.3) stopped with "doAnalyses: Too many iterations without
   convergence" and wrote no spectrum, although an ``op`` in the same deck
   converged.
Cause
   The ``op`` reached its solution only by dynamic gmin stepping, and the
   operating point that ``.noise`` computes for itself does not fall back to it.
Fix
   A plain operating point of the same deck runs first, and the noise deck
   starts from every inner net of the pump as a ``.nodeset``
   (``sahel/loop_noise.py``). The noise deck then converges without stepping
   at tt. ``signoff sim`` of ``model`` at tt, schematic.

Buffer delay sensitivity read on the start-up tail
--------------------------------------------------

Symptom
   The first small-signal route of the supply bench gave the output buffers a
   delay sensitivity to VDD of -0.153, -0.173 and -0.173 ps/mV for ``clk0``,
   ``clk90`` and ``clk180`` and -0.008 ps/mV for ``clk270``, though the four
   buffers are alike. At 100 MHz the route read 1.74 ps peak-to-peak against
   0.90 ps from the ripple transient (tt, lock point in band 4, schematic).
Cause
   The route compared segments of one run in which VDD and the rail were stepped
   in turn. The buffers' self-bias was still settling from the operating point:
   the delay of ``clk0`` fell from 69 ps at the start to 34.6 ps at 6 ns, still by
   about 0.1 ps a cycle, while that of ``clk270`` rose from 22 ps. The segment
   means held the tail, with a sign that depended on the phase.
Fix
   Each move runs on its own, and all runs are measured over the same span, so
   the tail cancels. The base run steps VDD at the end of that span, and the
   delay's settling against the run held at the higher VDD gives the fast
   sensitivity and the self-bias pole. Edges within 0.1 ns of the step are left
   out of that fit, because an output edge there can follow a ring edge from
   before the step (it had read a 37 MHz pole for ``clk0`` against 112 to
   124 MHz for the others). The route's buffer share then read 0.98 ps against
   0.90 ps from the transient at 100 MHz, and 1.08 against 1.03 ps in all
   (``make supply CORNER=tt``).

Held stages without an operating point
--------------------------------------

Symptom
   The held-stage decks of the edge noise bench found no operating point
   ("Transient op failed, timestep too small", or NaN on every node) for the
   corrector's inverters with the detector as their load, for the divider
   buffer with the counter behind it and for the counter's output stage with
   the divide-by-2 behind it.
Cause
   A stage held with its output at mid-rail puts the input of the next block
   there too. The detector's latches, the divide-by-2's latch loop and the
   counter's dynamic nodes then have no DC solution that gmin or source
   stepping can reach.
Fix
   The next block is stood in for by its input stages, as listed under
   "Timing noise" in the block's section. The counter's clocked stage from
   ``clk`` to ``b4`` cannot be held with its clock at mid-rail at all and is
   left out of the estimate. Shown by ``make edge-noise CORNER=tt``.

Operating point lost after the switching level was set
------------------------------------------------------

Symptom
   After the sweep of a held input had found the level that puts the output
   at mid-swing, ``alter`` and a plain ``op`` at that level failed, and ngspice
   fell back to its own transient operating point, which the runner refuses
   (corrector inverters at tt).
Cause
   A plain operating point starts again from zero, and the held stage then
   sits in its high-gain region with the rest of the deck undecided.
Fix
   The level is set by a one-point sweep, which starts from the last point of
   the sweep before it and converges at once. The noise analysis that follows
   starts from that solution.

Divide-by-2 clock stages without an operating point at ff
---------------------------------------------------------

Symptom
   At ff the held-stage deck of the divide-by-2's first clock inverter found
   no plain operating point, and its sweep jumped over mid-swing (the output
   read 0.368 V at the switching level), while tt and ss had passed.
Cause
   With its clocks near mid-rail, both latches of the divide-by-2 are half
   open, and their toggle loop regenerates.
Fix
   The two clock stages are held with the master and slave nodes (``m1`` and
   ``s1``) at their levels before a rising input, which opens the loop and
   keeps the pass gates as the clocks' load. Shown by ``make edge-noise`` at
   tt, ss and ff.

Corrector under mismatch still ringing after 300 ns
---------------------------------------------------

Symptom
   The ``match`` bench at tt (seed 7) failed its settling check on the corrector
   deck: started from the settled state without mismatch, the corrected
   reference read 51.26% duty over the first 20 ns, 52.52% near 20 ns, 49.45%
   near 100 ns and 50.19% near 200 ns, and still moved 0.083% between the last
   two 40 ns windows of a 300 ns run.
Cause
   The offsets move the corrector's balance point by about 24 mV of ``vint``
   (455 to 431 mV), and the integrator answers a step with an underdamped swing
   of about 160 ns period, each peak about a quarter of the one before.
Fix
   The deck runs 440 ns. ``signoff sim`` of ``match`` at tt, seed 7: the duty
   moved -0.0027% and ``vint`` -0.056 mV over the last 40 ns, against 0.01% and
   0.5 mV.

Output buffers read before their bias had settled
--------------------------------------------------

Symptom
   Read from 5 to 8 ns, the four phases without mismatch at tt gave 0.417
   degrees of spacing error and 50.18% duty on ``clk270``, where the same run
   read 0.006 degrees and 50.08% from 11 to 14 ns.
Cause
   The buffers' self-bias starts at its level without signal and settles with
   a time constant of about 1.5 ns, so 3 ns after the ring starts it still
   holds about a tenth of its first error.
Fix
   The phases are read from 8.5 to 11 ns. Without mismatch this gave 0.043
   degrees and 50.06 to 50.09% at tt (``match``, schematic).

Corrector deck at 10 and 20 ps steps
------------------------------------

Symptom
   With a largest time step of 10 or 20 ps, the corrector deck (with the whole
   detector on ``ref``) stopped at 1.11 ns with "Timestep too small" at
   ``ref_in``, with trapezoidal and with Gear integration.
Cause
   Not found. The stop comes just after the reference's first 20 ps edge.
Fix
   The deck runs at 5 ps, as the loop bench's settling run does at 1.67 ps. A
   7 ps run of the same deck completed and took 17% less CPU.

Quadrature spacing over 2.5 degrees under mismatch
--------------------------------------------------

Symptom
   The ``match`` bench (20 seeds, schematic) read a worst spacing error of
   2.59, 2.51 and 2.76 degrees at tt, ss and ff, each time on seed 12, against
   the 2.5 degree row. Every other seed read 2.06 degrees or less.
Cause
   With the same seed at tt, the ring's offsets alone give 1.02 degrees and
   the output and divider buffers' offsets alone 1.59 degrees (``make
   match-split CORNER=tt SEED=12``), so the buffers take the larger share. At
   ff the two read 1.41 and 1.33 degrees, and neither dominates. The
   smallest devices on a phase's path are each buffer's first stage (5 NMOS
   fins, 2 and 3 PMOS fins), at 6.7 mV sigma for 5 fins. Which of the buffer's
   devices dominates was not run.
Fix
   None yet. The circuits were not changed, and the row stands open in
   ``signoff/pending``.

Header out of saturation at the top of the window
-------------------------------------------------

Symptom
   At 0.43 V the header ``Nheader`` keeps 158.8 to 167.2 mV over the seeds at
   tt and 159.0 to 166.1 mV at ss, while its saturation voltage (the model's
   ``vdssat``) reads 155.7 to 160.6 mV at tt and 201.5 to 206.6 mV at ss
   (``match``, schematic). Three seeds at tt, and every seed and the circuit
   without mismatch at ss, leave the header at or below its own saturation
   voltage. At ff it keeps about 30 mV above it.
Cause
   The ring draws its current with ``vhigh`` near 0.39 V, so the headroom from
   a 0.55 V rail is about 0.16 V at every corner. The header's threshold is
   higher at ss, and it needs more overdrive for the same current. Seeds
   whose offsets raise the ring's current (3.10 to 3.13 GHz at the lock point)
   raise ``vhigh`` and the saturation voltage together.
Fix
   None yet. The project row ``header_headroom`` holds the worst seed's
   headroom at 210 mV, above the largest saturation voltage measured, and
   stands open in ``signoff/pending``.

Sensitivity check read from the spread of one run
-------------------------------------------------

Symptom
   The first ``isf_check`` run at tt (schematic) compared the growth of the
   variance of the excess time with the rate that the sensitivity of ``n0``
   predicts for a white current of 1e-22 A^2/Hz. The three seeds read 0.68,
   1.64 and 1.48 of the prediction, and the run without injection, less a
   straight line through its edges, read 37 fs a cycle.
Cause
   A 75 ns run holds 213 cycles, or about 26 independent blocks of the 8
   cycles over which a shift settles, so the variance of each run carries about
   30% of statistical error. The floor run's edges follow the slow settling
   of the ring's bias, which a straight line leaves as a curve.
Fix
   Each seeded run is compared with the walk that its own injected current
   predicts through the sensitivity, block by block, which removes the
   statistics of the draw. On the same runs the ratios became 1.006, 1.006
   and 0.931, and the correlation 0.96 to 0.98. The floor run is read against
   a parabola, which leaves 6e-5 of the predicted rate. The variance figures
   are still printed beside the comparison.


Sensitivity check blind to the noise density
--------------------------------------------

Symptom
   The ``isf_check`` of the ring compared each seeded run with the walk that
   its own current predicts through the sensitivity of ``n0`` (0.986 over four
   seeds at band 4, tt). A factor of 2 in the density used by the noise
   estimate would have passed it, and the variance growth of its four seeds
   spread so far that its 95% range ran from about 0.5 to 1.65.
Cause
   The trajectory comparison uses the injected samples themselves, so it never
   passes through ``white_rate`` or ``white_psd``, which turn a density into
   the estimate. The check kicked only ``n0``, while the ring's bias chain,
   the largest source, enters through ``vhigh``, and it ran at band 4 where the
   CI's lock point at tt is band 3.
Fix
   The check injects a seeded white current on ``n0`` and on ``vhigh`` in
   separate runs, 16 seeds each, at the lock point that ``blocks.lock_point``
   finds, and holds the mean of the seeds' variance growth within 0.75 to
   1.25 of the walk read off ``white_psd(white_rate(...))`` for the injected
   density. The growth is taken between lags of 4 and 12 cycles, which takes
   out the settling of each shift and leaves a seed-to-seed scatter of about
   10% on the mean. ``tests/test_ring_noise.py`` shows that twice or half the
   density fails the gate.

Alternating kicks cut the mean sensitivity
------------------------------------------

Symptom
   With the kicks of ``ring_noise`` in alternating signs, the mean sensitivity
   of ``vhigh`` at ss read -1.159 ps/fC with the kicks 6 cycles apart and
   -1.057 ps/fC with them 5 cycles apart (``make ring-noise``, schematic). The
   mean of ``n0`` at tt read -0.532 ps/fC.
Cause
   A kick's shift is read from the cycle before the next kick, so the part
   still to come is read with the next kick. With alternating signs that part
   counts against the next kick's charge, and every kick loses it twice.
Fix
   Every kick has the same sign, so the part left over moves to the next kick
   and the mean stays whole. The mean of ``n0`` at tt then read -0.603 ps/fC
   and that of ``vhigh`` -1.175 ps/fC (5 cycles apart). The accumulated shift
   of the kicked run (up to about 50 ps on ``vhigh``) left edges near the end
   of the run without a partner in the reference, which edge matching now
   drops.


Spacing error on the worst mismatch seed
----------------------------------------

Symptom
   The first ``match`` runs (20 seeds, schematic) read a worst spacing error of
   2.59, 2.51 and 2.76 degrees at tt, ss and ff against 2.5, each time on
   seed 12. With only that seed's buffer offsets the error read 1.59 degrees
   at tt and 1.33 at ff, and with only its ring offsets 1.02 and 1.41.
Cause
   The output buffer's first stage had 5 NMOS and 2 plus 3 PMOS fins, so its
   threshold offsets were 6.7 to 10.6 mV sigma. Its input ``x`` carries the
   ring's slow swing through the coupling capacitor, at about 8 mV/ps, so an
   offset there moves the edge by about 1 ps, which is 1.1 degrees at 3.0 GHz.
   The later stages see edges several times faster and add little.
Fix
   The first stage and its coupling capacitor were doubled (10 NMOS fins,
   4 ``lvt`` and 6 ``slvt`` PMOS fins, 4 fF), which cuts its offsets by the
   square root of two and keeps the swing on ``x``. The feedback resistor went
   to 500 kOhm to keep the 3 ns bias time constant. The larger stage moved the
   duty up by about 0.17% (50.23% against 50.07% at tt without mismatch), so
   stage 2 has 38 PMOS fins in place of 36. Seed 12 then read 1.82 degrees
   (tt), 1.68 (ss) and 2.06 (ff), and the 20 seeds at ff 2.06 degrees at worst
   (``make match``). The ``osc`` rows at ss and ff held: fmax 3.878 GHz at ss,
   105 C and 0.665 V (3.947 before), systematic duty 49.61 to 50.29% at ss and
   49.77 to 50.46% at ff. The ring's band 0 at 0.325 V moved from 4.141 to
   4.075 GHz at tt under the heavier input.

Watchdog blind to the reference with a slow feedback
----------------------------------------------------

Symptom
   In the directed logic test (``tests/logic/directed_test.sv``) the band
   search restarted every 42 cycles, forever, when every band ran slower than
   the target: ``ref_lost`` rose at the first trial with a feedback period of
   8.4 ns although the reference never stopped.
Cause
   The watchdog was cleared by a reference toggle synchronised into the fb
   domain. A toggle has a period of two reference cycles, so a feedback
   slower than half the reference undersamples it, and at 8.4 ns the samples
   stayed equal for eight feedback edges.
Fix
   The reference domain sends a 4-bit Gray count that advances every cycle,
   and any change of it clears the watchdog. It aliases only below about
   16 MHz of feedback. The directed test passes with every band at 1.6 to
   12.5 ns of feedback period and shows no false loss.

Regulator start with a current-sink load
----------------------------------------

Symptom
   The regulator's start-up run without the fast start (``make plant``) drove
   ``vreg`` to -0.43 V in 2 us at tt.
Cause
   The ring in reset was loaded as a 0.05 mA current sink, which pulls the
   200 pF output below ground while the pass device is still off.
Fix
   The ring in reset is an 11 kOhm resistor (0.05 mA at 0.55 V). ``vreg`` then
   stays near zero until the filtered reference reaches 15 to 38% of its
   level, depending on the corner, and follows it from there.

Rail of the plant still low in the band search
----------------------------------------------

Symptom
   At the ss plant the logic bench picked band 4 for N = 10 (2.8 counts from
   64) where band 5 was 1.5 counts away, and band 6 where the target was band
   7's centre.
Cause
   The plant's rail was one pole fitted to the rise of ``vreg``, including the
   regulator's own lag (65 ns at ss), and the slow pole took over from 91% of
   it when ``fast`` opened. The rail was still 6% low at the search, which
   slowed the ring by about 5%.
Fix
   The filtered reference and the regulator's lag are separate states of the
   plant, the reference fitted to ``v(xldo.vf)`` of the start-up runs. With the
   switch the reference settles in tens of nanoseconds, and the rail is within
   1.1% of its level when the search starts. Every band case then passed at
   every corner (``make logic``).


Lock-window dummy loads stop the operating point
------------------------------------------------

Symptom
   The first lock-window deck at ff found no operating point ("singular
   matrix" at ``nr4_lp#t`` and ``nrq_ln1#di``, then "Transient op failed").
Cause
   The replica's gate loads were single devices with drain, source and bulk on
   one rail, which leaves the internal nodes of the BSIM-CMG instance without a
   path that Newton can resolve.
Fix
   Each load is an inverter of the same fins driving its own wired node.
   Shown by the development decks of ``tb_lockwin`` at ff.

Four detectors with pumps in one deck at ff
-------------------------------------------

Symptom
   A deck with one detector, pump, filter and lock window for each window
   code found no operating point at ff, whatever ``gmin``, ``vntol``,
   ``rshunt``, ``.nodeset`` or the sparse solver. One copy converged with
   ``gmin`` 1e-11 and ``vntol`` 1e-5.
Cause
   Not traced. The pumps' bias loops are the common part of every failing
   deck, and the first design failure of ``tb_pfd`` at ff was of the same
   kind.
Fix
   ``tb_lockwin`` holds one copy and steps the window code between
   comparisons, with the relaxed ``gmin`` and ``vntol``. Shown by
   ``tb_lockwin`` at tt, ss and ff.

Lock window too short on the first chain
----------------------------------------

Symptom
   With a chain of single 4-fin inverters after the replica, the thresholds
   at tt were about 11, 27, 59 and 117 ps against 20, 40, 80 and 160 ps.
Cause
   A 4-fin inverter at fanout one gives 3.3 to 3.7 ps, and the replica ends
   two gate delays short of the reset pulse seen on UP.
Fix
   Cells of a 2-fin and a 5-fin inverter, each with a 6-fin load, give about
   9.5 ps, and taps 1, 3, 7 and 15 the doubling. Three 8-fin offset inverters
   set the 20 ps code. The taps sit a little under the nominal windows at tt,
   because gate delay spreads 1.54 to 1 from ff to ss. Shown by ``tb_lockwin``
   (``window_error_pct`` 7.4, 20.6 and 22.7% at tt, ss and ff).

Lock-window search lost its state and its bracket
-------------------------------------------------

Symptom
   The first full ``tb_lockwin`` runs flagged all 16 searches as outside their
   bracket, while every fixed case read right.
Cause
   Two faults. Vectors made with ``let`` belong to the plot of the analysis
   that was current, and each ``reset`` and ``tran`` opens a new one, so the
   search state must live in the ``const`` plot. And the first estimate
   assumed the sampler flips 2.5 ps before ``ck``; at tt it flips at about
   zero, so the true thresholds lay 0.5 ps above a bracket of plus or minus
   2 ps.
Fix
   The state is made in the ``const`` plot, the estimate assumes no setup
   time, and the bracket is plus or minus 4 ps with five bisection steps.
   Shown by ``tb_lockwin`` at tt, ss and ff.

Kit flip-flop as the comparators' load
--------------------------------------

Symptom
   ``DFFHQNx1_ASAP7_75t_R`` from the kit netlist would not load under the OSDI
   models ("incorrect model type"), and a copy with its transistors renamed
   from M to N stopped the operating point of ``tb_vcomp`` at the project's
   reltol of 1e-4. It converged at the default reltol.
Cause
   The kit names its transistors with M, which ngspice keeps for built-in
   models. The cell's extracted RC network with the relaxed reltol was not
   traced further.
Fix
   Both benches load the outputs with the D pin of the cell alone (NM2 and
   NM14, 3 RVT fins each, and 0.13 fF of extracted wiring). Shown by
   ``tb_vcomp`` and ``tb_lockwin`` at every corner.

Regulator in the comparator bench
---------------------------------

Symptom
   With the transistor regulator supplying ``vreg``, ``tb_vcomp`` failed its
   operating point at -20 C and stopped with "Timestep too small" on ``fast``
   at 105 C.
Cause
   Not traced. ``tb_ldo`` reaches its operating point from a ramped supply.
Fix
   ``vreg`` comes from sources at 0.55 V and at both ends of the range that
   ``tb_ldo`` measures (0.5440 and 0.5574 V), and the row takes the worst of
   the three. Shown by ``tb_vcomp`` at every corner.

Comparator trip at -20 C
------------------------

Symptom
   ``tb_vcomp`` stopped with "Timestep too small" on ``vctrl`` as a comparator
   tripped, in one to four of the twelve runs, all at -20 C.
Cause
   Not found. Each change moved the failure to another -20 C run: a 0.2 ns
   step limit, the filter's 1.4 pF on ``vctrl`` and ``xmu`` 0.2 and 0.1 left
   one run (ss, -20 C, 0.735 V) without a result, and Gear integration in
   place of the damped trapezoidal rule, tried at that run alone, moved the
   stop from the rising ramp to 20.09 us on the falling one.
Fix
   ``trtol`` 1 in place of ngspice's 7, with ``xmu`` 0.1, which holds the
   step to a seventh of the truncation error that the default allows. All
   twelve runs finish, with ``threshold_error_mv`` 6.16 to 6.35 mV against
   10 (``signoff sim -j 4 signoff/sahel.toml tb_vcomp``, schematic). The
   leakage is read 5 mV either side of each threshold, because the operating
   point at the balance point failed too.

Leakage operating point of the resized comparators
--------------------------------------------------

Symptom
   After the comparators were resized against mismatch (128-fin input pairs,
   96-fin loads), ``tb_vcomp`` at tt, -20 C and 0.665 V found no operating
   point with ``vctrl`` held at 0.225 V for the leakage ("Transient op failed,
   timestep too small", trouble with node ``vctrl``), after gmin and source
   stepping. ``signoff`` then left both rows of the corner unmeasured. DC
   sweeps of 1 mV steps from 0.3 V in place of the four operating points
   failed the same way at ss and -20 C, at their first point at 0.735 V and
   partway at 0.665 V, although the bench's first operating point at the same
   levels had converged.
Cause
   Not found. Each leakage point or sweep started from a cold operating point
   of the whole deck, whose convergence at -20 C depends on where Newton
   starts.
Fix
   The bench takes no operating point of its own. A fourth copy of the block
   is stepped through 0.215, 0.225, 0.425 and 0.435 V within the transient,
   and its gate current is averaged over the last 0.5 us of each 3 us hold.
   At ss, -20 C and 0.735 V the two upper points read 2.5325 and 2.7313 pA,
   the values of the DC sweep that converged there, and all twelve runs
   measured both rows (``signoff sim -j 1 signoff/sahel.toml tb_vcomp
   --corner c``, schematic).

Lock window without an operating point in the whole deck
--------------------------------------------------------

Symptom
   In the clean-clone CI of 577f113 and the CI of e938410 the loop bench failed
   at tt with "zero-size array to reduction operation minimum". The whole
   transistor deck's placing run found no operating point with KLU or Sparse
   1.3 at any of its four ``vctrl`` nudges (also at -40, +60, -60 and +80 uV,
   tried by hand), and its transient fallback left the corrector's starve gate
   ``gp`` at 1.10 V over a 0.7 V supply, so ``ref`` rose once and never fell.
   ss and ff converged.
Cause
   The lock window in the macro. The same deck converged at once with the lock
   window and the comparators replaced by resistors, and still failed with
   only the comparators removed, or with the lock window's two latches alone
   seeded either way. Its delay line and replica reset loop were left to the
   solver.
Fix
   The loop decks seed every driven net of the lock window at its state with
   no detector pulse, or with one held where the plan presets a detector latch
   (``lockwin_ic``, tested in ``tests/test_benches.py`` against every inverter
   of the netlist). With the seeds the placing deck converged with KLU at the
   first try, and in the CI of d942e1f every placing and transistor run of the
   loop bench did so at tt, ss and ff (only the pump's state took a second try
   at ff, as before), and the loop locked at every corner. A placing run
   whose ``ref`` or ``fb`` lacks an edge is now refused by name (``judge.align_reference``, tested) instead of failing
   inside numpy.

Ring header out of saturation at the window's top
-------------------------------------------------

Symptom
   At ss the ring's header left saturation near the top of the ``vctrl``
   window. Its headroom less its ``vdssat`` read -39.6 mV at 0.43 V with no
   mismatch in the ``match`` bench, and -45.4 mV at 0.44 V in a scratch deck
   of the ring, buffers and samplers at 105 C and 0.665 V, band 2. A header and
   mirror of four times the fins (256 and 1024) gave +5.3 mV at 0.43 V but only
   +1.1 mV at 0.44 V, where the upper comparator can trip.
Cause
   The 256-fin header carried about 2.4 uA a fin at 0.44 V. At that density
   its saturation voltage (204 mV) exceeded the 159 mV between ``vreg`` and
   ``vhigh``.
Fix
   The mirror and header were widened to 512 and 2048 fins at the same ratio.
   The header then runs in weak inversion with a saturation voltage of 122 mV,
   and the margin at 0.44 V is +14.3 mV at ss with no mismatch and +8.8 mV on
   the worst of 12 seeds (scratch deck, schematic; ``doc/blocks/ring.rst``,
   Header headroom).

Regulator reference under mismatch
----------------------------------

Symptom
   With the specification's threshold offset on every device of the regulator,
   20 fixed seeds put ``vreg`` between 0.43 and 0.73 V at 0.4 mA, one sigma 86,
   70 and 98 mV at tt, ss and ff (``blocks.Regulator`` with ``seed``). No bench
   had given the regulator's devices their offsets before.
Cause
   The reference copied a weak-inversion current through 8-fin PMOS mirrors into
   ``Rref``. There 1 mV of offset is about 3% of current and of ``vr``, and a 2- or
   3-fin core carried the 118 mV threshold difference. One sigma on ``Nbp2``
   alone moved ``vreg`` by 88 mV.
Fix
   The reference is now the gap between an ``nmos_sram`` and an ``nmos_slvt``
   device of 3300 and 3000 fins at equal currents, held across a resistor by a
   loop of its own, with no mirror between the gap and ``vr``. The amplifier's
   pair has 800 fins and its loads 400 with degeneration. One sigma is 1.95, 1.93
   and 1.96 mV over the same seeds (doc/blocks/ldo.rst, "Matching"). The larger
   pair needed ``Rz`` at 15 kOhm and ``Cflt`` at 10 pF, which cost up to 8 dB of
   rejection at 100 MHz, and its operating point sometimes needs the start-up
   seed that ``decks.ldo_states`` now falls back on.


Whole transistor run placed at the 200 ps error
-----------------------------------------------

Symptom
   ``make loop-full CORNER=tt`` stopped after its placing run with "no detector
   preset leaves the detector idle at the anchor", so the whole settling run on
   transistors had never started on the present ring, corrector and lock window.
Cause
   The whole run placed its reference grid 200 ps ahead of the anchor's ``fb``
   rise, where the transistor runs place it at a zero offset. The divider's
   ``fb`` starts high and falls 0.05 ns into the run, and its first high level is
   short (rise at 0.92 ns, fall at 2.25 ns at tt). With the grid 200 ps earlier,
   the rising source edge that would have reached the detector at 0.05 ns lies
   64 ps before zero and is dropped, so the first reference edge reaches the
   detector at 2.05 ns, after both early ``fb`` edges. The detector then pairs
   every reference edge with the ``fb`` edge before it, a lead of about 1.8 ns,
   and a preset of one latch stands for one extra edge only. The dropped edge
   is not gone either: the corrector's settled state at zero still holds it on
   its way to ``ref`` (114 ps of delay), which neither the plan nor the
   detector's seeds model.
Fix
   The whole run is placed with ``ref`` and ``fb`` aligned, exactly as the
   transistor runs are, and every source edge from halfway through the low level
   before the wake comes 200 ps earlier (``judge.lead_step``), so the pump wakes
   200 ps behind. The step shortens one low level of the reference and never
   lengthens one. ``tests/test_judge.py`` replays the tt placing run's edges and
   checks that the plan at 200 ps fails and that the stepped plan leaves the
   detector idle up to the stepped edge. The two-run form's plan at tt has its
   previous source edge 2.06 ns before zero, so no edge is in flight there.

Comparator trip error over three sigma with the regulator's offset
------------------------------------------------------------------

Symptom
   With every device of the comparators and the regulator offset, the fitted
   mean plus three sigma of the trip error over 20 seeds read 10.07 mV at ff
   against 10 mV (9.63 at tt, 9.50 at ss), in the clean-clone CI of e6294fb.
Cause
   The regulator's ``vreg`` spreads 1.96 mV sigma at ff, and the ladder passes
   0.78 of it to the upper threshold, about 1.5 mV sigma on top of the
   comparator's own 2.8 to 3.1 mV.
Fix
   Inputs and loads doubled to 256 and 192 fins. At ff, -20 C and 0.735 V the
   comparator bench's step then collapsed on ``vctrl`` on the falling ramp at
   ``reltol`` 1e-4. At 1e-3 (the ring tables' own tolerance), at 1e-4 with a
   0.1 ns step, and at 1e-4 with ``xmu`` 0.3 that run gave the same trip points
   within 1 uV, and the bench now runs at 1e-3.

CI over its two-hour limit on a slower machine
----------------------------------------------

Symptom
   The clean-clone CI of e6294fb took 121.6 minutes for ``make test`` on an
   8-core machine about 2.2 times slower than the one of the CI of d942e1f (the
   logic bench alone 442 against 202 CPU-s). Its benches took about 55,400
   CPU-s: ``loop`` 7527 to 8027 a corner, ``match`` 2872 to 3126, ``model`` 1119
   to 1305, ``osc`` 617 to 770 a run, ``tb_lockwin`` about 600 a run.
Cause
   The work itself was the bound, as before: the runs filled the eight cores for
   95% of the wall time. Beside the slower machine, the match bench now runs the
   regulator and comparators of every seed, and eight runs at once on this
   machine cost about 30% more CPU each than one run alone
   (the loop bench at ss took 5637 CPU-s alone against 7536 in the CI).
Fix
   The loop bench's settling run lasts 300 ns at 3 ps steps in place of 400 ns
   at 1.67 ps (``make loop CORNER=ss`` on e19824a: settled at 148 ns, locked 1,
   1078 s). The loop bench's corrector settles 420 ns at 5 ps and runs its last
   80 ns at the transistor runs' step from that state (duty within 0.0005
   points and state nodes within 0.012 mV of the one-run form at tt, ss and
   ff, about half the CPU). The lock-window bench runs its fixed cases in a run
   of their own at 3 ps and bisects four times in a 2 ps bracket, which gives
   every threshold of the twelve runs exactly as before at 330 to 420 CPU-s a
   run against 693. The oscillator bench runs its sampler load step at 105 C
   and 0.665 V only, where it read largest. The background benches left one
   of the eight slots free for the whole run, so once the loop bench's chains
   had ended one core idled until the block benches started. They now leave it
   only while a loop chain holds its lifetime lock (``sahel/slots.py``).
Tried and dropped
   The match bench's corrector runs at a coarser step: at 6, 7 and 8 ps some
   seeds' reference duty moved by 0.021 to 0.037 points against the 5 ps runs
   (converged: 2.5 ps gives the same within 0.0001), and at 10 ps ngspice stops
   with "timestep too small" at ``ref_in``. A shorter first run: at ss most seeds
   meet the settling test only from 400 to 440 ns. The lock-window searches at
   2 ps read the thresholds 0.2 to 2.4 ps longer.

Lock detector lost in a folder with capitals
--------------------------------------------

Symptom
   In a clean clone under ``/tmp/ci2.Np5h``, the loop bench failed at tt and ss
   with "mismatched XSPICE/co-simulator input counts: 5/0" in the settling run's
   placing run, and the log named ``/tmp/ci2.np5h/.../sahel_lockdet.vvp: Unable
   to open input file``.
Cause
   ngspice lowercases the ``sim_args`` of the ``d_cosim`` model, so the compiled
   lock detector was looked for under a path that does not exist. Every earlier
   CI ran in a folder without capitals.
Fix
   The lock detector is compiled into the folder that its deck runs in and named
   there without a folder (``dcosim.cosim_lines`` with ``run_folder``). A path
   with capitals and no run folder is refused with a clear error.
   ``tests/test_dcosim.py`` runs the toggle case from a folder with capitals, and
   ``make loop CORNER=tt`` in a clone under ``/tmp/Check_Case`` (commit 702abeb)
   ran the settling run's placing run with the detector in 93 s and started the
   settling run, where it was stopped.

CI still over two hours after the first cuts
--------------------------------------------

Symptom
   The project's CI of ede02b8 did not finish within its 7200 s: it had printed
   the specification rows and was in the planted faults when it stopped.
Cause
   The work was still the bound, and part of it was the same simulation run more
   than once. Each of the oscillator bench's twelve runs sweeps the lock band at
   the other three ends of supply and temperature (its drift runs), and each of
   those decks is that end's own band run; the loop, match and supply benches
   each run the band search and the lock band at their corner; the model bench
   runs at ss and ff the bands that the oscillator bench runs at those corners'
   own ends. The transistor runs of the loop bench took 1.67 ps steps, and the
   match bench's unsettled corrector seeds went on in runs of 440 ns, most of
   them 0.0101 to 0.04 points of duty off the settle test.
Fix
   A deck that several bench runs would run alike runs once (``sahel/shared_runs.py``,
   ``tests/test_shared_runs.py``): each run first reads its deck with every
   included file written out, comments, title, its own file names and run folder
   taken out, and cells that no line uses dropped, and the first process to claim
   that text runs ngspice while the others wait without a slot and take copies of
   its output. A drift run takes the corner's header with its temperature and
   supply line moved, so that it reads as the other end's own run. ``make osc
   CORNER=tt`` with the sharing gave every figure of its four runs exactly as the
   clean-clone CI of e6294fb, at 513 to 595 CPU-s a run. The loop bench's
   transistor runs take 2.5 ps steps (the comparison at ss is in
   ``benches/loop.py``), the match bench's corrector goes on in runs of 160 ns,
   and ``make test`` runs the unit tests beside sign-off. The clean-clone CI of
   fa43daa then spent 5263 s on the specification rows, in place of about 7200 in
   the clean-clone CI of e6294fb,
   with the command benches at 34,100 CPU-s against 48,150 (``loop`` 4432 to 5732
   a corner, ``osc`` 389 to 520 a run, ``match`` 3029 to 3162, ``model`` 649 to
   1076, ``supply`` 322 to 475) and 222 runs copied from another.
   In that CI the shared runs' output files, about 3.8 GB in ``build/shared``,
   took the project over the 3 GB that signoff copies whole for its planted
   faults, so signoff began the specification rows again on a whole copy
   (``faults/clean-spec``) and the run was stopped there. The folder now lies
   outside the project, under ``/tmp``, made new by ``.ci/run``. The clean-clone
   CI of 140cc24, with the two circuit faults added, then took 66.7 minutes
   (4000 s): 3420 s for the specification rows, 556 s for the three faults, and
   18,470 CPU-s for the command benches (``loop`` 2255 to 3108 a corner, ``match``
   1655 to 1715, ``osc`` 230 to 276 a run), with the crossings sweep running
   beside it at the lowest priority. The clean-clone CI of 39c41d6, alone on the
   machine, took 54.7 minutes (3279 s: specification rows 2680 s, faults 580 s,
   command benches 16,600 CPU-s), under the 60-minute bound.
Tried and dropped
   The comparator bench at a 0.5 or 1 ns largest step in place of 0.2 ns (a
   third of the CPU): at -20 C four of its twelve runs stopped on a too-small
   time step at ``vctrl`` as a comparator tripped. A saved-vector list in place of
   ``.save all`` in the match bench's ring deck: no gain. The loop bench's
   settling run at 4 and 5 ps: after about 16 minutes at ss, beside other runs,
   the 4 ps run had reached 194 of its 300 ns, where the 3 ps run had taken 18
   minutes for all 300 with fewer runs beside it, so the step there is held by
   the truncation error more than by its largest; both were stopped.

A halved pump that no row catches
---------------------------------

Symptom
   A planted fault meant to move a model row, the DN source's diode drawn at
   32 fins where 16 are meant (the pump at about half its current at every
   code), left every row of ``make model CORNER=tt`` met: bandwidth 15.75 to
   19.08 MHz, peaking 1.10 dB, one band point whose code missed its target.
Cause
   The gain calibration picks the code from the pump's measured currents, so it
   absorbs a factor of two; that is the calibration working, not a fault.
Fix
   The model's fault is the filter's C1 at a tenth (``tests/faults/
   filter_c1_tenth.patch``), which the calibration cannot absorb. The model had
   carried the filter as constants of its own; it now reads R, C1 and C2 from
   ``circuits/lf.sp`` (``decks.filter_passives``), so that the netlist the
   transistor runs use is the one the model judges. With the patch, ``make model
   CORNER=tt`` read 9.17 dB of peaking against 2.

Block benches whose operating point fails at cold corners
---------------------------------------------------------

Symptom
   ``make crossings`` (commits 018ff1e and d27e1a2, ``doc/crossings.rst``; 60
   runs, 15,568 CPU-s, three at a time beside other sweeps and CI) found
   that at ss and -20 C the operating point of ``tb_lockwin``, ``tb_dcc``,
   ``tb_pfd`` and ``tb_lf`` does not converge ("Transient op failed, timestep
   too small" after gmin and source stepping fail), so those blocks have no
   figures there. ``tb_lf`` also fails so at its own ff corner (-20 C,
   0.735 V), on its DC sweep of the leakage, which no CI run shows because no
   row reads ``tb_lf``.
Cause
   Not found. An ``op`` of the same ``tb_lf`` deck at ff converges after dynamic
   gmin stepping, while its ``dc`` sweep from the same point does not, with
   ``itl2=500`` as well; a 1 TOhm shunt on every node (``rshunt``) made the
   ``op`` fail too. ``tb_cp``, ``tb_ldo`` and ``tb_ring`` converge at the same
   conditions.
   The same sweep found ``tb_div`` at its own ss corner stopping on a too-small
   time step in 3 of its 24 runs (``n10_1400mhz_350mv``, ``n12_1400mhz_350mv``
   and ``n12_6600mhz_350mv``), and in 1 with the passives at -20%, where the
   datasheet's divider section records every case passing at ss on an earlier
   tree.
Fix
   None yet; the cases stand under ``crossings`` in ``signoff/pending``.

The logic's feedback clock had no port
--------------------------------------

Symptom
   ``make assembly``, which joins the control logic to the macro by port names and
   the datasheet's Pins table, found the logic's ``fb_clk`` input with nothing to
   drive it. A scratch Icarus testbench of ``sahel_ctrl`` (not kept) with a 45%
   reference, ``rst_n`` pulsed low and ``fb_clk`` held low, as an open input leaves
   it, showed ``pump_en`` low and ``lock`` never raised over the 12,000 reference
   cycles after the reset: the band search counts no feedback edge, and the
   sequencer holds the ring in reset and retries.
Cause
   The feedback clock existed only as the macro's inner net ``fb`` between ``div2``
   and the detector. No port and no row of the datasheet's tables brought it out,
   and every bench that ran the logic with the loop drove ``fb_clk`` from a model or
   read ``xs.fb``.
Fix
   The macro's ``fb_clk`` output, driven by ``fbbuf`` from ``div2``'s complement
   ``fbb``, so the detector's ``fb`` keeps its load (the ``tb_fbbuf`` bench moves no
   edge of ``fb``). The whole transistor run's lock detector reads that port, and
   the ``feedback_clock`` row checks it over the ten transistor cycles at every
   corner. ``make assembly`` then reads no undriven input and no wiring fault.
   ``make loop`` and ``make model`` at tt, ss and ff with the port (schematic,
   ``fb_clk`` then loaded by 20 fF at the port, before the route became the
   five-section ladder) held every row: lock at each corner, static phase error
   0.624, 0.579 and 0.622 ps, 250 MHz spur -78.1, -84.4 and -66.7 dBc, 500 MHz
   spur -91.5, -98.2 and -89.2 dBc, model agreement 2.90, 4.04 and 1.94%,
   bandwidth 14.99 to 19.32, 19.65 to 21.73 and 13.54 to 15.85 MHz, peaking
   1.13, 1.24 and 1.61 dB, power 1.297 mW at tt, and ``fb_clk`` 44.1, 60.7 and
   33.6 ps after ``fb`` at full swing (``loop`` 3149, 2747 and 3662 CPU-s,
   ``model`` 652, 608 and 729 CPU-s, run side by side).
