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
     - ``make review-f2`` (the timed slice and the ten-cycle spur at 1.67 ps and
       1 ps steps), the ``loop`` rows. Results in the datasheet.
   * - F3
     - A lock window timed from the reference edge cannot see a leading feedback,
       so an oscillator 0.5 to 5% fast is declared locked.
     - high
     - The window delay starts at the leading edge of UP or DN and samples both,
       lock also needs the feedback count, and a watchdog clears lock when the
       reference stops.
     - Not built yet (lock window and logic): pending key ``F3``.
   * - F4
     - The regulator's reference filter (pole under 100 kHz) has not settled when
       the band search runs, so every trial reads slow.
     - high
     - Fast-start switch across the filter resistor for 64 cycles, then 512 cycles
       of settling.
     - ``make tb_ldo`` (start-up with VDD and reset together, fast-start for
       256 ns, settled within 1% by 2 us). The model's cold start is pending
       under ``F4``.
   * - F5
     - The binary band search never counts an end band, and its failure threshold
       is under half a band step.
     - high
     - Count the untried neighbour of the best band, fail only beyond half the
       largest step plus two counts.
     - Not built yet (logic): pending key ``F5``.
   * - F6
     - Supply and temperature drift after lock push ``vctrl`` out of its window with
       no way back.
     - medium
     - Plus or minus 20% per band by ``vctrl``, two comparators on ``vctrl`` that
       restart the band search after 64 cycles outside.
     - ``osc`` prints the drift and ``drift_margin_mv`` (project row
       ``drift_window``). The comparators and the restart are pending under
       ``F6``.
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
     - Systematic part in the F7 run. The ``match`` bench is pending under ``F8``.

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
