Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan and who reported only faults that they could show with a
worked case. Their findings F1 to F8 were fixed in the plan. A second reading of the
plan gave five more cases (R1 to R5), and the changes that answered them were
reviewed again in the same way (C1 to C12). Each row names the test or run that
covers it. A row whose part is not built yet stands in ``signoff/pending`` under the
key given in the last column.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Filter sized for 40 uA at 4 GHz/V. At 2 GHz/V the loop gives 7.9 MHz and
       2.21 dB, so no fixed filter holds 10 to 25 MHz and 2 dB over the 2 to 1 gain
       spread and the passive spread.
     - high
     - R 3.5 kOhm, C1 29 pF, C2 0.93 pF for I_cp K_vco of 120 uA GHz/V, pump current
       referenced to a resistor of the filter's kind, and a 3-bit pump gain
       calibrated at every start from a two-point count.
     - ``tests/test_model.py`` (old values give 7.9 MHz and 2.21 dB, the
       calibrated sweep holds the rows), the ``model`` rows at every corner.
   * - F2
     - A whole transistor loop that settles from 200 ps and resolves spurs to
       1 ps needs about 400 ns at 1.67 ps steps, far beyond 30 minutes a corner.
     - high
     - A timed 10 ns slice decides. Otherwise the two-run form: a 600 ns settling
       run with the oscillator and dividers behavioural, then ten reference cycles
       on transistors at 1.67 ps steps.
     - ``make slice`` (the timed 10 ns slice of the whole deck), the ``loop``
       rows. Results in the datasheet.
   * - F3
     - A lock window timed from the reference edge cannot see a leading feedback,
       so an oscillator 0.5 to 5% fast is declared locked.
     - high
     - The window delay starts at the leading edge of UP or DN and samples both,
       lock also needs the feedback count, and a watchdog clears lock when the
       reference stops.
     - Project rows ``lock_window``, ``lock_window_cases`` and
       ``lock_window_search`` (``tb_lockwin`` at every code at tt, ss and ff,
       feedback leading and lagging by 10, 30 and 60 ps and each code's
       threshold), and
       logic-bench cases with the oscillator 0.5% and 5% fast and with the
       reference lost and back (``make logic``).
   * - F4
     - The regulator's reference filter (pole under 100 kHz) has not settled when
       the band search runs, so every trial reads slow.
     - high
     - Fast-start switch across the filter resistor for 64 cycles, then 512 cycles
       of settling.
     - ``make tb_ldo`` (start-up with VDD and reset together, fast-start for
       256 ns, settled within 1% by 2 us). The plant of the logic bench holds the
       reference filter and the fast start, and the model bench prints the cold
       start's ``lock_time_ns`` at every corner (``doc/logic_bench.rst``).
   * - F5
     - The binary band search never counts an end band, and its failure threshold
       is under half a band step.
     - high
     - Count the untried neighbour of the best band, fail only beyond half the
       largest step plus two counts.
     - Logic-bench cases ``midway``, ``only_band0``, ``only_band7`` and
       ``no_band`` at the tt, ss and ff plant (``make logic``), and the planted
       fault ``band_no_neighbour``, which the bench catches.
   * - F6
     - Supply and temperature drift after lock push ``vctrl`` out of its window with
       no way back.
     - medium
     - Plus or minus 20% per band by ``vctrl``, two comparators on ``vctrl`` that
       restart the band search after 64 cycles outside.
     - ``osc`` prints the drift and ``drift_margin_mv`` (project row
       ``drift_window``). The comparators: ``tb_vcomp`` (row
       ``vctrl_window_trip``). The restart: logic-bench cases with a 25% step of
       the oscillator and with N written while locked (``make logic``).
   * - F7
     - The divider buffer loads one ring stage only, so every 90 degree spacing
       holds one loaded and one unloaded stage.
     - medium
     - Every ring node carries one output-buffer input and one divider-buffer
       input, real or dummy.
     - ``osc`` prints ``quad_error_sys_deg``, ``duty_sys_min_pct`` and
       ``duty_sys_max_pct`` from a run without mismatch at the 3.0 GHz lock point.
   * - F8
     - The output buffer was allowed 2.5% of duty error against a 2% limit.
     - medium
     - At most 0.5% systematic and 1.0% at three sigma for ring and buffers.
     - Systematic part in the F7 run. The ``match`` bench prints both parts at
       every corner: 49.17 to 51.18% with mismatch and 49.76 to 50.39% without
       (CI of 9e34d70).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Case
     - Fix
     - Covered by
   * - R1
     - Four inverting pseudo-differential stages with one crossing have a stable
       DC state with the nodes of each stage equal, which weak keepers cannot break
       when every node rises with ``vreg``.
     - Reset devices, matched on all eight nodes, force complementary states while
       ``ring_rst`` is high.
     - ``osc`` starts the ring from the latched state and from a supply ramp at every
       corner and prints ``start_ok`` (project row ``ring_start``).
   * - R2
     - With ``vreg`` at 0.79 VDD a supply rise from 0.665 to 0.735 V moves a 3.0 GHz
       lock point from 0.275 V to 0.209 V, below the 0.22 V flag.
     - Regulator reference from a supply-independent transistor and resistor
       reference.
     - ``make tb_ldo`` prints the line regulation. ``osc`` prints
       ``drift_margin_mv`` (project row ``drift_window``).
   * - R3
     - The range rows measured at 0.20 and 0.45 V pass with a ring that the band
       search cannot place at 2.5 or 3.5 GHz.
     - ``osc`` takes ``fmin_ghz`` at 25% and ``fmax_ghz`` at 75% of the
       0.22 to 0.43 V window.
     - The ``range_low`` and ``range_high`` rows.
   * - R4
     - A static phase error of -60 ps passes a row with a maximum of 25 ps.
     - The bench prints the size of the signed mean of the rising and falling
       offsets.
     - ``tests/test_measure.py`` (errors of both signs), the
       ``static_phase_error`` row.
   * - R5
     - A 0.1% frequency error at the hand-over to the ten-cycle run moves the phase
       4 ps a cycle and can hide or imitate the correction.
     - The open-loop regulator and ring are trimmed to 3.0 GHz within 0.02% before
       the run, and the bench fails otherwise.
     - The ``loop`` bench (figures ``trim_vctrl_v`` and ``trim_shift_mv``).

Review of the changed plan
--------------------------

The changes that answered R1 to R5, with the regulator reference made
supply-independent, the ring reset, the new range and drift figures, the size of the
static phase error, the trimmed hand-over, the band code direction with its pump
scaling and the corrector's preset port, were reviewed by a reviewer who had only
the specification, the plan and the list of changes. The reviewer worked by
arithmetic and ran no circuit simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A self-biased reference with no temperature budget moves ``vreg`` by up to
       27% over -20 to 105 C, past the 115 mV of dropout at 0.665 V.
     - high
     - The reference is the difference of two threshold flavours over a resistor
       ratio, flat to 0.6% over temperature and 1% over supply in the ``ldo``
       bench.
     - ``make tb_ldo`` at every corner (``vreg_temp_pct``, ``vreg_line_pct``).
       ``osc`` prints ``drift_margin_mv``.
   * - C2
     - The regulator's own offset (7.5 mV sigma) is larger than the 5 mV of margin
       left above dropout.
     - medium
     - None yet. The regulator holds 1% at 0.665 V with full load at ss, and
       its offset under mismatch is to be checked.
     - Pending under ``match-bench``.
   * - C3
     - The hand-over state was incomplete: a ring released at t = 0 loads the
       regulator with a step, and the corrector's detector starts from its
       operating point.
     - high
     - The regulator starts from its operating point at the ring's measured load,
       every quiet net of the corrector from its settled mean, and the pump wakes
       8 ns after the ring.
     - The ``loop`` bench (figures ``ring_load_ma``, ``trim_vctrl_v``).
   * - C4
     - The trim and the lead-in were not in the run-time table.
     - medium
     - Timed in the ``loop`` bench, which prints the time of each run.
     - ``make slice`` and the ``loop`` bench's ``cpu_s``.
   * - C5
     - The ``osc`` bench had grown beyond its 3 minutes a point.
     - medium
     - Stepped transients of 2.5 ns a level, five levels a band.
     - The ``osc`` bench's time in the sign-off report.
   * - C6
     - Scaling the pump current by band code adds a 2 to 1 loop-gain spread,
       because K_vco / N is nearly the same in every band at its lock point.
     - medium
     - The pump current no longer follows the band code, and the gain calibration
       alone sets it. The ``model`` bench prints the calibrated bandwidth of every
       band.
     - The ``model`` rows at every corner.
   * - C7
     - Drift was judged from the 25% and 75% points, kinder than the farthest lock
       point that a passing band search leaves, and supply and temperature were
       moved one at a time.
     - medium
     - ``osc`` starts from 0.2625 and 0.3875 V and also moves both together.
     - Project row ``drift_window``.
   * - C8
     - Binary-weighted capacitors cannot give equal band steps.
     - low
     - The overlap is measured over the comparator window in every band pair.
     - The ``band_overlap`` row.
   * - C9
     - The 10 ps hand-over offset biases the static phase error, and a transient
       leaks into the spur figure.
     - low
     - The static phase error is taken over the last five cycles, and the spur fit
       removes a second-order trend with the tone.
     - ``tests/test_measure.py`` (spur with a frequency ramp).
   * - C10
     - The reset pattern was not specified, and ``start_ok`` checked only that
       oscillation follows.
     - low
     - The reset holds n4 to n7 low with devices matched on all eight nodes, and
       ``start_ok`` requires a frequency above 1 GHz.
     - Project row ``ring_start``.
   * - C11
     - A stopped ring is never reset again by the restart path.
     - low
     - The logic asserts ``ring_rst`` again on a zero count or a restart.
     - Logic-bench case ``zero_count`` (``make logic``).
   * - C12
     - The 20 ps lock-window code cannot hold lock against a 1% duty residual.
     - low
     - The least usable code is 40 ps at every corner: the 20 ps code holds
       16.0 ps at ff against 17.6 ps of duty residual on each comparison.
     - ``doc/blocks/lockwin.rst``, section Usable window codes, from
       ``tb_lockwin`` and the match bench.

Results of the review tests
---------------------------

Each figure is from a schematic simulation at the typical corner.

.. list-table::
   :header-rows: 1

   * - Finding
     - Test or run
     - Result
   * - F1
     - ``tests/test_model.py`` (model)
     - The old filter gives 7.90 MHz and 2.21 dB at 2 GHz/V, and 11.35 MHz and
       1.69 dB at 3 GHz/V. The plan's filter gives 15.1 MHz and 0.93 dB.
   * - F2
     - ``make slice CORNER=tt`` (then named ``make review-f2``)
     - A 10 ns slice of the whole transistor deck took 28.6 s with a locally built
       ngspice and 143 s of CPU with the stock ngspice 45 that CI runs, both on a
       loaded machine. A whole 600 ns settling run therefore needs about 29 to
       143 minutes a corner, so the ``loop`` bench keeps the two-run form. The
       ten-cycle spurs at 1.67 ps and 1 ps steps are -53.85 and -54.11 dBc at
       250 MHz and -60.70 and -60.70 dBc at 500 MHz, 0.26 dB apart. This run was
       made before the bench's ring runs were lengthened from 2.5 to 3 ns a step,
       after which the 1.67 ps figures are -53.71 and -60.21 dBc.
   * - F4
     - ``make tb_ldo CORNER=tt``
     - With VDD and reset rising together and the fast start held for 256 ns,
       ``vreg`` is within 1% of its final value after 447 ns and 0.004% off at
       2 us. With the fast start held off it was still at 0.32 V after 2.8 us.
   * - F7
     - ``make osc CORNER=tt``
     - Without mismatch the systematic quadrature error is 0.002 to 0.017 degrees
       over both ends of supply and temperature, and the systematic duty of the
       four phases is 51.0 to 51.2%.

Review of the first loop on transistors
---------------------------------------

The first loop was read again against its netlists, benches and CI run, one block at
one corner at a time, and its measurement code was fed synthetic waveforms. Each
finding below is entered with its measured case, and the changes that answer D1,
D2 and D4 were reviewed again (N1 to N5, below).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The ring was starved on its pull-down only. At tt, 3.0 GHz, band 3 and
       ``vctrl`` 0.30 V, rise 33.2 ps and fall 26.0 ps left every phase at 51.14%
       duty with no mismatch, the gain fell from 8.6 to 2.4 GHz/V across the
       window (9.4 MHz at 75% of it), and the ring moved -7.6 to -15% from -20 to
       105 C.
     - high
     - The ring is current-fed. One current, the sum of a degenerated V-I branch
       on ``vctrl`` and a floor branch, is mirrored into the ring's own rail,
       which feeds every inverter and keeper, so both edges follow one quantity.
       Both branches run at low overdrive, and their threshold drift raises the
       current when hot, which cancels the inverters' slowing. The pump no longer
       scales with the band, and the filter was re-derived from the measured gain.
     - Project rows ``duty_systematic_low``, ``duty_systematic_high`` and
       ``gain_flatness`` (``osc``, every corner, both ends of supply and
       temperature), ``drift_window`` and ``bandwidth_low``. The new ring first
       missed ``drift_window`` at ff and -20 C and ``band_overlap`` at ff and
       105 C, because its gain fell about 1.6 to 1 from -20 to 105 C. With
       ``Rvi`` at 1.0 kOhm and ``Nfix`` at 22 fins both were met at every corner
       and both ends of supply and temperature in the clean-clone CI of bc59f2a
       (least overlap 12.07%, least drift margin 13.8 mV).
   * - D2
     - The regulator was sized for 3 mA while the ring drew 0.52 mA. With the
       ring's own load its rejection was 21.5, 8.3 and 29.6 dB at 1, 10 and
       100 MHz at tt, and 4.3 dB at 10 MHz at ff and -20 C.
     - high
     - Pass device, amplifier, compensation, output capacitor and the dropped
       cancellation branch sized for 0.2 to 1.0 mA. The bench loads the regulator
       with the ring's Norton equivalent, measured from the ring at each corner.
     - ``make tb_ldo`` at every corner and both ends of temperature (rejection and
       noise at 1, 10 and 100 MHz in the regulator's section of the datasheet),
       ``tests/test_tb_ldo.py``.
   * - D3
     - The ten-cycle checks passed a broken loop: a feedback divided by 10, a dead
       pump with a 1 uV a cycle creep, and a hand-over whose offsets fell 10 ps a
       cycle.
     - high
     - Output cycles are counted per period of the transistor divider's ``fb``,
       the offsets of the judged cycles may drift at most 1 ps a cycle and end
       within 25 ps, the pump wakes six cycles before the judged ones, the trim
       covers exactly the judged span and the frequency error left is printed, and
       the filter's charge after a 40 ps step must match the pump charge within
       0.7 to 1.4 with the right sign. The step's charge and response are read
       against an unstepped run from the same hand-over, so a dead pump reads no
       charge whatever the base run does. The corrector is handed over at the
       phase of the reference at which the run starts, so its duty holds from the
       first cycle (it had moved from 52.2% to 48.4% and back over 80 ns at ff).
     - ``tests/test_judge.py`` (a divide-by-10 feedback and a dead pump with creep
       fail; superposition; state at a phase), the ``loop`` bench's ``locked``.
   * - D4
     - The model's agreement compared the model with its own fit of the ring, with
       an ideal divider.
     - high
     - A second transistor run, from the same hand-over, moves the reference 40 ps
       later at the start of the judged cycles and runs 14 cycles after it. The
       unstepped run lasts as long, and the step's response is the difference of
       the two (``judge.superposed``), so the loop's own settling from the
       hand-over, which had read 23.1% at ff, drops out. The per-cycle response is
       held against the model's step response with the transistor ring's fitted
       gain. The settling run's comparison is printed as
       ``settle_step_mismatch_pct``.
     - Row ``model_agreement`` from ``step_mismatch_pct`` at every corner.
   * - D5
     - At ff the loop bench died on its start: the transient operating point left
       the regulator's start-up node at 28 mV.
     - medium
     - Every deck that holds the transistor regulator seeds all of its nodes from
       its own operating point at the ring's load, and every deck with the ring
       seeds the ring's filtered bias tap. The whole transistor deck also seeds
       the corrector's inverters and the detector's ``ref`` delay line at the
       reference's starting level, after it found no plain operating point with
       any nudge at tt; with the seeds its placing run at tt converged on the
       first try (``loop.py`` run outside signoff at tt, before the ring's
       ``Rvi`` change), and in the clean-clone CI of bc59f2a at tt. At ff and
       -20 C the trim and whole decks still found no plain operating point in that
       CI. Taken apart, the cause was Sparse 1.3 with the divider's floating
       dynamic nodes, and ngspice 45's own 10 us transient operating point, which
       a run took silently where the plain one failed. Now every deck runs with
       KLU first and Sparse 1.3 second, every deck with the ring seeds its eight
       nodes at the state that ``ring_rst`` holds, the band, quadrature and trim
       decks leave the counter out (it only loads the divider buffer), and a run
       that ngspice moved to its own transient operating point counts as failed.
       ``loop.py`` run outside signoff at ff: every trim, placing and transistor
       deck converged on its plain operating point at the first try, and four
       trim points gave 3.0 GHz with a quadratic residual of 4.4e-6. A ``uic``
       start was tried and dropped (see the failure notes).
     - The ``loop`` bench at every corner, row ``lock``.
   * - D6
     - The oscillator bench ran the ring from an ideal source at the regulator's
       DC level for the previous band's load, up to 6.8 mV off, and no open item
       said so.
     - medium
     - The ring's current hardly depends on the band, so the source sits at the
       regulator's DC level for the ring's load and the bench prints the largest
       rail error over bands and points. The substitution is written down in the
       datasheet, and its frequency error is measured at the lock point by the
       loop bench's trim with the transistor regulator (``trim_fit_error_mv``).
     - ``ring_vreg_load_error_mv`` (``osc``), ``trim_fit_error_mv`` (``loop``).
   * - D7
     - The sampler load was about 6 fF. At 30 fF the phase edges slow from 6.7/5.8
       to 29.2/24.8 ps, and a 5% load difference between phases costs 1.0 degree.
     - medium
     - The load of one sampler with its route is stated with its reason in the
       output buffer's section, the buffer is sized for it, and the oscillator
       bench runs the phases with one sampler 5% heavier.
     - ``make tb_obuf``, ``quad_error_load_step_deg`` (``osc``).
   * - D8
     - The divider was not shown working at ff, where the ring reaches 6.2 GHz.
     - medium
     - ``tb_div`` converges at every corner and divides correctly from 1.4 to
       6.6 GHz at both ends of temperature and supply.
     - ``make tb_div`` at every corner (divider section).
   * - D9
     - Words and tests: an ngspice build named by who ran it, not what it was, doubled wire loads claimed at
       ``wire_scale`` 1, lock on transistors claimed where it was judged
       behaviourally, a made-up -1000 mV, a test with no assertion, and untested
       judging code.
     - low
     - The documents say which ngspice ran and what it cost, and that every run so
       far is at ``wire_scale`` 1. ``osc`` names the lock point that left its band
       and prints no drift margin then. The judging code is in ``sahel/judge.py``
       with known-answer tests, and ``signed_offsets`` rejects several ``fb`` edges
       for one ``ref`` edge.
     - ``tests/test_judge.py``, ``tests/test_measure.py``,
       ``tests/test_model.py``.

Review of the changed ring and regulator
----------------------------------------

The current-fed ring, the flat pump, the resized regulator and the new loop evidence
were given, with the specification only, to a reviewer who had no part in them. The
reviewer worked by arithmetic and ran no circuit simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - With the pump output open after the trim, every check of the ten judged
       cycles passes: a 0.02% hand-over error drifts 0.8 ps a cycle, under the
       1 ps limit, and the count is set by the divider alone.
     - medium
     - Lock also needs the first-correction check after the phase step, which an
       open pump fails with a ratio near zero, and the step response is compared
       less its pre-step baseline.
     - ``tests/test_judge.py`` (dead pump), the ``loop`` bench. An open pump is
       not planted as a ``[[fault]]``: a fault reruns its row at every corner,
       and the ``loop`` bench that would catch it took 4432 to 5732 CPU-s a
       corner in the clean-clone CI of fa43daa. The two circuit faults are aimed
       at the ``model`` and ``tb_vcomp`` benches (``doc/datasheet.rst``,
       "Planted faults").
   * - N2
     - The correction window of 0.5 to 2 passes a charge halved by a dead
       comparison, and the charge over one period is only 67 uV at tt.
     - medium
     - The pump current is the corner's own pump-bench figure at the chosen code,
       the charge is summed over four periods after the step (about 250 uV at tt),
       and the window is 0.7 to 1.4. The calibration holds I_cp K_vco / N, so the
       bandwidth follows the filter resistor, which the ``model`` rows show at ss
       and ff.
     - ``tests/test_judge.py`` (ratio bounds, four periods), ``loop`` figures
       ``first_correction_ratio``.
   * - N3
     - The floor branch's divider passes 100 MHz ripple on ``vreg`` straight into
       the ring's current, at 0.12% per mV.
     - medium
     - 10 pF on the divider tap (pole near 730 kHz). ``vreg`` carries 200 pF in the
       regulator.
     - The ``supply`` bench, pending under ``supply-bench``.
   * - N4
     - A 16-fin mirror diode gives a ring-current sigma of 7 to 10%, which at three
       sigma takes the header out of saturation and the regulator past 0.8 mA.
     - medium
     - A 64-fin diode (ratio 4), V-I and floor devices four times wider, and the
       regulator sized for 1.0 mA.
     - The ``match`` bench gives offsets to the mirror and prints the headroom
       less the header's saturation voltage as the project row
       ``header_headroom``. It misses at tt (-1.7 mV) and ss (-47.6 mV, -39.6 mV
       without mismatch) and stands in ``signoff/pending``; the regulator's
       devices carry no offsets yet (``match-bench``).
   * - N5
     - The serial chain of settling run, trim and transistor run does not fit the
       CI budget at about 14 s of CPU per ns of the whole deck.
     - medium
     - The settling run and the trim run side by side, the trim takes three
       points at once and one check, and the judged cycles (1.67 ps steps) and the
       phase step (2 ps steps) run side by side from one hand-over.
     - The ``cpu_s`` figure of every bench, printed by ``.ci/run``.

Review after the ring repair
----------------------------

The current-fed ring, the resized regulator, the flat pump and the loop evidence
that landed with them were read again against their netlists and benches. The
ring, the corrector and the ring's bias network were run alone at one corner at a
time, and the loop bench's judging code was fed synthetic records with known
answers.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - No FinFET carried junction areas, so every source and drain junction
       simulated as zero. With areas of nfin x 27 nm x 33 nm on every terminal the
       ring alone (tt, ``vctrl`` 0.325 V) went from 4.785 to 3.009 GHz in band 0
       and from 2.432 to 2.172 GHz in band 7, because an off bank bit kept its
       switch's and its capacitor's junctions floating in series with its gate.
       The fastest band at ss would fall below 3.6 GHz.
     - high
     - One per-fin rule from the kit's gate and fin pitch with shared diffusion
       (``circuits/junctions.inc``, stated in the datasheet) on every instance of
       every block and deck. The band bank has no switch and no floating node:
       the capacitors' sources and drains sit on one driven line per bit, which
       turns an off capacitor fully off, and the capacitors are 300 nm long. The
       main NMOS went from 96 to 108 fins to centre the phases' duty. The pump
       and filter keep their values, because the ``model`` rows kept their
       margins.
     - ``tests/test_junctions.py`` (every FinFET instance in the circuits, the
       block testbenches and the deck strings carries the four areas at its own
       fin count), every bench at every corner, and the range with the areas
       halved and doubled in the ring's section.
   * - E2
     - The corrector's delayed edge was made from about a thousand electrons on
       ``a1``: 12 to 20 ps rms on every corrected edge, 2.2 to 4.5 ps rms at the
       output through a 13 to 21 MHz loop, against 0.7 ps for the corrector,
       divider and detector together.
     - high
     - ``a1`` carries 50 fF (about 1.1e5 electrons to mid-rail), driven by 64-fin
       starve devices at 32 times the current of their diodes, with an RC filter
       on each starve gate against the diodes' noise.
     - ``make tb_dcc`` at every corner: ``edge_noise_*`` figures, estimates of at
       most 1.35 ps rms, ``tests/test_tb_dcc.py``.
   * - E3
     - The corrector was not settled in the transistor runs. The high time of
       ``ref`` went from 2047 ps at 8 ns to 1998 ps at 92 ns (tt), so the pump
       woke with about -20 ps of mean offset and the judged cycles carried the
       loop's answer to it (drift -0.98 ps a cycle against a 1 ps bound).
     - high
     - Every transistor run plays the reference train from time zero at the
       phase of the corrector's settled run, and every net the corrector drives
       is preset from that run at the same phase. The duty change of ``ref`` over
       the pre-roll and judged cycles must stay under 0.05%
       (``ref_duty_change_pct``), the offsets at the wake are printed, and the
       static phase error and spurs are taken only over cycles whose mean offset
       moves by less than 1 ps in all, at least four of them.
     - ``tests/test_handover.py`` (a synthetic corrector at 45, 50 and 55% duty
       and six start phases), ``tests/test_judge.py`` (settled cycles, duty
       change), the ``loop`` figures ``ref_duty_change_pct``,
       ``wake_offset_rise_ps``, ``wake_offset_fall_ps`` and ``settled_cycles``.
   * - E4
     - ``step_mismatch`` paired cycle means stamped at the rising comparison with
       the model at the rising instant and scaled the model to the first mean.
       The model against itself read 4.54%, a loop at 0.65 times the gain passed
       at 19.9% (22.5% like for like) and one at 1.4 times failed at 22.7%
       (18.6%).
     - high
     - The model is evaluated at every rising and falling comparison, averaged
       per cycle as the offsets are, and scaled to the applied step. The stepped
       and base runs take one time step.
     - ``tests/test_step_model.py`` (the model against itself reads 0%, loops at
       0.5, 0.65, 1.4 and 2 times the gain read their like-for-like figures from
       the closed-form response).
   * - E5
     - The frequency error at hand-over was taken in closed loop over the judged
       cycles, where it restates the drift of the offsets (-0.98 ps a cycle read
       +0.0245% on a perfectly trimmed record).
     - medium
     - The open-loop frequency error over the last two reference cycles before
       the pump wakes (``open_loop_frequency_error_pct``).
     - ``tests/test_judge.py`` (open-loop frequency of a record whose closed
       loop drifts).
   * - E6
     - The spur figures had no floor. A loop-shaped transient alone read -55 dBc
       at 250 MHz, and the bench's -73.5 and -78.5 dBc (tt) were a few
       femtoseconds of edge displacement against -80.2 and -92.1 dBc from an FFT
       of the same record.
     - low
     - Spurs are read over the settled cycles only. The same fit at 375 and
       625 MHz gives the record's floor, and a level under it is printed as the
       floor with a ``_below_floor`` flag.
     - ``tests/test_measure.py`` (a ringing transient with a known tone, floor
       frequencies), the ``loop`` figures ``spur_*_floor_dbc`` and
       ``spur_*_below_floor``.
   * - E7
     - Block sections and comments described earlier circuits: the pump's band
       ports, band law and ``Rref``, the ring's ``Rvi``, ``Nfix`` and results
       tables, its gm R comment, and the detector's 1.5 fF of pump gates.
     - medium
     - Each section and comment follows its netlist, and each results table comes
       from its make target's run at tt, ss and ff, named.
     - The block sections of the datasheet (``doc/blocks``).
   * - E8
     - The ring's control current is the largest noise source on the oscillator
       side. ``.noise`` of the V-I and mirror network (tt) gives 21.3 pA/rtHz in
       the header current with a flicker corner near 1 to 2 MHz (``Nmirror`` 52%
       at 20 MHz), about 1.7 to 2.0 ps at tt and 2.3 ps at ss and -20 C against
       the 1.5 ps of the jitter budget. The filter resistor adds 0.8 to 1.2 ps.
     - medium
     - None yet. If the jitter row misses once the model has its noise part, the
       floor current gets its own mirror with a filtered gate, and the filter
       resistor is lowered with more pump current.
     - The noise part of the model, pending under ``model-noise`` and
       ``sahel:spec:jitter``.

Review of the junction rule, the band bank and the corrector's edge
-------------------------------------------------------------------

The junction rule, the band bank on driven lines, the corrector's rebuilt edge
and the changed loop evidence were given, with the specification only and
excerpts of the two changed netlists, to a reviewer who had no part in them. The
reviewer worked by arithmetic, a linear loop model and ngspice runs of a rebuild
of the excerpts (no buffers, an ideal ``vreg``, and neither the reset devices nor
the PMOS keepers, which the excerpts left out). Each disposition below was checked
against the project's own benches.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The judged cycles are shorter than the loop's slow closed-loop pole (about
       85 ns). A ring handed over 0.10% off frequency pulls in through them, and
       the last four cycles lie within 1 ps, so 12.1 ps of static phase error is
       read for a loop whose true error is zero. At 0.15% no window settles and a
       good loop counts as unlocked.
     - high
     - The loop counts as locked only when the open-loop frequency over the last
       two cycles before the wake is within the trim's 0.02% tolerance
       (``open_loop_ok``). Scaled from the same case, 0.02% reads about 2.4 ps. The
       ``loop`` runs at tt, ss and ff read 0.0055, -0.0003 and 0.0025%. The
       ring's bias tap is seeded at its divider's exact DC level
       (``decks.ring_bias_ic``). A dead pump still fails the first-correction
       check, which gates ``locked``.
     - ``tests/test_judge.py`` (a ring 0.01% and 0.03% off in both signs, a ring
       off only before the span, bad input), the ``loop`` figures
       ``open_loop_frequency_error_pct`` and ``open_loop_ok``.
   * - G2
     - The rebuild put band 7 at 25% of the window at 2.45 GHz at ff and 105 C
       with the passives at -20%, over the 2.4 GHz row.
     - high
     - None needed. The ``osc`` bench runs the ff corner with the passives at
       -20% (``res_scale`` and ``cap_scale`` 0.8) and the output and divider
       buffers on every node, which the rebuild left out, and reads 2.295 GHz
       there. The margin is 4%.
     - ``range_low`` at ff, 105 C and 0.735 V (``osc``).
   * - G3
     - Started from equal pairs, or from a ramped ``vreg``, the rebuilt ring stays
       static in band 0 and band 7 at every corner.
     - high
     - None needed in the ring. The reset devices that the excerpt left out pull
       ``n4`` to ``n7`` low while ``rst`` is high, which forces a differential
       state, and the ring starts on release from its equal-pair latch at every
       corner and both ends of supply and temperature. A ring that stops later
       must re-assert ``rst`` from the logic.
     - ``ring_start`` (``osc``, 12 runs). The logic's restart: logic-bench case
       ``zero_count``.
   * - G4
     - The 40 ps phase step is put into the reference train mid-run, so one half
       period of ``ref_in`` is 1% longer. The corrector answers with a duty change
       of about 0.10 to 0.15% that decays with its own time constant (27 to 40 ns),
       which moves the falling comparisons by 4 to 6 ps. The model does not hold
       the corrector, so this enters ``step_mismatch_pct``.
     - medium
     - Open. Apply the step on the feedback side, or play the stepped train
       shifted from time zero with the corrector handed over at the shifted
       phase. The ``loop`` runs read 2.1 to 3.8% against the 20% row.
     - Pending under ``G4``.
   * - G5
     - The band lines are driven from ``vreg``, which gives ``vreg`` a second
       path into the frequency: -2.4 MHz/mV from the lines against the ring's own
       +1.8 MHz/mV in band 5, so the net sensitivity depends on the band (band 0
       +2.8, band 7 -0.9 MHz/mV).
     - low
     - The supply bench runs the band that carries 3.0 GHz at each corner, and
       bands 0 and 7 as well. Its fast rail sensitivity at 0.325 V reads +2.26
       and -0.82 MHz/mV in bands 0 and 7 at tt, +2.41 and +0.33 MHz/mV at ss, and
       +2.29 and -1.86 MHz/mV at ff. The 100 MHz figure stays at or under
       1.43 ps in both bands (doc/supply.rst).
     - ``jitter_pp_band0_ps`` and ``jitter_pp_band7_ps`` (``supply``).
   * - G6
     - The corrector's slow edge carries 1.35 ps rms (ff), 77% of its power below
       20 MHz where the loop passes it. After the dual-edge averaging that is 0.6
       to 1.2 ps at the output, against the 0.7 ps line of the corrector, divider
       and detector.
     - low
     - The noise part of the model carries the corrector's edge noise through the
       loop, both edges and their correlated part, and the budget line is split
       again from it.
     - ``model`` prints ``jitter_corrector_ps``: 0.52, 0.51 and 0.57 ps at tt,
       ss and ff, and with the divider and detector 0.58 to 0.63 ps (CI of
       9e34d70, estimate). The noise of the tail reference, which moves both
       starve currents together, is folded once for the rising and falling
       edges, and the rest of each edge independently (doc/noise.rst, "Edges
       at both comparisons").

Review after the noise, match and logic work
--------------------------------------------

The landed design was read again by three reviewers who had no part in it, each
hunting one kind of failure: the analog blocks at their limits and with doubled
wires, the noise, supply and mismatch estimates, and the control logic with its
readiness for the flow. They read the netlists, RTL, benches and documents, ran
short scratch decks, synthetic signals through the project's own functions,
Icarus cases and a yosys synthesis, and reported only faults shown with a
failing case. The changed plan was then reviewed again (J1 to J4). Rows whose
part is not built stand in ``signoff/pending`` under their own key.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The match and supply benches timed only rising edges at VDD/2, while the
       NMOS sampler samples as it turns off on the falling edge near Vmid + Vth.
       With the duties of one tt seed (50.05, 50.77, 50.40, 50.40%) and perfect
       rising spacing the falling spacing error is 2.59 degrees.
     - high
     - The sampler's turn-off level is taken at every corner from its own
       device (``decks.sampler_turn_off``: the extrapolated threshold of its
       channel with source and drain at vmid, 0.572, 0.534 and 0.599 V at tt,
       ss and ff). ``match.quad_error_deg`` is the worse of the rising spacing
       at VDD/2 and the falling spacing at that level, and the supply figure
       takes the worse edge on both routes. The buffers' first stage is 2.5
       times larger with 10 fF of coupling (J2).
     - ``tests/test_measure.py`` (falling spacing of perfect rising edges with
       unequal duties in both orders, the turn-off level's known answer),
       ``tests/test_supply.py`` (falling edges moved alone, each kind's
       buffer delay), the ``quadrature`` and ``supply_jitter`` rows.
   * - H2
     - Worst of 20 seeds is about a two-sigma figure. The 20-seed records gave
       a mean plus three sigma of the worst spacing of 2.48, 2.64 and 2.54
       degrees rising and 3.39, 3.67 and 2.96 degrees falling at tt, ss and ff.
     - high
     - The match bench prints a fitted mean plus three sigma of each spacing on
       both edges, each phase's duty and each comparator's trip point, held by
       project rows to the specification's limits. ``make match-many`` runs 200
       seeds at one corner outside CI.
     - Rows ``quadrature_three_sigma``, ``duty_three_sigma_low``,
       ``duty_three_sigma_high``, ``vctrl_window_trip_three_sigma``;
       ``tests/test_mismatch.py``; the many-seed run in ``doc/match.rst``.
   * - H3
     - ``make isf-check`` compared trajectories and never exercised
       ``white_rate`` or ``white_psd``, kicked only ``n0``, ran four seeds and
       ran in band 4 where the CI lock point is band 3.
     - medium
     - Seeded white currents on ``n0`` and on ``vhigh`` at the lock point that
       ``blocks.lock_point`` finds, 16 seeds each, against the walk that
       ``white_rate`` and ``white_psd`` predict, held within 0.75 to 1.25.
     - ``make isf-check`` at tt on commit 7a05185: 1.045 on ``n0`` and 0.987 on
       ``vhigh`` (doc/blocks/ring.rst); ``tests/test_ring_noise.py`` (twice
       and half the density fail the gate).
   * - H4
     - ``interleaved_psd`` took the rising and falling comparisons as
       independent, which halves the slow part of noise common to both (a
       common 1 ps process at 2 MHz reads 0.71 ps through the tt loop where
       it gives 1.01 ps).
     - low
     - Stages common to both comparisons (the divider's shared stages, the
       detector's output stages, the corrector's tail bias) are folded once at
       the full rate; only path-specific stages stay independent.
     - ``tests/test_edge_noise.py`` (the common case against a direct
       integral, the independent case, root 2 between them), the ``model``
       jitter figures.
   * - H5, H6, H7, H8, H9
     - Gain calibration off the pump's law, a calibration that never ends,
       power-on unknowns, an unsynchronised crossing into the reference domain,
       writes reaching the loop while the pump runs.
     - high to low
     - Repairs of the control logic.
     - Pending under ``H5`` to ``H9``.
   * - H10
     - The 4-fin mirror loads set the comparators' offset: a trip sigma of 9.1
       and 11.5 mV, three sigma 27 and 35 mV, against the 10 mV row.
     - high
     - Inputs of 256 fins and loads of 192 fins for about 2 mV of trip sigma
       (doc/blocks/vcomp.rst). The comparators, with the regulator that
       feeds their divider, carry their offsets in the match bench.
     - Rows ``vctrl_window_trip_seeds`` and ``vctrl_window_trip_three_sigma``
       (``match``), ``vctrl_window_trip`` (``tb_vcomp``),
       ``tests/test_comparators.py``. At 128 and 96 fins the fitted three-sigma
       row read 10.07 mV at ff, so the inputs and loads were doubled (8.10,
       9.28 and 8.67 mV at tt, ss and ff). The regulator's reference, which
       spread ``vreg`` by 86 mV sigma once its devices carried offsets, was
       rebuilt for 1.95 mV (doc/blocks/ldo.rst).
   * - H11, H12
     - The lock window and the detector's reset pulse leave their bounds with
       doubled wires and at cold ff.
     - medium, low
     - Part of the doubled-wire work. ``make wires2x`` (commit 9e6babb,
       ``doc/wires2x.rst``) read 27.0 to 38.9% of window error at ss against
       25%, and a reset pulse of 52.18 ps at ss against 50; no repair tried yet.
     - Pending under ``H11`` and ``H12``.
   * - H13
     - The single-edge mode halves the detector gain beyond the calibration's
       reach.
     - medium
     - A times-two pump leg switched by the mode bit, with the fallback.
     - Pending under ``H13`` and ``single-edge``.
   * - H14
     - At ss the ring's header leaves saturation at the top of the window with
       no mismatch (-39.6 mV, -47.6 mV over the seeds).
     - high
     - Header and mirror widened from 256 and 64 to 2048 and 512 fins, judged
       at the upper comparator's worst trip point over the seeds.
     - Row ``header_headroom`` (``match``); the tries and their costs in
       doc/blocks/ring.rst.
   * - H15
     - ``make loop-full CORNER=tt`` stopped after its placing run with "no
       detector preset leaves the detector idle at the anchor".
     - medium
     - The full run places ``ref`` and ``fb`` aligned, as the two-run form
       does, and then moves the reference edges before the wake 200 ps earlier
       (``judge.lead_step``). The 200 ps shift had dropped the reference edge
       that meets the divider's first ``fb`` edge, so the detector paired every
       reference edge with the ``fb`` edge before it.
     - ``tests/test_judge.py`` (the tt placing edges replayed: the shifted plan
       fails, the stepped plan leaves the detector idle); the run of ``make
       loop-full CORNER=tt`` in the datasheet's loop section.
   * - J1
     - Neither a higher ``vreg`` nor a lower window top saturates the header at
       ss, and four times the fins was said to slow the band table 4.5%.
     - high
     - The header and mirror are eight times wider. Four times reached only
       +1.1 mV at 0.44 V. The wider pair makes the ring faster, not slower,
       because the diode lifts ``d1`` (doc/blocks/ring.rst).
     - As H14; the ``osc`` rows at every corner.
   * - J2
     - The buffers' first stage sets each phase's duty, and the plan's 1.0% of
       duty at three sigma allows 5.1 degrees of falling spacing.
     - medium
     - First stage 25, 10 and 15 fins with 10 fF and 200 kOhm. The sensitivity
       estimate gives 0.22 to 0.24% sigma of adjacent duty difference, over
       the 0.17% budget, because the ring alone gives 0.118%; the spacing rows
       at three sigma hold it.
     - As H1 and H2; doc/blocks/obuf.rst.
   * - J3, J4
     - One calibration table cannot hold I x D within 12% at ff; a bounded stop
       of a failed calibration meets the window restart.
     - medium
     - Repairs of the control logic.
     - Pending under ``J3`` and ``J4``.

Feedback clock port
-------------------

The control logic's ``fb_clk`` had no macro port to drive it. The change that
brings it out was reviewed by one reviewer who had only the specification and
the changed plan, with scratch decks of ``div2``, the buffer and the macro at
tt, ss and ff (1290 CPU-s). It found K1 and K2, and no fault in the detector's
``fb`` net, the polarity, the band-search rate, the watchdog or the assembly
rule.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K0
     - Assembled port by port, the logic's ``fb_clk`` input had nothing to
       drive it, so the pump never woke.
     - high
     - ``fbbuf`` from ``div2``'s ``fbb`` to a macro port ``fb_clk``.
     - Rows ``ip_undriven_inputs`` and ``feedback_clock``.
   * - K1
     - The plan gave ``fb_clk`` 20 to 40 ps after ``fb``; at ss it is 60 ps,
       so a 40 ps pairing window would fail.
     - low
     - The check pairs each ``fb`` rise with a clock-root edge within a quarter
       of the reference period; the datasheet gives measured delays.
     - ``tests/test_judge.py`` (``clock_follows``); ``tb_fbbuf``.
   * - K2
     - A lumped 20 fF route hides its 5.1 kOhm: the logic's clock root sees
       86 to 98 ps edges, 35 ps later than the port.
     - low
     - The route is five sections of the flow platform's clock wire, and the
       loop judges ``fb_clk`` at the clock root.
     - ``tb_fbbuf`` and the ``feedback_clock`` row.
