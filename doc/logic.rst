Control logic
=============

The control logic starts the loop, picks the ring's band, calibrates the pump
gain, reports lock and restarts the loop when it drifts out of reach. It is
synthesisable SystemVerilog under ``rtl/`` and runs on the reference clock
``ref_clk``, taken ahead of the duty corrector so that switching the corrector
cannot glitch it. A second clock domain on the feedback clock ``fb_clk`` counts
feedback edges and watches for a lost reference. Every flop is reset
asynchronously by ``rst_n`` (active low) and released through a two-flop reset
synchroniser in its own domain. The fb domain stays in reset until the ring
runs, which is what its flops need.

=========================== ================================================
File                        Contents
=========================== ================================================
``rtl/sahel_ctrl.sv``       Top level ``sahel_ctrl``, output registers
``rtl/sahel_regs.sv``       Register block
``rtl/sahel_seq.sv``        Start-up sequencer and restarts
``rtl/sahel_band.sv``       Band search
``rtl/sahel_gaincal.sv``    Pump gain calibration
``rtl/sahel_lockdet.sv``    Lock detector and reference watchdog, usable alone
``rtl/sahel_fbcount.sv``    Feedback edge counter for the calibrations
``rtl/sahel_sync.sv``       Two-flop synchroniser
``rtl/sahel_reset_sync.sv`` Reset synchroniser
=========================== ================================================

Ports
-----

Every analog control (``band``, ``gain``, ``pump_en``, ``preset``, ``p25``,
``p75``, ``dcc_en``, ``fast``, ``ring_rst``) leaves a flop of its own, so none
of them can glitch. ``nsel`` and ``win`` come straight from their register
flops. ``lock`` is the one gated output (see the lock detector).

============ ===== ===== ==================================================
Port         Dir   Width Meaning
============ ===== ===== ==================================================
``ref_clk``  in    1     250 MHz reference, duty 45 to 55%
``fb_clk``   in    1     Feedback clock, ring frequency over N, from the
                         macro's ``fb_clk``
``rst_n``    in    1     Asynchronous reset, active low
``addr``     in    4     Register address, sampled on ``ref_clk`` rising
``wdata``    in    8     Write data
``we``       in    1     Write enable
``late``     in    1     Lock window result from ``lockwin``
``vc_hi``    in    1     ``vctrl`` above 0.43 V
``vc_lo``    in    1     ``vctrl`` below 0.22 V
``rdata``    out   8     Read data, registered
``lock``     out   1     Lock flag
``band``     out   3     Ring band, 0 is the fastest
``gain``     out   3     Pump gain code, 4 is 25 uA
``nsel``     out   2     Divider select, 00 N = 10, 01 N = 12, 10 N = 14
``pump_en``  out   1     Pump enabled
``preset``   out   1     Filter preset closed
``p25``      out   1     Preset at 25% (0.2725 V)
``p75``      out   1     Preset at 75% (0.3775 V), both low is 50%
``dcc_en``   out   1     Duty corrector enabled
``fast``     out   1     Regulator fast-start switch closed
``ring_rst`` out   1     Ring held in reset
``win``      out   2     Lock window code, 20, 40, 80 or 160 ps
============ ===== ===== ==================================================

Registers
---------

A write takes effect on the rising edge of ``ref_clk`` at which ``we`` is
high. The read data is registered. The address sampled on a rising edge
selects the value that ``rdata`` shows after that edge, taken before any write
at the same edge. Other addresses read 0 and ignore writes, and so does a
write to STATUS.

==== ========= ===== ===== =================================================
Addr Name      Bits  Reset Meaning
==== ========= ===== ===== =================================================
0    CTRL      [0]   1     Enable. Low holds the sequence in its reset state
                           and a return to 1 runs it from step 1.
0    CTRL      [2:1] 01    N select. A write of 11 is refused and the old
                           value kept.
0    CTRL      [3]   1     Corrector enable
0    CTRL      [4]   0     Restart, self-clearing, reads 0
1    BAND      [3]   0     Band override
1    BAND      [2:0] 4     Band used under override
2    PUMP      [3]   0     Gain override, takes effect at once
2    PUMP      [2:0] 4     Gain code used under override
3    LOCKWIN   [1:0] 2     Window code (80 ps)
4    STATUS    [7]   0     Lock (the ``lock`` output)
4    STATUS    [6]   0     Calibration done, the loop is closed
4    STATUS    [5]   0     Calibration failed (band or gain)
4    STATUS    [4]   0     Reference lost, held until lock is declared again
4    STATUS    [3]   0     ``vctrl`` out of window (``vc_hi`` or ``vc_lo``)
4    STATUS    [2:0] 4     Band in use
==== ========= ===== ===== =================================================

The sequence restarts from the band search after a write to CTRL that changes
the N select, after any write to BAND, and after a write to CTRL with bit 4
set. A write to CTRL that keeps the N select does not restart it. Restarts
take effect only once the ring has been released (from the band search on).
Before that the sequence is on its way to the band search anyway.

Sequence
--------

The sequencer counts reference cycles from the release of its reset
synchroniser, two cycles after ``rst_n`` rises. Every output follows its step
by one cycle through the output register, so ``fast`` falls 67 cycles after
``rst_n`` rises, ``ring_rst`` falls and ``dcc_en`` rises after 579, and the
band search begins after 835.

======================= ================ ===================================
Step                    Length (cycles)  Outputs
======================= ================ ===================================
1. Fast start           64               ``fast``, ``ring_rst``, ``preset``
                                         at 50%, pump and corrector off,
                                         band 4, gain 4
2. Regulator settling   512              ``fast`` open, ``ring_rst`` held
2. Corrector settling   256              ``ring_rst`` released, ``dcc_en``
                                         if CTRL[3] is set
3. Band search          81 a trial       ``band`` the trial, preset at 50%
4. Gain calibration     2 x (192 + 1024) ``p25``, then ``p75``
5. Closed loop          until restart    ``preset`` open, ``pump_en``,
                                         STATUS[6]
Restart                 192              ``ring_rst`` for the first 16,
                                         preset at 50%, pump off
======================= ================ ===================================

``dcc_en`` stays on from step 2 to the next reset or enable low, and follows
CTRL[3] at once. With the corrector disabled the sequence still waits the 256
cycles. The restart lasts 192 cycles so that the preset brings ``vctrl`` back
to 50% before the first band count (the filter's preset settles in 633 ns at
ss, ``tb_lf``). In the directed test below, with three band trials, the loop
closes 3516 cycles after ``rst_n`` rises. After a ``vctrl`` timeout,
``preset`` closes 67 cycles after ``vc_hi`` rises (two for the synchroniser,
64 outside, one for the output register).

Band search
-----------

Each trial sets the band, waits 16 cycles for the band and the count
synchroniser to settle, and sums the feedback edges over 64 cycles. At the
target frequency the count is 64. The search starts at band 4. A count above
64 means the ring is too fast, so the next trial is a higher code. Two binary
steps (by 2, then by 1) follow the first trial, so three bands are counted.
Then the neighbour of the best band on the side of the target is counted as
well, if it is in range and untried. This is how band 0 is reached (trials 4,
2, 1, 0), and band 7 is reached by 4, 6, 7. The band whose count is nearest 64
is kept. When two counts are equally near, the earlier trial is kept.

Calibration fails (STATUS[5]) when the best count misses 64 by more than
``MISS_LIMIT`` = 8 counts. The limit is half the largest band step plus two
counts. The widest step at any corner is about 18% of 64 counts (11.5 counts),
so a target midway between two bands lies at most 5.8 counts from the nearer
one, and two more counts cover a count off by one at each end of the window.
The loop is closed in the nearest band even when calibration fails.

A trial that counts no edge at all means the ring has not started. The search
then asserts ``ring_rst`` for 16 cycles, waits 64 cycles after the release for
the ring and the regulator to recover, and counts the same band again. It
repeats this without limit. With the BAND override set, the search is skipped
and the override band is used.

Gain calibration
----------------

The gain calibration counts feedback edges for 1024 cycles at the 25% preset
and again at the 75% preset, each after 192 cycles for ``vctrl`` to settle
(about seven time constants of the preset at ss). The count difference D
gives K_vco/N = D / (1024 x 4 ns x 0.105 V). The target is
I_cp x K_vco / N = 120 uA GHz/V / 12, that is I(code) x D = 4300.8 uA counts,
with I(code) = 25 uA x 1.12^(code - 4). Codes k and k + 1 are equally near
the target at D = 2 x 4300.8 / (I(k) + I(k + 1)). These boundaries, rounded
up, are constants in ``sahel_gaincal.sv``, so the hardware only compares. A
test recomputes them from the formula.

============ ===== ===== ===== ===== ===== ===== =====
Boundary     0/1   1/2   2/3   3/4   4/5   5/6   6/7
============ ===== ===== ===== ===== ===== ===== =====
D at least   256   229   204   182   163   145   130
============ ===== ===== ===== ===== ===== ===== =====

The code is 7 less the number of boundaries that D reaches, so D of 163 to
181 gives code 4 (nominal D is 172). A difference of zero or less fails the
calibration (STATUS[5]) and leaves code 4. With the PUMP override set, the
calibration is skipped.

Lock detector
-------------

``sahel_lockdet`` declares lock after 32 consecutive reference cycles that
are each inside. A cycle is inside when both of its ``late`` samples are low
and exactly one feedback rising edge was counted in it. Lock drops after four
consecutive cycles that are not inside, and at once on loss of reference. The
detector runs only in step 5 (its ``enable``), so lock is low during
calibration and restarts.

The window alone cannot refuse an oscillator that the loop cannot pull. At
0.5% off, the phase slides 20 ps a cycle, so it stays inside an 80 ps window
for at most 8 cycles and inside a 160 ps window for at most 16, both short of
32. At 5% off it slides 200 ps a cycle. The edge count catches any frequency
error that slips a whole feedback period within 32 cycles.

The watchdog counts feedback edges in the fb domain. A 4-bit Gray count that
advances on every reference edge is synchronised into the fb domain, and every
change of it clears the watchdog. After 8 feedback edges with no change,
``ref_lost`` is set, and ``lock`` (``lock_reg`` and not ``ref_lost``) drops
without any reference edge. At lock this takes about ten feedback periods,
two for the synchroniser and eight for the count (43 ns from the stop of the
reference in the directed test). The count of 8 was chosen because the
fastest feedback, a 6.2 GHz ring at ff over N = 10, gives 2.5 edges a
reference cycle, so with the reference present the watchdog never passes 4,
and a loss is still found within about 40 ns at lock.

``ref_lost`` stays set until the reference domain has seen it and cleared its
lock register, so ``lock`` cannot pulse high when the reference returns. The
top level then restarts the sequence from the band search and sets STATUS[4].

You can run ``sahel_lockdet`` alone (ports ``ref_clk``, ``fb_clk``, ``rst_n``,
``enable``, ``late``, ``lock``, ``ref_lost``). It needs no other file, which is
how it is co-simulated inside ngspice through ``d_cosim`` with Icarus.

Clock-domain crossings
----------------------

==================== ============ ========================================
Signal               Direction    Crossing
==================== ============ ========================================
Feedback count       fb to ref    4-bit Gray count, two flops on
                                  ``ref_clk`` falling, then differenced
                                  on ``ref_clk`` rising
``late``             async to ref Two flops on ``ref_clk`` falling (the
                                  rising comparison) and two on rising
                                  (the falling comparison)
``vc_hi``, ``vc_lo`` async to ref Two flops
Reference tick       ref to fb    4-bit Gray count, two flops
``ref_lost``         fb to ref    Two flops
Loss acknowledge     ref to fb    Two flops
``rst_n``            async        Reset synchroniser in each domain
==================== ============ ========================================

The feedback count is sampled on the falling reference edge because the
feedback's rising edges sit next to the reference's rising edges in lock. A
Gray count changes one bit an edge, so a sample taken during a change is
either the old or the new count. The count gives the edges of each reference
cycle, which the lock detector checks and the calibrations sum. The reference
tick is a count rather than a toggle, because a toggle aliases when the
feedback runs slower than half the reference. The tick's 16 states hold up
for feedback down to about 16 MHz.

Synthesis
---------

Yosys 0.69 reads every file and synthesises ``sahel_ctrl`` with no latch and
no warning other than ABC's note that some small modules are purely
combinational (``yosys -p "read_verilog -sv rtl/*.sv; synth -top sahel_ctrl;
check -assert; stat"``). The result is 1349 generic cells, of which 281 are
flops. ``sahel_lockdet`` alone gives 221 cells. There are no initial blocks
and no delays under ``rtl/``.

Verification
------------

The reset test ``tests/logic/reset_test.sv`` holds reset for 20 reference
cycles with the clocks running and the inputs driven (writes to every
address, ``late`` and the comparators changing), then releases it and runs
4000 more cycles. It checks two ``sahel_ctrl`` instances, one with ``fb_clk``
running and one with it stopped as when the ring is held, and two
``sahel_lockdet`` instances in the same two ways. Every output bit is sampled
every 50 ps from 100 ps after reset is asserted. The test prints
``unknown_outputs``, the number of the 56 output bits ever X or Z, and ends
with ``reset test done``. ``sahel.logic_sim.run_reset_test`` compiles and runs
it and fails on a compile error, a missing count or a missing end line. It
reads 0 on ``rtl/``. A planted fault that leaves ``win`` unconnected
(``tests/cases/reset_unconnected_win.patch``) reads 4.

The directed test ``tests/logic/directed_test.sv`` drives ``fb_clk`` from a
fixed period for each band and preset, not from a model of the loop. It
checks the reset state, the start-up timing, the band chosen with only band 0
or only band 7 reaching the target, with none reaching it from either side
and midway between two bands, the repeat after a zero count, lock on a
matched feedback, no lock 0.5% and 5% off, the watchdog, the restart after
``vctrl`` leaves its window, both overrides and the refused N select. It
passes every check. The self-checking bench with the loop model is kept
apart from the logic.
